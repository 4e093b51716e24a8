pfos_sense_amp trip point, drawn against schematic, in the read conditions of the offset bench

.include $ROOT/build/netlist/pfos_sense_amp.spice
.include $ROOT/build/netlist/precharge.spice
.include $ROOT/build/netlist/control.spice
.include $ROOT/build/netlist/input_latch.spice
.include $ROOT/build/netlist/delay_pair.spice
.include $ROOT/build/netlist/delay_tap.spice
.include $ROOT/build/netlist/dout_latch.spice
.include $ROOT/build/netlist/data_latch.spice

* supplies: the macro's blocks on vdd, the bench's cells on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through 1 kOhm, decoupled by a MIM capacitor, as in the slice
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* control reads row 0 on every rising edge and times PRE_N, SA_EN and Q_EN
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
xclk_buffer clk clk_source vbench 0 sg13g2_buf_8
xcontrol clk vdd 0 0 0 0 0 a_l0 a_l1 a_l2 a_l3 clkb rd_ph wr_ph pre_n sa_en q_en vdd 0 control
xq_en_wire q_en 0 cparasitic c=10f

* Schematic amplifier, as in the offset bench: RBL precharged to the
* reference source plus vstep_schematic by the project's precharge device,
* with the drawn column's RBL wire and read ports as kit devices. The wire is
* 16.2 fF, the sum of every wire capacitor on rbl in the column's extraction
* (signoff extract signoff/column.toml column, tiles and redrawn amplifier),
* so that both bitlines carry the same load.
vstep_schematic level_schematic vref_source 0
xprecharge_schematic pre_n rbl_schematic level_schematic precharge
xrbl_wire rbl_schematic 0 cparasitic c=16.2f
xrbl_ports rbl_schematic 0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
xschematic rbl_schematic vref sa_en sa_out_schematic vdd 0 pfos_sense_amp
xlatch_schematic sa_out_schematic q_en q_schematic vdd 0 dout_latch
xq_schematic_wire q_schematic 0 cparasitic c=10f

* Drawn amplifier: the extracted column with every wordline low, its own
* precharge held off, and its RBL precharged to the reference source plus
* vstep_drawn by the same precharge device. The bitline's wire, read ports
* and precharge junction are the column's own.
vstep_drawn level_drawn vref_source 0
xprecharge_drawn pre_n xdrawn.rbl level_drawn precharge
xdrawn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd sa_en vref sa_out_drawn vdd 0 vdd 0 column
xlatch_drawn sa_out_drawn q_en q_drawn vdd 0 dout_latch
xq_drawn_wire q_drawn 0 cparasitic c=10f

* the cells hold 0, which leaks most from a bitline that is read as 1
.ic v(xdrawn.xcell0_q)=0 v(xdrawn.xcell1_q)=0 v(xdrawn.xcell2_q)=0 v(xdrawn.xcell3_q)=0 v(xdrawn.xcell4_q)=0
+ v(xdrawn.xcell5_q)=0 v(xdrawn.xcell6_q)=0 v(xdrawn.xcell7_q)=0 v(xdrawn.xcell8_q)=0 v(xdrawn.xcell9_q)=0
+ v(xdrawn.xcell10_q)=0 v(xdrawn.xcell11_q)=0 v(xdrawn.xcell12_q)=0 v(xdrawn.xcell13_q)=0 v(xdrawn.xcell14_q)=0
+ v(xdrawn.xcell15_q)=0

* The fourteen other amplifiers kick VREF and load SA_EN, as in the offset
* bench, which stands in for fifteen
xothers_ref vdd vref others_tail 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=14
xothers_rbl vdd vdd others_tail 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=14
xothers_tail others_tail sa_en 0 0 sg13_lv_nmos w=0.5u l=0.2u m=14
xothers_kick sa_en vdd sa_en 0 sg13_lv_nmos w=0.4u l=0.35u m=14
xothers_reset vdd sa_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=28
xothers_nand_p vdd sa_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u m=14
xothers_nand_n 0 sa_en 0 0 sg13_lv_nmos w=0.15u l=0.13u m=14
xothers_wire sa_en 0 cparasitic c=76f

.save v(q_schematic) v(q_drawn) v(vdd) v(q_en)

.control
set num_threads=1
echo "# level_v q_v vdd_v q_en_peak_v q_en_end_v" > trip_schematic.txt
echo "# level_v q_v vdd_v q_en_peak_v q_en_end_v" > trip_drawn.txt

* Each measured read follows a read of 0 at -150 mV on both amplifiers, so
* that both start from the same bitline history: a read of 1 leaves RBL at
* VDD through the restore, and the next precharge does not quite bring it
* back to the level. A read stops just before CLK falls, once Q_EN has
* closed. Each amplifier's level is moved by its own bisection over -150 to
* +150 mV, eight reads, 1.2 mV apart at the end.
let below_s = -0.15
let above_s = 0.15
let level_s = 0
let below_d = -0.15
let above_d = 0.15
let level_d = 0
let condition = -0.15
let cycle = 0
let edge = 1n
let stop_at = edge + 2.45n
alter vstep_schematic dc = $&condition
alter vstep_drawn dc = $&condition
stop when time > $&stop_at
tran 10p 81n
while cycle < 8
  let edge = edge + 5n
  let stop_at = stop_at + 5n
  alter vstep_schematic dc = $&level_s
  alter vstep_drawn dc = $&level_d
  delete all
  stop when time > $&stop_at
  resume
  let last = length(v(vdd)) - 1
  let vdd_now = v(vdd)[last]
  let q_s = v(q_schematic)[last]
  let q_d = v(q_drawn)[last]
  let q_en_end = v(q_en)[last]
  let q_en_peak = 0
  meas tran q_en_peak max v(q_en) from=$&edge to=$&stop_at
  echo "$&level_s $&q_s $&vdd_now $&q_en_peak $&q_en_end" >> trip_schematic.txt
  echo "$&level_d $&q_d $&vdd_now $&q_en_peak $&q_en_end" >> trip_drawn.txt
  if q_s < vdd_now / 2
    let below_s = level_s
  else
    let above_s = level_s
  end
  if q_d < vdd_now / 2
    let below_d = level_d
  else
    let above_d = level_d
  end
  let level_s = (below_s + above_s) / 2
  let level_d = (below_d + above_d) / 2
  let cycle = cycle + 1
  if cycle < 8
    let edge = edge + 5n
    let stop_at = stop_at + 5n
    alter vstep_schematic dc = $&condition
    alter vstep_drawn dc = $&condition
    delete all
    stop when time > $&stop_at
    resume
  end
end
.endc
.end
