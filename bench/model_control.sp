control timing for the real-number model
* control and row_decoder, loaded as in the slice by sixteen column_load,
* sixteen write_driver and sixteen dout_latch, read with the read bench's
* clock and input timing. Cycles: no access at 5 ns, write 0 at 10 ns, read
* at 15, 20 and 25 ns, then the clock stops low for the standby currents.
.include $ROOT/build/netlist/column_load.spice

* supplies: control, decoder, column periphery, column loads, bench cells
vcontrol vdd 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vperiphery vdd_periphery 0 {vdd}
vload vdd_load 0 {vdd}
vbench vbench 0 {vdd}

* reference through 1 kOhm, decoupled by a MIM capacitor
vref_source vref_source 0 {vdd-0.2}
xr_vref vref_source vref 0 rppd w=0.5u l=1.7u
xc_vref vref 0 cap_cmim w=30u l=30u

* clock through sg13g2_buf_8, five cycles of 2.5 ns high
vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 7.5n {vdd} 7.6n 0 10n 0 10.1n {vdd} 12.5n {vdd} 12.6n 0
+ 15n 0 15.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 25n 0 25.1n {vdd} 27.5n {vdd} 27.6n 0)
xclk_buffer clk clk_source vbench 0 sg13g2_buf_8

* inputs through sg13g2_buf_2, changing 0.5 ns after each rising edge
vcs cs_source 0 pwl(0 0 5.5n 0 5.6n {vdd} 25.5n {vdd} 25.6n 0)
vwe we_source 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0)
va a_source 0 {vdd}
vd d_source 0 0
xcs_buffer cs cs_source vbench 0 sg13g2_buf_2
xwe_buffer we we_source vbench 0 sg13g2_buf_2
xa0_buffer a0 a_source vbench 0 sg13g2_buf_2
xa1_buffer a1 a_source vbench 0 sg13g2_buf_2
xa2_buffer a2 a_source vbench 0 sg13g2_buf_2
xa3_buffer a3 a_source vbench 0 sg13g2_buf_2
xd_buffer d d_source vbench 0 sg13g2_buf_2

* blocks under test
xcontrol clk cs we a0 a1 a2 a3 a_l0 a_l1 a_l2 a_l3 clkb rd_ph wr_ph pre_n sa_en q_en vdd 0 control
xdecoder a_l0 a_l1 a_l2 a_l3 rd_ph wr_ph
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd_decoder 0 row_decoder

* row 15 and the phases, with the slice's wire loads
xc_rwl15 rwl15 0 cparasitic c=27f
xc_wwl15 wwl15 0 cparasitic c=33f
xc_q_en q_en 0 cparasitic c=10f
xc_clkb clkb 0 cparasitic c=10f
xc_wr_ph wr_ph 0 cparasitic c=10f

* sixteen columns as column_load: one cell on row 15, precharge, amplifier
xload0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl0 wblb0 pre_n sa_en vref sa_out_load0 vdd_load 0 column_load
xload1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl1 wblb1 pre_n sa_en vref sa_out_load1 vdd_load 0 column_load
xload2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl2 wblb2 pre_n sa_en vref sa_out_load2 vdd_load 0 column_load
xload3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl3 wblb3 pre_n sa_en vref sa_out_load3 vdd_load 0 column_load
xload4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl4 wblb4 pre_n sa_en vref sa_out_load4 vdd_load 0 column_load
xload5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl5 wblb5 pre_n sa_en vref sa_out_load5 vdd_load 0 column_load
xload6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl6 wblb6 pre_n sa_en vref sa_out_load6 vdd_load 0 column_load
xload7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl7 wblb7 pre_n sa_en vref sa_out_load7 vdd_load 0 column_load
xload8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl8 wblb8 pre_n sa_en vref sa_out_load8 vdd_load 0 column_load
xload9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl9 wblb9 pre_n sa_en vref sa_out_load9 vdd_load 0 column_load
xload10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl10 wblb10 pre_n sa_en vref sa_out_load10 vdd_load 0 column_load
xload11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl11 wblb11 pre_n sa_en vref sa_out_load11 vdd_load 0 column_load
xload12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl12 wblb12 pre_n sa_en vref sa_out_load12 vdd_load 0 column_load
xload13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl13 wblb13 pre_n sa_en vref sa_out_load13 vdd_load 0 column_load
xload14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl14 wblb14 pre_n sa_en vref sa_out_load14 vdd_load 0 column_load
xload15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 wbl15 wblb15 pre_n sa_en vref sa_out_load15 vdd_load 0 column_load

* sixteen write drivers on CLKB and WR_PH
xwrite0 d clkb wr_ph wbl0 wblb0 vdd_periphery 0 write_driver
xwrite1 d clkb wr_ph wbl1 wblb1 vdd_periphery 0 write_driver
xwrite2 d clkb wr_ph wbl2 wblb2 vdd_periphery 0 write_driver
xwrite3 d clkb wr_ph wbl3 wblb3 vdd_periphery 0 write_driver
xwrite4 d clkb wr_ph wbl4 wblb4 vdd_periphery 0 write_driver
xwrite5 d clkb wr_ph wbl5 wblb5 vdd_periphery 0 write_driver
xwrite6 d clkb wr_ph wbl6 wblb6 vdd_periphery 0 write_driver
xwrite7 d clkb wr_ph wbl7 wblb7 vdd_periphery 0 write_driver
xwrite8 d clkb wr_ph wbl8 wblb8 vdd_periphery 0 write_driver
xwrite9 d clkb wr_ph wbl9 wblb9 vdd_periphery 0 write_driver
xwrite10 d clkb wr_ph wbl10 wblb10 vdd_periphery 0 write_driver
xwrite11 d clkb wr_ph wbl11 wblb11 vdd_periphery 0 write_driver
xwrite12 d clkb wr_ph wbl12 wblb12 vdd_periphery 0 write_driver
xwrite13 d clkb wr_ph wbl13 wblb13 vdd_periphery 0 write_driver
xwrite14 d clkb wr_ph wbl14 wblb14 vdd_periphery 0 write_driver
xwrite15 d clkb wr_ph wbl15 wblb15 vdd_periphery 0 write_driver

* sixteen output latches on Q_EN
* The amplifier outputs are kit buffers that settle before Q_EN opens, so Q
* is timed from Q_EN. SA_OUT is low only in the read at 20 ns.
vsa_out sa_out_source 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0 23.0n 0 23.1n {vdd})
xsa_out0 sa_out0 sa_out_source vbench 0 sg13g2_buf_2
xsa_out1 sa_out1 sa_out_source vbench 0 sg13g2_buf_2
xsa_out2 sa_out2 sa_out_source vbench 0 sg13g2_buf_2
xsa_out3 sa_out3 sa_out_source vbench 0 sg13g2_buf_2
xsa_out4 sa_out4 sa_out_source vbench 0 sg13g2_buf_2
xsa_out5 sa_out5 sa_out_source vbench 0 sg13g2_buf_2
xsa_out6 sa_out6 sa_out_source vbench 0 sg13g2_buf_2
xsa_out7 sa_out7 sa_out_source vbench 0 sg13g2_buf_2
xsa_out8 sa_out8 sa_out_source vbench 0 sg13g2_buf_2
xsa_out9 sa_out9 sa_out_source vbench 0 sg13g2_buf_2
xsa_out10 sa_out10 sa_out_source vbench 0 sg13g2_buf_2
xsa_out11 sa_out11 sa_out_source vbench 0 sg13g2_buf_2
xsa_out12 sa_out12 sa_out_source vbench 0 sg13g2_buf_2
xsa_out13 sa_out13 sa_out_source vbench 0 sg13g2_buf_2
xsa_out14 sa_out14 sa_out_source vbench 0 sg13g2_buf_2
xsa_out15 sa_out15 sa_out_source vbench 0 sg13g2_buf_2
xdout0 sa_out0 q_en q0 vdd_periphery 0 dout_latch
xdout1 sa_out1 q_en q1 vdd_periphery 0 dout_latch
xdout2 sa_out2 q_en q2 vdd_periphery 0 dout_latch
xdout3 sa_out3 q_en q3 vdd_periphery 0 dout_latch
xdout4 sa_out4 q_en q4 vdd_periphery 0 dout_latch
xdout5 sa_out5 q_en q5 vdd_periphery 0 dout_latch
xdout6 sa_out6 q_en q6 vdd_periphery 0 dout_latch
xdout7 sa_out7 q_en q7 vdd_periphery 0 dout_latch
xdout8 sa_out8 q_en q8 vdd_periphery 0 dout_latch
xdout9 sa_out9 q_en q9 vdd_periphery 0 dout_latch
xdout10 sa_out10 q_en q10 vdd_periphery 0 dout_latch
xdout11 sa_out11 q_en q11 vdd_periphery 0 dout_latch
xdout12 sa_out12 q_en q12 vdd_periphery 0 dout_latch
xdout13 sa_out13 q_en q13 vdd_periphery 0 dout_latch
xdout14 sa_out14 q_en q14 vdd_periphery 0 dout_latch
xdout15 sa_out15 q_en q15 vdd_periphery 0 dout_latch

* Q15 loaded by a flip-flop input and 10 fF of wire, the others by the wire
xq15_flop q15_flop clk q15 vbench vbench 0 sg13g2_dfrbpq_1
xq15_wire q15 0 cparasitic c=10f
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

* column_load cells hold 0, so that every read discharges its bitlines
.ic v(xload0.xcell15.q)=0 v(xload0.xcell15.qb)={vdd} v(xload1.xcell15.q)=0 v(xload1.xcell15.qb)={vdd} v(xload2.xcell15.q)=0 
+ v(xload2.xcell15.qb)={vdd} v(xload3.xcell15.q)=0 v(xload3.xcell15.qb)={vdd} v(xload4.xcell15.q)=0 v(xload4.xcell15.qb)={vdd} v(xload5.xcell15.q)=0 
+ v(xload5.xcell15.qb)={vdd} v(xload6.xcell15.q)=0 v(xload6.xcell15.qb)={vdd} v(xload7.xcell15.q)=0 v(xload7.xcell15.qb)={vdd} v(xload8.xcell15.q)=0 
+ v(xload8.xcell15.qb)={vdd} v(xload9.xcell15.q)=0 v(xload9.xcell15.qb)={vdd} v(xload10.xcell15.q)=0 v(xload10.xcell15.qb)={vdd} v(xload11.xcell15.q)=0 
+ v(xload11.xcell15.qb)={vdd} v(xload12.xcell15.q)=0 v(xload12.xcell15.qb)={vdd} v(xload13.xcell15.q)=0 v(xload13.xcell15.qb)={vdd} 
+ v(xload14.xcell15.q)=0 v(xload14.xcell15.qb)={vdd} v(xload15.xcell15.q)=0 v(xload15.xcell15.qb)={vdd}

.save v(vdd) v(clk) v(rd_ph) v(sa_en) v(q_en) v(pre_n) v(rwl15) v(wwl15) v(q15) v(xdout15.latch_n) v(xcontrol.pulse_end_n)
+ v(clkb) v(xcontrol.we_latched)
+ i(vcontrol) i(vdecoder) i(vperiphery)

.control
set num_threads=1
tran 20p 35n

* preset every measure
* A failed meas keeps its old value, so each starts from -1, which no time
* here can be, and is checked after.
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
set measures = ( clk_rise_w wwl_rise_w clk_rise0 rd_rise0 sa_rise0 q_en_rise0 q_en_fall0
+ pre_rise0 rwl_rise0 q_fall0 clk_fall0 clk_rise1 rd_rise1 sa_rise1 q_en_rise1 q_en_fall1
+ pre_rise1 rwl_rise1 q_rise1 clk_fall1 sa_slew_10 sa_slew_90 latch_rise0 latch_fall1 pre_fall0 pulse_end0
+ clk_fall_w clkb_open we_latched_fall clk_rise_r clkb_close )
foreach name $measures
  let $name = -1
end

* write at 10 ns: CLK to WWL15
meas tran clk_rise_w when v(clk)=$&half rise=1 from=9n to=12n
meas tran wwl_rise_w when v(wwl15)=$&half rise=1 from=9n to=12.5n

* after the write at 10 ns: the input latches open when CLK falls and take
* WE low, and they close at the read's edge at 15 ns
meas tran clk_fall_w when v(clk)=$&half fall=1 from=11n to=14n
meas tran clkb_open when v(clkb)=$&half rise=1 from=12n to=15n
meas tran we_latched_fall when v(xcontrol.we_latched)=$&half fall=1 from=12n to=15n
meas tran clk_rise_r when v(clk)=$&half rise=1 from=14n to=16n
meas tran clkb_close when v(clkb)=$&half fall=1 from=14n to=16n

* read at 20 ns, Q falls
meas tran clk_rise0 when v(clk)=$&half rise=1 from=19n to=22n
meas tran rd_rise0 when v(rd_ph)=$&half rise=1 from=19n to=22.5n
meas tran sa_rise0 when v(sa_en)=$&half rise=1 from=19n to=22.5n
meas tran q_en_rise0 when v(q_en)=$&half rise=1 from=19n to=23n
meas tran q_en_fall0 when v(q_en)=$&half fall=1 from=19n to=24n
meas tran pre_rise0 when v(pre_n)=$&half rise=1 from=19n to=22.5n
meas tran rwl_rise0 when v(rwl15)=$&half rise=1 from=19n to=22.5n
meas tran q_fall0 when v(q15)=$&low fall=1 from=19n to=24n
meas tran clk_fall0 when v(clk)=$&half fall=1 from=21n to=24n
* the output latch has taken the read once its node has crossed half supply
meas tran latch_rise0 when v(xdout15.latch_n)=$&half rise=1 from=19n to=24n
meas tran pre_fall0 when v(pre_n)=$&half fall=1 from=22n to=25n
meas tran pulse_end0 when v(xcontrol.pulse_end_n)=$&half fall=1 from=19n to=24n

* read at 25 ns, Q rises
meas tran clk_rise1 when v(clk)=$&half rise=1 from=24n to=27n
meas tran rd_rise1 when v(rd_ph)=$&half rise=1 from=24n to=27.5n
meas tran sa_rise1 when v(sa_en)=$&half rise=1 from=24n to=27.5n
meas tran q_en_rise1 when v(q_en)=$&half rise=1 from=24n to=28n
meas tran q_en_fall1 when v(q_en)=$&half fall=1 from=24n to=29n
meas tran pre_rise1 when v(pre_n)=$&half rise=1 from=24n to=27.5n
meas tran rwl_rise1 when v(rwl15)=$&half rise=1 from=24n to=27.5n
meas tran q_rise1 when v(q15)=$&high rise=1 from=24n to=29n
meas tran clk_fall1 when v(clk)=$&half fall=1 from=26n to=29n
meas tran latch_fall1 when v(xdout15.latch_n)=$&half fall=1 from=24n to=29n

* SA_EN edge, 10% to 90%, in the read at 20 ns
meas tran sa_slew_10 when v(sa_en)=$&low rise=1 from=19n to=22.5n
meas tran sa_slew_90 when v(sa_en)=$&high rise=1 from=19n to=22.5n

* standby with the clock stopped low
meas tran standby_control avg i(vcontrol) from=33n to=35n
meas tran standby_decoder avg i(vdecoder) from=33n to=35n
meas tran standby_periphery avg i(vperiphery) from=33n to=35n

* check every edge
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

* figures of the two reads, the read of 0 first
let clk_to_wwl_ns = (wwl_rise_w - clk_rise_w) * 1e9
let clk_to_rd_ph_ns = ( rd_rise0 - clk_rise0 ) * 1e9
let clk_to_rd_ph_ns_1 = ( rd_rise1 - clk_rise1 ) * 1e9
let rd_ph_to_sa_en_ns = ( sa_rise0 - rd_rise0 ) * 1e9
let rd_ph_to_sa_en_ns_1 = ( sa_rise1 - rd_rise1 ) * 1e9
let sa_en_to_q_en_ns = ( q_en_rise0 - sa_rise0 ) * 1e9
let sa_en_to_q_en_ns_1 = ( q_en_rise1 - sa_rise1 ) * 1e9
let q_en_width_ns = ( q_en_fall0 - q_en_rise0 ) * 1e9
let q_en_width_ns_1 = ( q_en_fall1 - q_en_rise1 ) * 1e9
let q_en_end_before_clk_fall_ns = ( clk_fall0 - q_en_fall0 ) * 1e9
let q_en_end_before_clk_fall_ns_1 = ( clk_fall1 - q_en_fall1 ) * 1e9
let clk_to_pre_n_ns = ( pre_rise0 - clk_rise0 ) * 1e9
let clk_to_pre_n_ns_1 = ( pre_rise1 - clk_rise1 ) * 1e9
let clk_to_rwl_ns = ( rwl_rise0 - clk_rise0 ) * 1e9
let clk_to_rwl_ns_1 = ( rwl_rise1 - clk_rise1 ) * 1e9
let q_en_to_q_ns = ( q_fall0 - q_en_rise0 ) * 1e9
let q_en_to_q_ns_1 = ( q_rise1 - q_en_rise1 ) * 1e9
let sa_en_edge_ns = ( sa_slew_90 - sa_slew_10 ) * 1e9
let q_en_to_latch_ns = ( latch_rise0 - q_en_rise0 ) * 1e9
let q_en_to_latch_ns_1 = ( latch_fall1 - q_en_rise1 ) * 1e9
let clk_fall_to_pre_n_ns = ( pre_fall0 - clk_fall0 ) * 1e9
let q_en_close_ns = ( q_en_fall0 - pulse_end0 ) * 1e9
let clk_fall_to_clkb_ns = ( clkb_open - clk_fall_w ) * 1e9
let clkb_to_latched_ns = ( we_latched_fall - clkb_open ) * 1e9
let clk_rise_to_clkb_ns = ( clkb_close - clk_rise_r ) * 1e9
let control_standby_na = -standby_control * 1e9
let decoder_standby_na = -standby_decoder * 1e9
let periphery_standby_na = -standby_periphery * 1e9
echo "clk_to_wwl_ns = $&clk_to_wwl_ns"
echo "clk_to_rd_ph_ns = $&clk_to_rd_ph_ns $&clk_to_rd_ph_ns_1"
echo "rd_ph_to_sa_en_ns = $&rd_ph_to_sa_en_ns $&rd_ph_to_sa_en_ns_1"
echo "sa_en_to_q_en_ns = $&sa_en_to_q_en_ns $&sa_en_to_q_en_ns_1"
echo "q_en_width_ns = $&q_en_width_ns $&q_en_width_ns_1"
echo "q_en_end_before_clk_fall_ns = $&q_en_end_before_clk_fall_ns $&q_en_end_before_clk_fall_ns_1"
echo "clk_to_pre_n_ns = $&clk_to_pre_n_ns $&clk_to_pre_n_ns_1"
echo "clk_to_rwl_ns = $&clk_to_rwl_ns $&clk_to_rwl_ns_1"
echo "q_en_to_q_ns = $&q_en_to_q_ns $&q_en_to_q_ns_1"
echo "sa_en_edge_ns = $&sa_en_edge_ns"
echo "q_en_to_latch_ns = $&q_en_to_latch_ns $&q_en_to_latch_ns_1"
echo "clk_fall_to_pre_n_ns = $&clk_fall_to_pre_n_ns"
echo "q_en_close_ns = $&q_en_close_ns"
echo "clk_fall_to_clkb_ns = $&clk_fall_to_clkb_ns"
echo "clkb_to_latched_ns = $&clkb_to_latched_ns"
echo "clk_rise_to_clkb_ns = $&clk_rise_to_clkb_ns"
echo "control_standby_na = $&control_standby_na"
echo "decoder_standby_na = $&decoder_standby_na"
echo "periphery_standby_na = $&periphery_standby_na"
quit 0
.endc
.end
