off current against channel length
* Vgs = 0, Vds = VDD, per um of width, drain current
.param length=0.13
vdd vdd 0 {vdd}
vgate_n gate_n 0 0
vdrain_n drain_n 0 {vdd}
xnmos drain_n gate_n 0 0 sg13_lv_nmos w=1u l={length*1u} ng=1
vgate_p gate_p 0 {vdd}
vdrain_p drain_p 0 0
xpmos drain_p gate_p vdd vdd sg13_lv_pmos w=1u l={length*1u} ng=1
.control
set num_threads=1
foreach length 0.13 0.18 0.3 0.5 1.0
  alterparam length=$length
  reset
  op
  let nmos = -i(vdrain_n) * 1e9
  let pmos = i(vdrain_p) * 1e9
  let nm = $length * 1000
  echo "nmos_off_na_l$&nm = $&nmos"
  echo "pmos_off_na_l$&nm = $&pmos"
end
.endc
.end
