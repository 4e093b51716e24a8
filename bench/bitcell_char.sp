nerve-store bitcell characterisation
.csparam supply = {vdd}

* supply and stimulus
vsupply vdd 0 {vdd}
vlow low 0 0
vwrite_enable write_enable_in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0
+ 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
vdata data_in 0 pwl(0 0 4n 0 4.1n {vdd})
vdata_n data_n_in 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vread_enable read_enable_in 0 pwl(0 0 1n 0 1.1n {vdd})

* input buffers
xbuf_wr write_enable write_enable_in vdd 0 sg13g2_buf_2
xbuf_wwl wwl write_enable_in vdd 0 sg13g2_buf_2
xbuf_data data data_in vdd 0 sg13g2_buf_2
xbuf_data_n data_n data_n_in vdd 0 sg13g2_buf_2
xbuf_rwl rwl read_enable_in vdd 0 sg13g2_buf_2
xbuf_idle idle low vdd 0 sg13g2_buf_2

* write cell with NAND2 bitline drivers
* The NAND2 pull-down stack (0.74 um a device) and the wordline switch on
* the same edge, so the write time includes the bitline discharge.
xdrive_wbl wbl data_n write_enable vdd 0 sg13g2_nand2_1
xdrive_wblb wblb data write_enable vdd 0 sg13g2_nand2_1
xcap_wbl wbl 0 cparasitic c=20f
xcap_wblb wblb 0 cparasitic c=20f
xcap_wwl wwl 0 cparasitic c=20f
xwrite wwl idle wbl wblb rbl_write vdd 0 vdd 0 bitcell
vrbl_write rbl_write 0 {vdd}

* read cell storing 0, RBL held at VREF
xread idle rwl vdd vdd rbl_read vdd 0 vdd 0 bitcell
vrbl_read rbl_read 0 {vdd-0.2}

* standby cells storing 0 and 1, every line from its own source
xleak0 idle idle wbl_leak0 wblb_leak0 rbl_leak0 vdd_leak0 0 vdd_leak0 0 bitcell
vdd_leak0 vdd_leak0 0 {vdd}
vwbl_leak0 wbl_leak0 0 {vdd}
vwblb_leak0 wblb_leak0 0 {vdd}
vrbl_leak0 rbl_leak0 0 {vdd}
xleak1 idle idle wbl_leak1 wblb_leak1 rbl_leak1 vdd_leak1 0 vdd_leak1 0 bitcell
vdd_leak1 vdd_leak1 0 {vdd}
vwbl_leak1 wbl_leak1 0 {vdd}
vwblb_leak1 wblb_leak1 0 {vdd}
vrbl_leak1 rbl_leak1 0 {vdd}

* RBL port capacitance, ramp of 0.3 V/ns on a cell storing 0
xport idle idle vdd vdd rbl_port vdd 0 vdd 0 bitcell
vrbl_port rbl_port 0 pwl(0 {vdd} 5n {vdd} 6n {vdd-0.3})

* initial states
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0
.ic v(xread.q)=0 v(xread.qb)={vdd}
.ic v(xleak0.q)=0 v(xleak0.qb)={vdd}
.ic v(xleak1.q)={vdd} v(xleak1.qb)=0
.ic v(xport.q)=0 v(xport.qb)={vdd}

.save v(wwl) v(xwrite.q) v(xwrite.qb) v(xread.q) v(xleak0.q) v(xleak1.q) v(xport.q)
.save i(vrbl_read) i(vrbl_port)
.save i(vdd_leak0) i(vwbl_leak0) i(vwblb_leak0) i(vrbl_leak0)
.save i(vdd_leak1) i(vwbl_leak1) i(vwblb_leak1) i(vrbl_leak1)

.control
set num_threads=1
tran 5p 8n

* preset every measure
* A failed meas keeps its old value, so each one starts from 1e3, which
* no voltage, current or time here can reach, and is checked after.
set measures = ( q_write0 q_write1 q_read q_leak0 q_leak1 q_port
+ wwl_rise0 flip0 wwl_rise1 flip1 read_current port_current
+ port_leak0 port_leak1 supply_leak0 supply_leak1
+ wbl_leak0 wbl_leak1 wblb_leak0 wblb_leak1 )
foreach name $measures
  let $name = 1e3
end

* measure stored states
meas tran q_write0 find v(xwrite.q) at=2.9n
meas tran q_write1 find v(xwrite.q) at=6.9n
meas tran q_read find v(xread.q) at=7.9n
meas tran q_leak0 find v(xleak0.q) at=7.9n
meas tran q_leak1 find v(xleak1.q) at=7.9n
meas tran q_port find v(xport.q) at=7.9n

* measure both writes
let half = 0.5 * supply
let flip = v(xwrite.q) - v(xwrite.qb)
meas tran wwl_rise0 when v(wwl)=$&half rise=1
meas tran flip0 when flip=0 fall=1
meas tran wwl_rise1 when v(wwl)=$&half rise=2
meas tran flip1 when flip=0 rise=1

* measure read and port currents
meas tran read_current find i(vrbl_read) at=2.9n
meas tran port_current avg i(vrbl_port) from=5.2n to=5.8n

* measure standby currents
meas tran port_leak0 find i(vrbl_leak0) at=7.9n
meas tran port_leak1 find i(vrbl_leak1) at=7.9n
meas tran supply_leak0 find i(vdd_leak0) at=7.9n
meas tran supply_leak1 find i(vdd_leak1) at=7.9n
meas tran wbl_leak0 find i(vwbl_leak0) at=7.9n
meas tran wbl_leak1 find i(vwbl_leak1) at=7.9n
meas tran wblb_leak0 find i(vwblb_leak0) at=7.9n
meas tran wblb_leak1 find i(vwblb_leak1) at=7.9n

* check every measure and every stored state
foreach name $measures
  if $name > 100
    echo "error: measure $name failed"
    quit 1
  end
end
let high = 0.9 * supply
let low = 0.1 * supply
if q_write0 > low or q_write1 < high or q_read > low
  echo "error: write or read cell lost its state"
  quit 1
end
if q_leak0 > low or q_leak1 < high or q_port > low
  echo "error: standby cell lost its state"
  quit 1
end

* derive the figures
let write_ns = 1e9 * max(flip0 - wwl_rise0, flip1 - wwl_rise1)
let read_current_ua = -1e6 * read_current
let read_port_leak_na = -1e9 * min(port_leak0, port_leak1)
let cell_leak0 = port_leak0 + supply_leak0 + wbl_leak0 + wblb_leak0
let cell_leak1 = port_leak1 + supply_leak1 + wbl_leak1 + wblb_leak1
let cell_leak_na = -1e9 * min(cell_leak0, cell_leak1)
let rbl_port_ff = 1e15 * port_current / 0.3e9

echo "read_current_ua = $&read_current_ua"
echo "read_port_leak_na = $&read_port_leak_na"
echo "cell_leak_na = $&cell_leak_na"
echo "write_ns = $&write_ns"
echo "rbl_port_ff = $&rbl_port_ff"
quit 0
.endc
.end
