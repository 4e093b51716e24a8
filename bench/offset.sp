pfos_sense_amp offset, trip point of a read from the reset state

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through 1 kOhm with MIM decoupling
vref_source vref_drive vss {vdd-0.2}
xref_res vref_drive vref vss rppd w=0.5u l=1.7u
xref_cap vref vss cap_cmim w=20u l=20u

* bitline level, set above the reference source by vstep
vstep level vref_drive 0
xcell_res level rbl vss rhigh w=0.5u l=5u
xrbl_cap rbl vss cparasitic c=25f

* sense enable through a kit buffer
ven en_drive vss pwl(0 0 0.3n 0 0.4n {vdd})
xen_buf sa_en en_drive vdd vss sg13g2_buf_2

* amplifier, loaded by a latch input and wire
xdut rbl vref sa_en sa_out vdd vss pfos_sense_amp
xlatch q sa_out vss vdd vss sg13g2_dlhq_1
xout_wire sa_out vss cparasitic c=2f

.save v(sa_out) v(vdd)

.control
set num_threads=1
echo "# level_v sa_out_v vdd_v" > trip.txt

* Each read starts from the operating point with SA_EN low, so every
* decision begins in the reset state. SA_OUT is taken at the end, 1.6 ns
* after SA_EN, about where the output latch closes in a read.

* sweep a coarse staircase over -100 to +100 mV
let found_zero = 0
let found_one = 0
let below = 0
let above = 0
let count = 0
let last = 0
let level = -0.1
while level < 0.1001
  alter vstep dc = $&level
  tran 5p 2n
  let last = length(v(sa_out)) - 1
  let sa_late = v(sa_out)[last]
  let vdd_now = v(vdd)[last]
  echo "$&level $&sa_late $&vdd_now" >> trip.txt
  if sa_late < vdd_now / 2
    let found_zero = 1
    let below = level
  else
    if found_one = 0
      let found_one = 1
      let above = level
    end
  end
  let level = level + 0.02
end

* bisect between the last 0 and the first 1 down to 0.6 mV
if found_zero = 1
  if found_one = 1
    if below < above
      while count < 5
        let level = (below + above) / 2
        alter vstep dc = $&level
        tran 5p 2n
        let last = length(v(sa_out)) - 1
        let sa_late = v(sa_out)[last]
        let vdd_now = v(vdd)[last]
        echo "$&level $&sa_late $&vdd_now" >> trip.txt
        if sa_late < vdd_now / 2
          let below = level
        else
          let above = level
        end
        let count = count + 1
      end
    end
  end
end
.endc
.end
