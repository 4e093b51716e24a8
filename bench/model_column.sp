column timing for the real-number model
* Two extracted columns read row 15 together, xread0 storing 0 and xread1
* storing 1, with fourteen column_load as the rest of the row. The other rows
* hold 0, which leaks most from a bitline that is read as 1. The bench sets
* sa_after_rwl_ns and pre_before_rwl_ns from the control deck.
.include $ROOT/build/netlist/column_load.spice

* supplies: the two columns alone on vdd
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vbench vbench 0 {vdd}

* reference through 1 kOhm, decoupled by a MIM capacitor
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* precharge off, RWL15 and SA_EN through kit buffers of about the control's and
* the decoder's drive. The delays are trimmed in the first run so that the
* edges reach the columns at the control deck's times.
vpre pre_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 3n 20n)
vrwl rwl_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 3n 20n)
ven en_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 3n 20n)
xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_4
xrwl_buffer rwl15 rwl_source vbench 0 sg13g2_buf_2
xen_buffer sa_en en_source vbench 0 sg13g2_buf_8
xc_rwl15 rwl15 0 cparasitic c=27f

* columns under test: write port idle (WWL low, WBL and WBLB high)
xread0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd pre_n sa_en vref sa_out0 vdd 0 vdd 0 column
xread1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd pre_n sa_en vref sa_out1 vdd 0 vdd 0 column

* the rest of row 15
xload0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load0 vdd_load 0 column_load
xload1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load1 vdd_load 0 column_load
xload2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load2 vdd_load 0 column_load
xload3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load3 vdd_load 0 column_load
xload4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load4 vdd_load 0 column_load
xload5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load5 vdd_load 0 column_load
xload6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load6 vdd_load 0 column_load
xload7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load7 vdd_load 0 column_load
xload8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load8 vdd_load 0 column_load
xload9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load9 vdd_load 0 column_load
xload10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load10 vdd_load 0 column_load
xload11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load11 vdd_load 0 column_load
xload12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load12 vdd_load 0 column_load
xload13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_load vdd_load pre_n sa_en vref sa_out_load13 vdd_load 0 column_load

* each SA_OUT loaded by a closed output latch
xdout0 sa_out0 0 q0 vbench 0 dout_latch
xdout1 sa_out1 0 q1 vbench 0 dout_latch

* stored values, by the node names of the flat extracted column; row 15 last
.ic v(xread0.xcell0_q)=0 v(xread0.xcell0_qb)={vdd} v(xread0.xcell1_q)=0 v(xread0.xcell1_qb)={vdd} v(xread0.xcell2_q)=0 v(xread0.xcell2_qb)={vdd} 
+ v(xread0.xcell3_q)=0 v(xread0.xcell3_qb)={vdd} v(xread0.xcell4_q)=0 v(xread0.xcell4_qb)={vdd} v(xread0.xcell5_q)=0 v(xread0.xcell5_qb)={vdd} 
+ v(xread0.xcell6_q)=0 v(xread0.xcell6_qb)={vdd} v(xread0.xcell7_q)=0 v(xread0.xcell7_qb)={vdd} v(xread0.xcell8_q)=0 v(xread0.xcell8_qb)={vdd} 
+ v(xread0.xcell9_q)=0 v(xread0.xcell9_qb)={vdd} v(xread0.xcell10_q)=0 v(xread0.xcell10_qb)={vdd} v(xread0.xcell11_q)=0 v(xread0.xcell11_qb)={vdd} 
+ v(xread0.xcell12_q)=0 v(xread0.xcell12_qb)={vdd} v(xread0.xcell13_q)=0 v(xread0.xcell13_qb)={vdd} v(xread0.xcell14_q)=0 v(xread0.xcell14_qb)={vdd}
.ic v(xread1.xcell0_q)=0 v(xread1.xcell0_qb)={vdd} v(xread1.xcell1_q)=0 v(xread1.xcell1_qb)={vdd} v(xread1.xcell2_q)=0 v(xread1.xcell2_qb)={vdd} 
+ v(xread1.xcell3_q)=0 v(xread1.xcell3_qb)={vdd} v(xread1.xcell4_q)=0 v(xread1.xcell4_qb)={vdd} v(xread1.xcell5_q)=0 v(xread1.xcell5_qb)={vdd} 
+ v(xread1.xcell6_q)=0 v(xread1.xcell6_qb)={vdd} v(xread1.xcell7_q)=0 v(xread1.xcell7_qb)={vdd} v(xread1.xcell8_q)=0 v(xread1.xcell8_qb)={vdd} 
+ v(xread1.xcell9_q)=0 v(xread1.xcell9_qb)={vdd} v(xread1.xcell10_q)=0 v(xread1.xcell10_qb)={vdd} v(xread1.xcell11_q)=0 v(xread1.xcell11_qb)={vdd} 
+ v(xread1.xcell12_q)=0 v(xread1.xcell12_qb)={vdd} v(xread1.xcell13_q)=0 v(xread1.xcell13_qb)={vdd} v(xread1.xcell14_q)=0 v(xread1.xcell14_qb)={vdd}
.ic v(xread0.xcell15_q)=0 v(xread0.xcell15_qb)={vdd} v(xread1.xcell15_q)={vdd} v(xread1.xcell15_qb)=0
.ic v(xload0.xcell15.q)=0 v(xload0.xcell15.qb)={vdd} v(xload1.xcell15.q)=0 v(xload1.xcell15.qb)={vdd} v(xload2.xcell15.q)=0 
+ v(xload2.xcell15.qb)={vdd} v(xload3.xcell15.q)=0 v(xload3.xcell15.qb)={vdd} v(xload4.xcell15.q)=0 v(xload4.xcell15.qb)={vdd} v(xload5.xcell15.q)=0 
+ v(xload5.xcell15.qb)={vdd} v(xload6.xcell15.q)=0 v(xload6.xcell15.qb)={vdd} v(xload7.xcell15.q)=0 v(xload7.xcell15.qb)={vdd} v(xload8.xcell15.q)=0 
+ v(xload8.xcell15.qb)={vdd} v(xload9.xcell15.q)=0 v(xload9.xcell15.qb)={vdd} v(xload10.xcell15.q)=0 v(xload10.xcell15.qb)={vdd} v(xload11.xcell15.q)=0 
+ v(xload11.xcell15.qb)={vdd} v(xload12.xcell15.q)=0 v(xload12.xcell15.qb)={vdd} v(xload13.xcell15.q)=0 v(xload13.xcell15.qb)={vdd}

.csparam supply = {vdd}
.csparam sa_after_rwl = {sa_after_rwl_ns * 1e-9}
.csparam pre_before_rwl = {pre_before_rwl_ns * 1e-9}

.save v(vdd) v(vref) v(pre_n) v(rwl15) v(sa_en) v(sa_out0) v(sa_out1) v(xread0.rbl) i(vdd)

.control
set num_threads=1

* edge times at the columns: RWL15 at 1.5 ns, the others from the control deck
let rwl_target = 1.5e-9
let sa_target = rwl_target + sa_after_rwl
let pre_target = rwl_target - pre_before_rwl
let half = 0.5 * supply
let low = 0.1 * supply

* first run: the buffer delays
let start_pre = pre_target - 0.05e-9
let start_rwl = rwl_target - 0.05e-9
let start_en = sa_target - 0.05e-9
let width_pre = 4.8e-9 - start_pre
let width_rwl = 4.5e-9 - start_rwl
let width_en = 4.4e-9 - start_en
alter @vpre[pulse] = [ 0 $&supply $&start_pre 0.1n 0.1n $&width_pre 20n ]
alter @vrwl[pulse] = [ 0 $&supply $&start_rwl 0.1n 0.1n $&width_rwl 20n ]
alter @ven[pulse] = [ 0 $&supply $&start_en 0.1n 0.1n $&width_en 20n ]
tran 20p 3.5n
let pre_pin = -1
let rwl_pin = -1
let en_pin = -1
meas tran pre_pin when v(pre_n)=$&half rise=1
meas tran rwl_pin when v(rwl15)=$&half rise=1
meas tran en_pin when v(sa_en)=$&half rise=1
if pre_pin < 0 or rwl_pin < 0 or en_pin < 0
  echo "error: a driven edge is missing in the first run"
  quit 1
end

* second run with the sources moved by the buffer delays
let start_pre = start_pre - (pre_pin - pre_target)
let start_rwl = start_rwl - (rwl_pin - rwl_target)
let start_en = start_en - (en_pin - sa_target)
let width_pre = 4.8e-9 - start_pre
let width_rwl = 4.5e-9 - start_rwl
let width_en = 4.4e-9 - start_en
alter @vpre[pulse] = [ 0 $&supply $&start_pre 0.1n 0.1n $&width_pre 20n ]
alter @vrwl[pulse] = [ 0 $&supply $&start_rwl 0.1n 0.1n $&width_rwl 20n ]
alter @ven[pulse] = [ 0 $&supply $&start_en 0.1n 0.1n $&width_en 20n ]
tran 20p 9n

* preset every measure
set measures = ( rwl_rise en_rise rbl_down out0_fall pre_fall rbl_restored )
foreach name $measures
  let $name = -1
end
let develop_level = supply - 0.3
meas tran rwl_rise when v(rwl15)=$&half rise=1
meas tran en_rise when v(sa_en)=$&half rise=1
meas tran rbl_down when v(xread0.rbl)=$&develop_level fall=1
meas tran out0_fall when v(sa_out0)=$&half fall=1 from=1n to=4.4n
meas tran out1_low min v(sa_out1) from=1n to=4.4n
meas tran rbl_at_en find v(xread0.rbl) at=$&en_rise
meas tran vref_at_en find v(vref) at=$&en_rise
meas tran standby avg i(vdd) from=8n to=9n

* precharge after the read of 0: PRE_N falling to RBL back within 0.1 V of VDD
let restored_level = supply - 0.1
meas tran pre_fall when v(pre_n)=$&half fall=1 from=4.4n
meas tran rbl_restored when v(xread0.rbl)=$&restored_level rise=1 from=4.4n
let missing = 0
foreach name $measures
  if $name < 0
    echo "error: measure $name found no edge"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* a read of 1 whose SA_OUT dips below half decides late, at its last rise
let amp_one = 0
if out1_low < half
  let out1_rise = -1
  meas tran out1_rise when v(sa_out1)=$&half rise=last from=1n to=4.4n
  if out1_rise < en_rise
    echo "error: the read of 1 ended low"
    quit 1
  end
  let amp_one = out1_rise - en_rise
end

let rwl_to_rbl_ns = (rbl_down - rwl_rise) * 1e9
let sa_en_to_sa_out_ns = (out0_fall - en_rise) * 1e9
let sa_en_to_sa_out_ns_1 = amp_one * 1e9
let rwl_to_sa_en_ns = (en_rise - rwl_rise) * 1e9
let sa_margin_mv = (vref_at_en - rbl_at_en) * 1e3
let column_standby_na = -standby * 1e9 / 2
let precharge_ns = (rbl_restored - pre_fall) * 1e9
echo "rwl_to_rbl_ns = $&rwl_to_rbl_ns"
echo "sa_en_to_sa_out_ns = $&sa_en_to_sa_out_ns $&sa_en_to_sa_out_ns_1"
echo "rwl_to_sa_en_ns = $&rwl_to_sa_en_ns"
echo "sa_margin_mv = $&sa_margin_mv"
echo "column_standby_na = $&column_standby_na"
echo "precharge_ns = $&precharge_ns"
quit 0
.endc
.end
