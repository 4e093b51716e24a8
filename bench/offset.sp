pfos_sense_amp offset, trip point of a read as the column sees it

* supplies: the macro's blocks on vdd, the bench's cells on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through 1 kOhm, decoupled by a MIM capacitor, as in the slice
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* Precharge RBL to the reference source plus vstep through the project's
* precharge device, whose source and well sit on that level, so that RBL
* floats at the level once PRE_N rises.
vstep level vref_source 0
xprecharge pre_n rbl level precharge

* RBL wire of the drawn column: 16.22 fF, the sum of every wire capacitor on
* rbl in build/extracted/column.spice (signoff extract signoff/column.toml
* column on the tiled column of commit 234836f), and the sixteen unselected
* read ports
xrbl_wire rbl 0 cparasitic c=16.2f
xrbl_ports rbl 0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16

* control reads row 0 on every rising edge and times PRE_N, SA_EN and Q_EN
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
xclk_buffer clk clk_source vbench 0 sg13g2_buf_8
xcontrol clk vdd 0 0 0 0 0 a_l0 a_l1 a_l2 a_l3 clkb rd_ph wr_ph pre_n sa_en q_en vdd 0 control
xq_en_wire q_en 0 cparasitic c=10f

* amplifier and its output latch
xdut rbl vref sa_en sa_out vdd 0 pfos_sense_amp
xlatch sa_out q_en q vdd 0 dout_latch
xq_wire q 0 cparasitic c=10f

* The fifteen other amplifiers kick VREF and load SA_EN. Their input pairs,
* tails and SA_EN gates stand in for them as m=15 kit devices reading 1,
* which costs a third of the run time of fifteen whole amplifiers. With the
* signed-off amplifier it gave a trip point 2.3 mV higher than they did at tt
* (-22.3 against -24.6 mV).
xothers_ref vdd vref others_tail 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=15
xothers_rbl vdd vdd others_tail 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=15
xothers_tail others_tail sa_en 0 0 sg13_lv_nmos w=0.5u l=0.2u m=15
xothers_kick sa_en vdd sa_en 0 sg13_lv_nmos w=0.15u l=0.13u m=15
xothers_reset vdd sa_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=30
xothers_nand_p vdd sa_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=15
xothers_nand_n 0 sa_en 0 0 sg13_lv_nmos w=0.15u l=0.13u m=15
xothers_wire sa_en 0 cparasitic c=93f

* A 1 TOhm shunt on every node lets the operating point converge in the
* samples where the MIM's 55 mOhm series resistor stalls it at -20 C (fs
* sample 18). It changes no other sample's trip point.
.options rshunt=1e12

.save v(q) v(vdd) v(q_en)

.control
set num_threads=1
echo "# level_v q_v vdd_v q_en_peak_v q_en_end_v" > trip.txt

* Each cycle reads the level set during the CLK low phase before it and
* stops just before CLK falls, once Q_EN has closed. The level is then moved
* by bisection over -100 to +100 mV and the run resumes, so the search costs
* one transient of seven cycles, 1.6 mV apart at the end.
let below = -0.1
let above = 0.1
let level = 0
let cycle = 0
let edge = 1n
let stop_at = edge + 2.45n
alter vstep dc = $&level
stop when time > $&stop_at
tran 10p 44n
while cycle < 7
  let last = length(v(q)) - 1
  let q_now = v(q)[last]
  let vdd_now = v(vdd)[last]
  let q_en_end = v(q_en)[last]
  let q_en_peak = 0
  meas tran q_en_peak max v(q_en) from=$&edge to=$&stop_at
  echo "$&level $&q_now $&vdd_now $&q_en_peak $&q_en_end" >> trip.txt
  if q_now < vdd_now / 2
    let below = level
  else
    let above = level
  end
  let level = (below + above) / 2
  let cycle = cycle + 1
  if cycle < 7
    let edge = edge + 5n
    let stop_at = stop_at + 5n
    alter vstep dc = $&level
    delete all
    stop when time > $&stop_at
    resume
  end
end
.endc
.end
