read of row 15 on two abutted drawn columns
* The left column reads 0 and the right column reads 1 on the same RWL15,
* PRE_N, SA_EN and VREF, which reach the right column only through the left.
* The other rows hold 0, which leaks most from a bitline that is read as 1.

* supplies: the pair alone on vdd, the bench's cells on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through 1 kOhm, decoupled by a MIM capacitor
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* precharge off, then RWL15, then SA_EN 0.6 ns later, all through sg13g2_buf_2
vpre pre_source 0 pwl(0 0 1.0n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0)
vrwl rwl_source 0 pwl(0 0 1.2n 0 1.3n {vdd} 3.9n {vdd} 4.0n 0)
ven en_source 0 pwl(0 0 1.8n 0 1.9n {vdd} 3.8n {vdd} 3.9n 0)
xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_2
xrwl_buffer rwl15 rwl_source vbench 0 sg13g2_buf_2
xen_buffer sa_en en_source vbench 0 sg13g2_buf_2

* the pair: write ports idle (WWL low, write bitlines high), other read wordlines low
xpair 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_n sa_en vref vdd 0 vdd 0 vdd vdd vdd vdd sa_out_l sa_out_r column_pair

* each SA_OUT loaded by a latch input and 2 fF of wire
xlatch_l q_l sa_out_l 0 vbench 0 sg13g2_dlhq_1
xwire_l sa_out_l 0 cparasitic c=2f
xlatch_r q_r sa_out_r 0 vbench 0 sg13g2_dlhq_1
xwire_r sa_out_r 0 cparasitic c=2f

* stored values, by the node names of the flat extracted pair; row 15 last
.ic v(xpair.xleft_xcell0_q)=0 v(xpair.xleft_xcell0_qb)={vdd} v(xpair.xleft_xcell1_q)=0 v(xpair.xleft_xcell1_qb)={vdd} v(xpair.xleft_xcell2_q)=0 v(xpair.xleft_xcell2_qb)={vdd} v(xpair.xleft_xcell3_q)=0 v(xpair.xleft_xcell3_qb)={vdd} v(xpair.xleft_xcell4_q)=0 v(xpair.xleft_xcell4_qb)={vdd}
+ v(xpair.xleft_xcell5_q)=0 v(xpair.xleft_xcell5_qb)={vdd} v(xpair.xleft_xcell6_q)=0 v(xpair.xleft_xcell6_qb)={vdd} v(xpair.xleft_xcell7_q)=0 v(xpair.xleft_xcell7_qb)={vdd} v(xpair.xleft_xcell8_q)=0 v(xpair.xleft_xcell8_qb)={vdd} v(xpair.xleft_xcell9_q)=0 v(xpair.xleft_xcell9_qb)={vdd}
+ v(xpair.xleft_xcell10_q)=0 v(xpair.xleft_xcell10_qb)={vdd} v(xpair.xleft_xcell11_q)=0 v(xpair.xleft_xcell11_qb)={vdd} v(xpair.xleft_xcell12_q)=0 v(xpair.xleft_xcell12_qb)={vdd} v(xpair.xleft_xcell13_q)=0 v(xpair.xleft_xcell13_qb)={vdd} v(xpair.xleft_xcell14_q)=0 v(xpair.xleft_xcell14_qb)={vdd}
.ic v(xpair.xright_xcell0_q)=0 v(xpair.xright_xcell0_qb)={vdd} v(xpair.xright_xcell1_q)=0 v(xpair.xright_xcell1_qb)={vdd} v(xpair.xright_xcell2_q)=0 v(xpair.xright_xcell2_qb)={vdd} v(xpair.xright_xcell3_q)=0 v(xpair.xright_xcell3_qb)={vdd} v(xpair.xright_xcell4_q)=0 v(xpair.xright_xcell4_qb)={vdd}
+ v(xpair.xright_xcell5_q)=0 v(xpair.xright_xcell5_qb)={vdd} v(xpair.xright_xcell6_q)=0 v(xpair.xright_xcell6_qb)={vdd} v(xpair.xright_xcell7_q)=0 v(xpair.xright_xcell7_qb)={vdd} v(xpair.xright_xcell8_q)=0 v(xpair.xright_xcell8_qb)={vdd} v(xpair.xright_xcell9_q)=0 v(xpair.xright_xcell9_qb)={vdd}
+ v(xpair.xright_xcell10_q)=0 v(xpair.xright_xcell10_qb)={vdd} v(xpair.xright_xcell11_q)=0 v(xpair.xright_xcell11_qb)={vdd} v(xpair.xright_xcell12_q)=0 v(xpair.xright_xcell12_qb)={vdd} v(xpair.xright_xcell13_q)=0 v(xpair.xright_xcell13_qb)={vdd} v(xpair.xright_xcell14_q)=0 v(xpair.xright_xcell14_qb)={vdd}
.ic v(xpair.xleft_xcell15_q)=0 v(xpair.xleft_xcell15_qb)={vdd} v(xpair.xright_xcell15_q)={vdd} v(xpair.xright_xcell15_qb)=0

.save v(vdd) v(rwl15) v(sa_en) v(sa_out_l) v(sa_out_r)

.control
set num_threads=1
tran 2p 5n
let supply = v(vdd)[0]
let half = supply / 2

* RWL15 at 50% to SA_OUT at 50% in the left column's read of 0
let rwl_at = 0
let out_at = 0
meas tran rwl_at when v(rwl15)=$&half rise=1
meas tran out_at when v(sa_out_l)=$&half fall=1 from=1.2n

* the right column's SA_OUT just before SA_EN falls, and its lowest point
meas tran read1_end find v(sa_out_r) at=3.75n
meas tran read1_low min v(sa_out_r) from=1.2n to=3.75n
echo "sa_out_read1_v = $&read1_end"

* a missing edge or a wrong read of 1 leaves no access figure
if rwl_at > 0 & out_at > 0 & read1_low > half
  let access = (out_at - rwl_at) * 1e9
  echo "rwl_to_sa_out_ns = $&access"
else
  echo "no access figure: the left column read no 0, or the right column's read of 1 went low"
end
.endc
.end
