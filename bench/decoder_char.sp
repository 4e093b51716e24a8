* row_decoder characterisation

* Supplies
Vdd VDD 0 {vdd}
Vbuf VDDB 0 {vdd}

* Address and phases, one access every 5 ns
* Addresses 0 15 5 10 3 12 6 9; reads in cycles 0 to 3 and 6, writes in 4, 5 and 7.
* The address changes 0.5 ns after the phase falls, as the latched address does.
VA0 A0_SRC 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd})
VA1 A1_SRC 0 PWL(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 31n 0 31.1n {vdd} 36n {vdd} 36.1n 0)
VA2 A2_SRC 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
VA3 A3_SRC 0 PWL(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 36n 0 36.1n {vdd})
VRD RD_SRC 0 PWL(0 0 3n 0 3.1n {vdd} 5.5n {vdd} 5.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 13n 0 13.1n {vdd} 15.5n {vdd} 15.6n 0 18n 0 18.1n {vdd} 20.5n {vdd} 20.6n 0 33n 0 33.1n {vdd} 35.5n {vdd} 35.6n 0)
VWR WR_SRC 0 PWL(0 0 23n 0 23.1n {vdd} 25.5n {vdd} 25.6n 0 28n 0 28.1n {vdd} 30.5n {vdd} 30.6n 0 38n 0 38.1n {vdd} 40.5n {vdd} 40.6n 0)

* Input buffers, the phases as strong as the control's drivers
XB0 A_L0 A0_SRC VDDB 0 sg13g2_buf_2
XB1 A_L1 A1_SRC VDDB 0 sg13g2_buf_2
XB2 A_L2 A2_SRC VDDB 0 sg13g2_buf_2
XB3 A_L3 A3_SRC VDDB 0 sg13g2_buf_2
XBR RD_PH RD_SRC VDDB 0 sg13g2_buf_8
XBW WR_PH WR_SRC VDDB 0 sg13g2_buf_8

* Device under test
X1 A_L0 A_L1 A_L2 A_L3 RD_PH WR_PH
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder

* Phase wires, and sixteen write drivers of two 1.5 fF gates on WR_PH
XCRD RD_PH 0 cparasitic C=10f
XCWR WR_PH 0 cparasitic C=58f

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
save v(VDD) i(Vdd) v(A_L0) v(RD_PH) v(WR_PH) v(x1.LO3) v(x1.HI3)
+ v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7)
+ v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15)
+ v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
+ v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
tran 5p 44n

* Thresholds from the supply
meas tran supply find v(VDD) at=1n
let half = supply / 2
let low = supply / 10
let high = supply * 0.9
let missing = 0

* Check every line in every cycle, and time the selected one
compose address values 0 15 5 10 3 12 6 9
compose write values 0 0 0 0 1 1 0 1
let wrong_lines = 0
let rd_rise = 0
let rd_fall = 0
let wr_rise = 0
let wr_fall = 0
let cycle = 0
while cycle < 8
  let start = 3n + 5n * cycle
  let from = start - 1.9n
  let to = start + 2.95n
  let td = start - 0.5n
  let selected = address[cycle]
  let is_write = write[cycle]
  let row = 0
  while row < 16
    let peak_r = -1e30
    let peak_w = -1e30
    meas tran peak_r max v(RWL$&row) from=$&from to=$&to
    meas tran peak_w max v(WWL$&row) from=$&from to=$&to
    if peak_r < -1e29 or peak_w < -1e29
      let missing = missing + 1
    end
    let want_r = (row = selected) and (is_write = 0)
    let want_w = (row = selected) and (is_write = 1)
    if (want_r and peak_r < high) or (not want_r and peak_r > low)
      echo "cycle $&cycle: RWL$&row peak $&peak_r V"
      let wrong_lines = wrong_lines + 1
    end
    if (want_w and peak_w < high) or (not want_w and peak_w > low)
      echo "cycle $&cycle: WWL$&row peak $&peak_w V"
      let wrong_lines = wrong_lines + 1
    end
    let row = row + 1
  end
  let up = -1e30
  let down = -1e30
  if is_write = 0
    meas tran up trig v(RD_PH) val=$&half rise=1 td=$&td targ v(RWL$&selected) val=$&half rise=1 td=$&td
    meas tran down trig v(RD_PH) val=$&half fall=1 td=$&td targ v(RWL$&selected) val=$&half fall=1 td=$&td
  else
    meas tran up trig v(WR_PH) val=$&half rise=1 td=$&td targ v(WWL$&selected) val=$&half rise=1 td=$&td
    meas tran down trig v(WR_PH) val=$&half fall=1 td=$&td targ v(WWL$&selected) val=$&half fall=1 td=$&td
  end
  if up < -1e29 or down < -1e29 or up > 2n or down > 2n
    echo "cycle $&cycle: wordline edge missing"
    let missing = missing + 1
  else
    if is_write = 0
      if up > rd_rise
        let rd_rise = up
      end
      if down > rd_fall
        let rd_fall = down
      end
    else
      if up > wr_rise
        let wr_rise = up
      end
      if down > wr_fall
        let wr_fall = down
      end
    end
  end
  let cycle = cycle + 1
end

* Predecode settling after the address steps from 0 to 15
let step = -1e30
let settle_lo = -1e30
let settle_hi = -1e30
meas tran step when v(A_L0)=$&half rise=1
meas tran settle_lo when v(x1.LO3)=$&half rise=1
meas tran settle_hi when v(x1.HI3)=$&half rise=1
if step < -1e29 or settle_lo < -1e29 or settle_hi < -1e29
  let missing = missing + 1
end

* Standby current with both phases low
let standby = -1e30
meas tran standby avg i(Vdd) from=43n to=44n
if standby < -1e29
  let missing = missing + 1
end

if missing > 0
  echo "$&missing measurements found no event"
  quit 1
end
let rd_ph_to_rwl_ns = rd_rise / 1n
let rd_ph_to_rwl_fall_ns = rd_fall / 1n
let wr_ph_to_wwl_ns = wr_rise / 1n
let wr_ph_to_wwl_fall_ns = wr_fall / 1n
let settle = settle_lo
if settle_hi > settle
  let settle = settle_hi
end
let a_l_to_predecode_ns = (settle - step) / 1n
let decoder_leak_na = -standby / 1e-9
echo "rd_ph_to_rwl_ns = $&rd_ph_to_rwl_ns"
echo "rd_ph_to_rwl_fall_ns = $&rd_ph_to_rwl_fall_ns"
echo "wr_ph_to_wwl_ns = $&wr_ph_to_wwl_ns"
echo "wr_ph_to_wwl_fall_ns = $&wr_ph_to_wwl_fall_ns"
echo "a_l_to_predecode_ns = $&a_l_to_predecode_ns"
echo "wrong_lines = $&wrong_lines"
echo "decoder_leak_na = $&decoder_leak_na"
quit 0
.endc

.end
