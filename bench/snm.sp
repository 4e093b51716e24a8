nerve-store bitcell hold butterfly
.csparam supply = {vdd}

* supply and hold bias
vsupply vdd 0 {vdd}
vlow low 0 0
xwwl wwl low vdd 0 sg13g2_buf_2
xrwl rwl low vdd 0 sg13g2_buf_2
xwbl wbl vdd vdd 0 sg13g2_buf_2
xwblb wblb vdd vdd 0 sg13g2_buf_2
xrbl rbl vdd vdd 0 sg13g2_buf_2

* cell under test
xcell wwl rwl wbl wblb rbl vdd 0 vdd 0 bitcell

* node forcing
* Each storage node is forced through a resistor that is switched between
* 1 mOhm and 1 TOhm, so both curves come from the same mismatch sample.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e12
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.save v(force_q) v(force_qb) v(xcell.q) v(xcell.qb)

.control
set num_threads=1

* sweep Q, read QB
alter rforce_q = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $&supply 1m
let follow_q = vecmax(abs(v(xcell.q) - v(force_q)))
if follow_q > 1e-3
  echo "error: Q does not follow its forcing source"
  quit 1
end
wrdata snm_qb_of_q.txt v(xcell.qb)

* sweep QB, read Q
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&supply 1m
let follow_qb = vecmax(abs(v(xcell.qb) - v(force_qb)))
if follow_qb > 1e-3
  echo "error: QB does not follow its forcing source"
  quit 1
end
wrdata snm_q_of_qb.txt v(xcell.q)

quit 0
.endc
.end
