standby leakage of nerve_store
.include $ROOT/build/netlist/nerve_store.spice
* storage node settings and saves, written by scripts/leak_ic.py
.include $ROOT/bench/leakage_ic.inc

.param even=0 odd=0
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* inputs held low through their buffers, the clock through sg13g2_buf_8
vlow low 0 0
xclk_buffer clk low vbench 0 sg13g2_buf_8
xcs_buffer cs low vbench 0 sg13g2_buf_2
xwe_buffer we low vbench 0 sg13g2_buf_2
xa0_buffer a0 low vbench 0 sg13g2_buf_2
xa1_buffer a1 low vbench 0 sg13g2_buf_2
xa2_buffer a2 low vbench 0 sg13g2_buf_2
xa3_buffer a3 low vbench 0 sg13g2_buf_2
xd0_buffer d0 low vbench 0 sg13g2_buf_2
xd1_buffer d1 low vbench 0 sg13g2_buf_2
xd2_buffer d2 low vbench 0 sg13g2_buf_2
xd3_buffer d3 low vbench 0 sg13g2_buf_2
xd4_buffer d4 low vbench 0 sg13g2_buf_2
xd5_buffer d5 low vbench 0 sg13g2_buf_2
xd6_buffer d6 low vbench 0 sg13g2_buf_2
xd7_buffer d7 low vbench 0 sg13g2_buf_2
xd8_buffer d8 low vbench 0 sg13g2_buf_2
xd9_buffer d9 low vbench 0 sg13g2_buf_2
xd10_buffer d10 low vbench 0 sg13g2_buf_2
xd11_buffer d11 low vbench 0 sg13g2_buf_2
xd12_buffer d12 low vbench 0 sg13g2_buf_2
xd13_buffer d13 low vbench 0 sg13g2_buf_2
xd14_buffer d14 low vbench 0 sg13g2_buf_2
xd15_buffer d15 low vbench 0 sg13g2_buf_2

xdut clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 nerve_store

* each Q loaded by a flop and 10 fF of wire
xq0_flop q0_flop clk q0 vbench vbench 0 sg13g2_dfrbpq_1
xq1_flop q1_flop clk q1 vbench vbench 0 sg13g2_dfrbpq_1
xq2_flop q2_flop clk q2 vbench vbench 0 sg13g2_dfrbpq_1
xq3_flop q3_flop clk q3 vbench vbench 0 sg13g2_dfrbpq_1
xq4_flop q4_flop clk q4 vbench vbench 0 sg13g2_dfrbpq_1
xq5_flop q5_flop clk q5 vbench vbench 0 sg13g2_dfrbpq_1
xq6_flop q6_flop clk q6 vbench vbench 0 sg13g2_dfrbpq_1
xq7_flop q7_flop clk q7 vbench vbench 0 sg13g2_dfrbpq_1
xq8_flop q8_flop clk q8 vbench vbench 0 sg13g2_dfrbpq_1
xq9_flop q9_flop clk q9 vbench vbench 0 sg13g2_dfrbpq_1
xq10_flop q10_flop clk q10 vbench vbench 0 sg13g2_dfrbpq_1
xq11_flop q11_flop clk q11 vbench vbench 0 sg13g2_dfrbpq_1
xq12_flop q12_flop clk q12 vbench vbench 0 sg13g2_dfrbpq_1
xq13_flop q13_flop clk q13 vbench vbench 0 sg13g2_dfrbpq_1
xq14_flop q14_flop clk q14 vbench vbench 0 sg13g2_dfrbpq_1
xq15_flop q15_flop clk q15 vbench vbench 0 sg13g2_dfrbpq_1
xq0_wire q0 0 cparasitic c=10f
xq1_wire q1 0 cparasitic c=10f
xq2_wire q2 0 cparasitic c=10f
xq3_wire q3 0 cparasitic c=10f
xq4_wire q4 0 cparasitic c=10f
xq5_wire q5 0 cparasitic c=10f
xq6_wire q6 0 cparasitic c=10f
xq7_wire q7 0 cparasitic c=10f
xq8_wire q8 0 cparasitic c=10f
xq9_wire q9 0 cparasitic c=10f
xq10_wire q10 0 cparasitic c=10f
xq11_wire q11 0 cparasitic c=10f
xq12_wire q12 0 cparasitic c=10f
xq13_wire q13 0 cparasitic c=10f
xq14_wire q14 0 cparasitic c=10f
xq15_wire q15 0 cparasitic c=10f

.save i(vdd) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
echo "# storage node voltages at the end of each pattern" > leak_nodes.txt

* patterns as (even, odd) cell levels, kept in the constant plot so that
* every transient's plot can reach them
compose even_levels values 0 1 0
compose odd_levels values 0 1 1
let run = 0
let worst = 0
set worst_pattern = none

foreach pattern all_0 all_1 checkerboard
  let level = const.even_levels[const.run]
  alterparam even = $&level
  let level = const.odd_levels[const.run]
  alterparam odd = $&level
  reset

  * Off stacks settle over microseconds, so each pattern runs 2 us and the
  * current is averaged over the last 200 ns. Points before 1.7 us are not
  * stored, which keeps the node record short.
  tran 1n 2000n 1700n 100n

  * record the nodes for scripts/leak_nodes.py
  echo "# pattern $pattern" >> leak_nodes.txt
  wrdata leak_nodes.txt all

  * take the supply current per bit
  meas tran current avg i(vdd) from=1800n to=2000n
  let per_bit = -current / 256 * 1e9
  echo "$pattern: $&per_bit nA per bit"
  if per_bit > const.worst
    let const.worst = per_bit
    set worst_pattern = $pattern
  end
  let const.run = const.run + 1
end

echo "worst pattern: $worst_pattern"
echo "leak_per_bit_na = $&const.worst"
.endc
.end
