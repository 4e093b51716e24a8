* control characterisation

* Supplies, split so each block's charge can be read
Vctl VDD 0 {vdd}
Vdec VDDR 0 {vdd}
Vcbuf VDDC 0 {vdd}
Vbuf VDDB 0 {vdd}

* Inputs, 200 MHz, changing 0.5 ns after each rising edge
* Cycles: read 5, read 10, write 15, CS low, read 0. A0 falls again at 20.5 ns,
* inside the low phase, to time the transparent latch.
VCLK CLK_SRC 0 PWL(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0 17n 0 17.1n {vdd} 19.5n {vdd} 19.6n 0 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0)
VCS CS_SRC 0 PWL(0 {vdd} 12.5n {vdd} 12.6n 0 17.5n 0 17.6n {vdd})
VWE WE_SRC 0 PWL(0 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0)
VA0 A0_SRC 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0 7.5n 0 7.6n {vdd} 20.5n {vdd} 20.6n 0)
VA1 A1_SRC 0 PWL(0 0 2.5n 0 2.6n {vdd} 12.5n {vdd} 12.6n 0)
VA2 A2_SRC 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0)
VA3 A3_SRC 0 PWL(0 0 2.5n 0 2.6n {vdd} 12.5n {vdd} 12.6n 0)

* Input buffers
XBCLK CLK CLK_SRC VDDC 0 sg13g2_buf_8
XBCS CS CS_SRC VDDB 0 sg13g2_buf_2
XBWE WE WE_SRC VDDB 0 sg13g2_buf_2
XBA0 A0 A0_SRC VDDB 0 sg13g2_buf_2
XBA1 A1 A1_SRC VDDB 0 sg13g2_buf_2
XBA2 A2 A2_SRC VDDB 0 sg13g2_buf_2
XBA3 A3 A3_SRC VDDB 0 sg13g2_buf_2

* Device under test
X1 CLK CS WE A0 A1 A2 A3 A_L0 A_L1 A_L2 A_L3 CLKB RD_PH WR_PH PRE_N SA_EN Q_EN VDD 0 control

* Row decoder as the load of A_L, RD_PH and WR_PH
X2 A_L0 A_L1 A_L2 A_L3 RD_PH WR_PH
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDR 0 row_decoder

* Phase wires, and sixteen write drivers of two 1.5 fF gates on WR_PH
XCRD RD_PH 0 cparasitic C=10f
XCWR WR_PH 0 cparasitic C=58f

* Sixteen amplifiers, output latches and data latches of 3 fF each, and 20 fF of wire
XCSA SA_EN 0 cparasitic C=68f
XCQ Q_EN 0 cparasitic C=68f
XCCLKB CLKB 0 cparasitic C=68f

* Sixteen precharge PMOS of 1 um and 20 fF of wire
XLPRE VDDB PRE_N VDDB VDDB sg13_lv_pmos w=16u l=0.13u ng=16
XCPRE PRE_N 0 cparasitic C=20f

* Read wordlines, sixteen read ports of 0.5 um and 5 fF of wire each
XLR0 0 RWL0 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR1 0 RWL1 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR2 0 RWL2 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR3 0 RWL3 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR4 0 RWL4 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR5 0 RWL5 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR6 0 RWL6 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR7 0 RWL7 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR8 0 RWL8 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR9 0 RWL9 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR10 0 RWL10 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR11 0 RWL11 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR12 0 RWL12 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR13 0 RWL13 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR14 0 RWL14 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XLR15 0 RWL15 0 0 sg13_lv_nmos w=8u l=0.13u ng=16
XCR0 RWL0 0 cparasitic C=5f
XCR1 RWL1 0 cparasitic C=5f
XCR2 RWL2 0 cparasitic C=5f
XCR3 RWL3 0 cparasitic C=5f
XCR4 RWL4 0 cparasitic C=5f
XCR5 RWL5 0 cparasitic C=5f
XCR6 RWL6 0 cparasitic C=5f
XCR7 RWL7 0 cparasitic C=5f
XCR8 RWL8 0 cparasitic C=5f
XCR9 RWL9 0 cparasitic C=5f
XCR10 RWL10 0 cparasitic C=5f
XCR11 RWL11 0 cparasitic C=5f
XCR12 RWL12 0 cparasitic C=5f
XCR13 RWL13 0 cparasitic C=5f
XCR14 RWL14 0 cparasitic C=5f
XCR15 RWL15 0 cparasitic C=5f

* Write wordlines, 32 access gates of 0.3 um and 5 fF of wire each
XLW0 0 WWL0 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW1 0 WWL1 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW2 0 WWL2 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW3 0 WWL3 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW4 0 WWL4 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW5 0 WWL5 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW6 0 WWL6 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW7 0 WWL7 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW8 0 WWL8 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW9 0 WWL9 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW10 0 WWL10 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW11 0 WWL11 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW12 0 WWL12 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW13 0 WWL13 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW14 0 WWL14 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XLW15 0 WWL15 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
XCW0 WWL0 0 cparasitic C=5f
XCW1 WWL1 0 cparasitic C=5f
XCW2 WWL2 0 cparasitic C=5f
XCW3 WWL3 0 cparasitic C=5f
XCW4 WWL4 0 cparasitic C=5f
XCW5 WWL5 0 cparasitic C=5f
XCW6 WWL6 0 cparasitic C=5f
XCW7 WWL7 0 cparasitic C=5f
XCW8 WWL8 0 cparasitic C=5f
XCW9 WWL9 0 cparasitic C=5f
XCW10 WWL10 0 cparasitic C=5f
XCW11 WWL11 0 cparasitic C=5f
XCW12 WWL12 0 cparasitic C=5f
XCW13 WWL13 0 cparasitic C=5f
XCW14 WWL14 0 cparasitic C=5f
XCW15 WWL15 0 cparasitic C=5f

.control
set num_threads=1
save v(VDD) i(Vctl) i(Vdec) i(Vcbuf) v(CLK) v(A0) v(A_L0) v(CLKB) v(RD_PH) v(WR_PH)
+ v(PRE_N) v(SA_EN) v(Q_EN) v(RWL0) v(RWL5) v(RWL10) v(WWL15)
+ v(x1.x_cs.STORE) v(x1.CS_LATCHED_N) v(x1.x_we.STORE) v(x1.WE_LATCHED_N) v(x1.WE_LATCHED)
+ v(x1.x_a0.STORE) v(x1.A_LATCHED_N0) v(A_L0) v(x1.x_a1.STORE) v(x1.A_LATCHED_N1) v(A_L1)
+ v(x1.x_a2.STORE) v(x1.A_LATCHED_N2) v(A_L2) v(x1.x_a3.STORE) v(x1.A_LATCHED_N3) v(A_L3)
tran 5p 30n

* Thresholds from the supply
meas tran supply find v(VDD) at=1n
let half = supply / 2
let missing = 0

* Time every edge of the three reads, keeping the worst of each figure
compose edges values 2n 7n 22n
compose rows values 5 10 0
let clk_to_rd_ph = -1
let sense = -1
let decide = -1
let clk_to_clkb = -1
let clk_fall_to_q_en = -1
let pre_n_before_rd_ph = 1
let pre_n_before_rwl = 1
let q_en_to_sa_en = 1
let sa_en_to_rd_ph = 1
let rd_ph_to_pre_n = 1
let rd_ph_to_clkb = 1
let rwl_to_pre_n = 1
let rwl_to_clkb = 1
let read = 0
while read < 3
  let td = edges[read] - 0.2n
  let tend = edges[read] + 4.8n
  let row = rows[read]
  let edge = edges[read]
  let clk_r = -1e30
  let clk_f = -1e30
  let clkb_f = -1e30
  let clkb_r = -1e30
  let pre_r = -1e30
  let pre_f = -1e30
  let rd_r = -1e30
  let rd_f = -1e30
  let rwl_r = -1e30
  let rwl_f = -1e30
  let sa_r = -1e30
  let sa_f = -1e30
  let q_r = -1e30
  let q_f = -1e30
  meas tran clk_r when v(CLK)=$&half rise=1 td=$&td
  meas tran clk_f when v(CLK)=$&half fall=1 td=$&td
  meas tran clkb_f when v(CLKB)=$&half fall=1 td=$&td
  meas tran clkb_r when v(CLKB)=$&half rise=1 td=$&td
  meas tran pre_r when v(PRE_N)=$&half rise=1 td=$&td
  meas tran pre_f when v(PRE_N)=$&half fall=1 td=$&td
  meas tran rd_r when v(RD_PH)=$&half rise=1 td=$&td
  meas tran rd_f when v(RD_PH)=$&half fall=1 td=$&td
  meas tran rwl_r when v(RWL$&row)=$&half rise=1 td=$&td
  meas tran rwl_f when v(RWL$&row)=$&half fall=1 td=$&td
  meas tran sa_r when v(SA_EN)=$&half rise=1 td=$&td
  meas tran sa_f when v(SA_EN)=$&half fall=1 td=$&td
  meas tran q_r when v(Q_EN)=$&half rise=1 td=$&td
  meas tran q_f when v(Q_EN)=$&half fall=1 td=$&td
  compose events values $&clk_r $&clk_f $&clkb_f $&clkb_r $&pre_r $&pre_f $&rd_r $&rd_f $&rwl_r $&rwl_f $&sa_r $&sa_f $&q_r $&q_f
  if vecmin(events) < td or vecmax(events) > tend
    echo "read at $&edge s: an edge is missing or outside the cycle"
    let missing = missing + 1
  else
    let value = rd_r - clk_r
    if value > clk_to_rd_ph
      let clk_to_rd_ph = value
    end
    let value = sa_r - rd_r
    if value > sense
      let sense = value
    end
    let value = q_r - sa_r
    if value > decide
      let decide = value
    end
    let value = clkb_f - clk_r
    if value > clk_to_clkb
      let clk_to_clkb = value
    end
    let value = q_f - clk_f
    if value > clk_fall_to_q_en
      let clk_fall_to_q_en = value
    end
    let value = rd_r - pre_r
    if value < pre_n_before_rd_ph
      let pre_n_before_rd_ph = value
    end
    let value = rwl_r - pre_r
    if value < pre_n_before_rwl
      let pre_n_before_rwl = value
    end
    let value = sa_f - q_f
    if value < q_en_to_sa_en
      let q_en_to_sa_en = value
    end
    let value = rd_f - sa_f
    if value < sa_en_to_rd_ph
      let sa_en_to_rd_ph = value
    end
    let value = pre_f - rd_f
    if value < rd_ph_to_pre_n
      let rd_ph_to_pre_n = value
    end
    let value = clkb_r - rd_f
    if value < rd_ph_to_clkb
      let rd_ph_to_clkb = value
    end
    let value = pre_f - rwl_f
    if value < rwl_to_pre_n
      let rwl_to_pre_n = value
    end
    let value = clkb_r - rwl_f
    if value < rwl_to_clkb
      let rwl_to_clkb = value
    end
  end
  let read = read + 1
end

* Write cycle: WR_PH and WWL15 up, nothing of a read
let clk_r = -1e30
let wr_r = -1e30
let wr_f = -1e30
let wwl_f = -1e30
let clkb_r = -1e30
let wr_peak = -1e30
meas tran clk_r when v(CLK)=$&half rise=1 td=11.8n
meas tran wr_r when v(WR_PH)=$&half rise=1 td=11.8n
meas tran wr_f when v(WR_PH)=$&half fall=1 td=11.8n
meas tran wwl_f when v(WWL15)=$&half fall=1 td=11.8n
meas tran clkb_r when v(CLKB)=$&half rise=1 td=11.8n
meas tran wr_peak max v(WR_PH) from=11.8n to=16.8n
compose events values $&clk_r $&wr_r $&wr_f $&wwl_f $&clkb_r $&wr_peak
if vecmin(events) < 0 or clkb_r > 16.8n
  echo "write: an edge is missing or outside the cycle"
  let missing = missing + 1
end
let write_read_peak = -1
foreach node RD_PH SA_EN Q_EN PRE_N
  let peak = -1e30
  meas tran peak max v($node) from=11.8n to=16.8n
  if peak < -1e29
    let missing = missing + 1
  end
  if peak > write_read_peak
    let write_read_peak = peak
  end
end

* Cycle with CS low: no phase, no enable, no precharge release
let cs_low_peak = -1
foreach node RD_PH WR_PH SA_EN Q_EN PRE_N
  let peak = -1e30
  meas tran peak max v($node) from=16.8n to=21.8n
  if peak < -1e29
    let missing = missing + 1
  end
  if peak > cs_low_peak
    let cs_low_peak = peak
  end
end

* Transparent latch, A0 falling inside the low phase
let a_f = -1e30
let a_l_f = -1e30
meas tran a_f when v(A0)=$&half fall=1 td=20n
meas tran a_l_f when v(A_L0)=$&half fall=1 td=20n
if a_f < 0 or a_l_f < 0
  let missing = missing + 1
end

* Charge of the second read, control, decoder and clock buffer
let charge_ctl = -1e30
let charge_dec = -1e30
let charge_clk = -1e30
meas tran charge_ctl integ i(Vctl) from=6.8n to=11.8n
meas tran charge_dec integ i(Vdec) from=6.8n to=11.8n
meas tran charge_clk integ i(Vcbuf) from=6.8n to=11.8n
if charge_ctl < -1e29 or charge_dec < -1e29 or charge_clk < -1e29
  let missing = missing + 1
end

* Standby with the clock stopped low
let standby_ctl = -1e30
let standby_dec = -1e30
meas tran standby_ctl avg i(Vctl) from=29n to=30n
meas tran standby_dec avg i(Vdec) from=29n to=30n
if standby_ctl < -1e29 or standby_dec < -1e29
  let missing = missing + 1
end
let mid_rail_nodes = 0
foreach node x1.x_cs.STORE x1.CS_LATCHED_N x1.x_we.STORE x1.WE_LATCHED_N x1.WE_LATCHED x1.x_a0.STORE x1.A_LATCHED_N0 A_L0 x1.x_a1.STORE x1.A_LATCHED_N1 A_L1 x1.x_a2.STORE x1.A_LATCHED_N2 A_L2 x1.x_a3.STORE x1.A_LATCHED_N3 A_L3
  let level = -1e30
  meas tran level find v($node) at=30n
  if level < -1e29
    let missing = missing + 1
  end
  if level > 0.1 * supply and level < 0.9 * supply
    echo "$node rests at $&level V"
    let mid_rail_nodes = mid_rail_nodes + 1
  end
end

if missing > 0
  echo "$&missing measurements found no event"
  quit 1
end
let clk_to_rd_ph_ns = clk_to_rd_ph / 1n
let t_sense_ns = sense / 1n
let t_decide_ns = decide / 1n
let pre_n_rise_before_rd_ph_ns = pre_n_before_rd_ph / 1n
let pre_n_rise_before_rwl_ns = pre_n_before_rwl / 1n
let clk_fall_to_q_en_ns = clk_fall_to_q_en / 1n
let q_en_to_sa_en_ns = q_en_to_sa_en / 1n
let sa_en_to_rd_ph_ns = sa_en_to_rd_ph / 1n
let rd_ph_to_pre_n_ns = rd_ph_to_pre_n / 1n
let rd_ph_to_clkb_ns = rd_ph_to_clkb / 1n
let rwl_to_pre_n_ns = rwl_to_pre_n / 1n
let rwl_to_clkb_ns = rwl_to_clkb / 1n
let clk_to_clkb_ns = clk_to_clkb / 1n
let clk_to_wr_ph_ns = (wr_r - clk_r) / 1n
let wwl_to_clkb_ns = (clkb_r - wwl_f) / 1n
let wr_ph_peak_v = wr_peak
let write_read_peak_v = write_read_peak
let cs_low_peak_v = cs_low_peak
let a_to_a_l_ns = (a_l_f - a_f) / 1n
let control_energy_pj = -charge_ctl * supply / 1p
let decoder_energy_pj = -charge_dec * supply / 1p
let clock_energy_pj = -charge_clk * supply / 1p
let read_energy_pj = control_energy_pj + decoder_energy_pj + clock_energy_pj
let control_leak_na = -standby_ctl / 1n
let decoder_leak_na = -standby_dec / 1n
echo "clk_to_rd_ph_ns = $&clk_to_rd_ph_ns"
echo "t_sense_ns = $&t_sense_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "pre_n_rise_before_rd_ph_ns = $&pre_n_rise_before_rd_ph_ns"
echo "pre_n_rise_before_rwl_ns = $&pre_n_rise_before_rwl_ns"
echo "clk_fall_to_q_en_ns = $&clk_fall_to_q_en_ns"
echo "q_en_to_sa_en_ns = $&q_en_to_sa_en_ns"
echo "sa_en_to_rd_ph_ns = $&sa_en_to_rd_ph_ns"
echo "rd_ph_to_pre_n_ns = $&rd_ph_to_pre_n_ns"
echo "rd_ph_to_clkb_ns = $&rd_ph_to_clkb_ns"
echo "rwl_to_pre_n_ns = $&rwl_to_pre_n_ns"
echo "rwl_to_clkb_ns = $&rwl_to_clkb_ns"
echo "clk_to_clkb_ns = $&clk_to_clkb_ns"
echo "clk_to_wr_ph_ns = $&clk_to_wr_ph_ns"
echo "wwl_to_clkb_ns = $&wwl_to_clkb_ns"
echo "wr_ph_peak_v = $&wr_ph_peak_v"
echo "write_read_peak_v = $&write_read_peak_v"
echo "cs_low_peak_v = $&cs_low_peak_v"
echo "a_to_a_l_ns = $&a_to_a_l_ns"
echo "control_energy_pj = $&control_energy_pj"
echo "decoder_energy_pj = $&decoder_energy_pj"
echo "clock_energy_pj = $&clock_energy_pj"
echo "read_energy_pj = $&read_energy_pj"
echo "control_leak_na = $&control_leak_na"
echo "decoder_leak_na = $&decoder_leak_na"
echo "mid_rail_nodes = $&mid_rail_nodes"
quit 0
.endc

.end
