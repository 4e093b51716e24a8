column read of the critical cell through its own precharge and amplifier
* Row 15 is read as 0 in xread0 and as 1 in xread1. The other rows hold 0,
* which leaks most from a bitline that is read as 1.

* supplies: the columns alone on vdd, the bench's cells on vbench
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
xpre0_buffer pre_n0 pre_source vbench 0 sg13g2_buf_2
xrwl0_buffer rwl0 rwl_source vbench 0 sg13g2_buf_2
xen0_buffer sa_en0 en_source vbench 0 sg13g2_buf_2
xpre1_buffer pre_n1 pre_source vbench 0 sg13g2_buf_2
xrwl1_buffer rwl1 rwl_source vbench 0 sg13g2_buf_2
xen1_buffer sa_en1 en_source vbench 0 sg13g2_buf_2

* columns: write port idle (WWL low, WBL and WBLB high), other read wordlines low
xread0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd pre_n0 sa_en0 vref sa_out0 vdd 0 vdd 0 column
xread1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd pre_n1 sa_en1 vref sa_out1 vdd 0 vdd 0 column

* each SA_OUT loaded by a latch input and 2 fF of wire
xlatch0 q0 sa_out0 0 vbench 0 sg13g2_dlhq_1
xwire0 sa_out0 0 cparasitic c=2f
xlatch1 q1 sa_out1 0 vbench 0 sg13g2_dlhq_1
xwire1 sa_out1 0 cparasitic c=2f

* stored values, by the node names of the flat extracted column; row 15 last
.ic v(xread0.xcell0_q)=0 v(xread0.xcell0_qb)={vdd} v(xread0.xcell1_q)=0 v(xread0.xcell1_qb)={vdd} v(xread0.xcell2_q)=0 v(xread0.xcell2_qb)={vdd} v(xread0.xcell3_q)=0 v(xread0.xcell3_qb)={vdd} v(xread0.xcell4_q)=0 v(xread0.xcell4_qb)={vdd}
+ v(xread0.xcell5_q)=0 v(xread0.xcell5_qb)={vdd} v(xread0.xcell6_q)=0 v(xread0.xcell6_qb)={vdd} v(xread0.xcell7_q)=0 v(xread0.xcell7_qb)={vdd} v(xread0.xcell8_q)=0 v(xread0.xcell8_qb)={vdd} v(xread0.xcell9_q)=0 v(xread0.xcell9_qb)={vdd}
+ v(xread0.xcell10_q)=0 v(xread0.xcell10_qb)={vdd} v(xread0.xcell11_q)=0 v(xread0.xcell11_qb)={vdd} v(xread0.xcell12_q)=0 v(xread0.xcell12_qb)={vdd} v(xread0.xcell13_q)=0 v(xread0.xcell13_qb)={vdd} v(xread0.xcell14_q)=0 v(xread0.xcell14_qb)={vdd}
.ic v(xread1.xcell0_q)=0 v(xread1.xcell0_qb)={vdd} v(xread1.xcell1_q)=0 v(xread1.xcell1_qb)={vdd} v(xread1.xcell2_q)=0 v(xread1.xcell2_qb)={vdd} v(xread1.xcell3_q)=0 v(xread1.xcell3_qb)={vdd} v(xread1.xcell4_q)=0 v(xread1.xcell4_qb)={vdd}
+ v(xread1.xcell5_q)=0 v(xread1.xcell5_qb)={vdd} v(xread1.xcell6_q)=0 v(xread1.xcell6_qb)={vdd} v(xread1.xcell7_q)=0 v(xread1.xcell7_qb)={vdd} v(xread1.xcell8_q)=0 v(xread1.xcell8_qb)={vdd} v(xread1.xcell9_q)=0 v(xread1.xcell9_qb)={vdd}
+ v(xread1.xcell10_q)=0 v(xread1.xcell10_qb)={vdd} v(xread1.xcell11_q)=0 v(xread1.xcell11_qb)={vdd} v(xread1.xcell12_q)=0 v(xread1.xcell12_qb)={vdd} v(xread1.xcell13_q)=0 v(xread1.xcell13_qb)={vdd} v(xread1.xcell14_q)=0 v(xread1.xcell14_qb)={vdd}
.ic v(xread0.xcell15_q)=0 v(xread0.xcell15_qb)={vdd} v(xread1.xcell15_q)={vdd} v(xread1.xcell15_qb)=0

.save v(vdd) v(rwl0) v(sa_en0) v(sa_out0) v(sa_out1) v(xread0.rbl) v(xread1.rbl)

.control
set num_threads=1
tran 2p 5n
let supply = v(vdd)[0]
let half = supply / 2

* RWL15 at 50% to SA_OUT at 50% in the read of 0
let rwl_at = 0
let en_at = 0
let out_at = 0
meas tran rwl_at when v(rwl0)=$&half rise=1
meas tran en_at when v(sa_en0)=$&half rise=1
meas tran out_at when v(sa_out0)=$&half fall=1 from=1.2n

* SA_OUT just before SA_EN falls in the read of 1, and its lowest point
meas tran read1_end find v(sa_out1) at=3.75n
meas tran read1_low min v(sa_out1) from=1.2n to=3.75n
echo "sa_out_read1_v = $&read1_end"

* a missing edge or a wrong read of 1 leaves no access figure
if rwl_at > 0 & en_at > 0 & out_at > 0 & read1_low > half
  let access = (out_at - rwl_at) * 1e9
  let en_delay = (en_at - rwl_at) * 1e9
  echo "rwl_to_sa_en_ns = $&en_delay"
  echo "rwl_to_sa_out_ns = $&access"
else
  echo "no access figure: an edge is missing from the read of 0, or the read of 1 went low"
end
.endc
.end
