pfos_sense_amp characterisation: decision, restore, bias and read-0 recovery

* supplies, the amplifier under xread0 on its own source for its current
vdd vdd 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vss vss 0 0

* reference through 1 kOhm with MIM decoupling, shared by the three amplifiers
vref_source vref_drive vss {vdd-0.2}
xref_res vref_drive vref vss rppd w=0.5u l=1.7u
xref_cap vref vss cap_cmim w=20u l=20u

* read of 0, RBL held 0.1 V below the reference through about 16 kOhm
vlevel level vref_drive -0.1
xlevel_res level rbl0 vss rhigh w=0.5u l=5u
xrbl0_cap rbl0 vss cparasitic c=25f
ven0 en0_drive vss pulse(0 {vdd} 0.3n 0.1n 0.1n 10n 20n)
xen0_buf sa_en0 en0_drive vdd vss sg13g2_buf_2
xread0 rbl0 vref sa_en0 out0 vdd_amp vss pfos_sense_amp
xlatch0 q0 out0 vss vdd vss sg13g2_dlhq_1
xout0_wire out0 vss cparasitic c=2f

* read of 1, then RBL driven down to the reference to take the restore current
vrbl1 rbl1 vss pwl(0 {vdd} 1.5n {vdd} 2n {vdd-0.2})
ven1 en1_drive vss pulse(0 {vdd} 0.3n 0.1n 0.1n 10n 20n)
xen1_buf sa_en1 en1_drive vdd vss sg13g2_buf_2
xread1 rbl1 vref sa_en1 out1 vdd vss pfos_sense_amp
xlatch1 q1 out1 vss vdd vss sg13g2_dlhq_1
xout1_wire out1 vss cparasitic c=2f

* late read of 0 by a weak cell, about 20 uA at RBL = VREF at ss. SA_EN is
* moved in the second run to where RBL is only 50 mV below the reference.
vpre pre_drive vss pwl(0 0 0.4n 0 0.5n {vdd})
xpre_buf pre_n pre_drive vdd vss sg13g2_buf_2
xprecharge pre_n rbl2 vdd precharge
vrwl rwl_drive vss pwl(0 0 0.5n 0 0.6n {vdd})
xrwl_buf rwl rwl_drive vdd vss sg13g2_buf_2
xcell_access rbl2 rwl cell_mid vss sg13_lv_nmos w=0.2u l=0.13u
xcell_read cell_mid vdd vss vss sg13_lv_nmos w=0.2u l=0.13u
xrbl2_cap rbl2 vss cparasitic c=25f
ven2 en2_drive vss pulse(0 {vdd} 5n 0.1n 0.1n 10n 20n)
xen2_buf sa_en2 en2_drive vdd vss sg13g2_buf_2
xread2 rbl2 vref sa_en2 out2 vdd vss pfos_sense_amp
xlatch2 q2 out2 vss vdd vss sg13g2_dlhq_1
xout2_wire out2 vss cparasitic c=2f

.save v(vdd) v(vref) v(rbl2) v(en0_drive) v(sa_en0) v(out0) v(out1) v(sa_en2) v(out2)
+ v(xread0.restore_n) v(xread1.restore_n)
+ i(vdd_amp) i(vrbl1)

.control
set num_threads=1
tran 2p 3n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10

* measure the decision, bias and rest current of the read of 0
meas tran en0_at when v(sa_en0)=$&half rise=1
meas tran out0_at when v(out0)=$&half fall=1
meas tran bias_avg avg i(vdd_amp) from=1.5n to=2.9n
meas tran rest_avg avg i(vdd_amp) from=0.1n to=0.3n
meas tran buf_in when v(en0_drive)=$&half rise=1
meas tran en0_start when v(sa_en0)=$&tenth rise=1

* measure the restore current at RBL = VREF after a decision of 1
meas tran restore_avg avg i(vrbl1) from=2.5n to=2.9n
meas tran out1_end find v(out1) at=2.9n
if out1_end < 0.9 * supply
  echo "the read of 1 left SA_OUT low, so there is no restore current"
  quit 1
end

* check the restore: off through the read of 0, on once the 1 is decided
meas tran restore_zero_min min v(xread0.restore_n) from=0.3n to=2.9n
meas tran restore_one find v(xread1.restore_n) at=1.4n
if restore_zero_min < 0.9 * supply
  echo "the restore turned on in the read of 0"
  quit 1
end
if restore_one > 0.1 * supply
  echo "the restore stayed off after the decision of 1"
  quit 1
end

* find where the cell has taken RBL 50 mV below the reference
let target = v(vref)[0] - 0.05
meas tran rbl2_at when v(rbl2)=$&target fall=1

let decision_ns = (out0_at - en0_at) * 1e9
let bias_ua = -bias_avg * 1e6
let rest_na = -rest_avg * 1e9
let restore_ua = restore_avg * 1e6
echo "decision_ns = $&decision_ns"
echo "bias_ua = $&bias_ua"
echo "rest_na = $&rest_na"
echo "restore_ua = $&restore_ua"
echo "restore_n_in_zero_v = $&restore_zero_min"
echo "restore_n_in_one_v = $&restore_one"

* Rerun with SA_EN starting to rise (10%) when RBL is 50 mV below VREF.
* The margin is taken at 10% because MN_KICK lifts RBL during the edge.
let en2_start = rbl2_at - (en0_start - buf_in) - 0.05e-9
alter @ven2[pulse] = [ 0 $&supply $&en2_start 0.1n 0.1n 10n 20n ]
tran 2p 3n
let supply = v(vdd)[0]
let half = supply / 2
let tenth = supply / 10
meas tran en2_start_at when v(sa_en2)=$&tenth rise=1
meas tran en2_at when v(sa_en2)=$&half rise=1
meas tran rbl2_en find v(rbl2) at=$&en2_start_at
meas tran vref_en find v(vref) at=$&en2_start_at
meas tran out2_at when v(out2)=$&half fall=1
meas tran out2_end find v(out2) at=2.9n
meas tran rbl2_end find v(rbl2) at=2.9n

let recover_margin_mv = (rbl2_en - vref_en) * 1000
let recover_ns = (out2_at - en2_at) * 1e9
let recovered = 0
if out2_end < tenth
  let recovered = 1
end
echo "recover_margin_mv = $&recover_margin_mv"
echo "recover_ns = $&recover_ns"
echo "recover_rbl_v = $&rbl2_end"
echo "recovered = $&recovered"
.endc
.end
