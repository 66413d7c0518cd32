* seg_drivers alone: the register's drive in, the steering switches and their tails out

.include benches/vga_load.spice

* supplies, the drivers on their own meter
vdd vdd 0 {vdd}
vdump dump 0 {vdd}
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* One steering pair as the array has it, its gates on a short line from the array's edge. The
* tail sinks the segment's units (0.4 uA x T/300 each) and lets go below about 50 mV as a
* cascode would. thr is a diode-connected copy of the switch that carries the
* segment's current with its source at the output, so a gate above thr passes the whole segment
* without pulling the tail below the output.
.subckt steering_pair out dump gate_on gate_off level thr units=1
cw_on gate_on 0 2f
cw_off gate_off 0 2f
xsw_on out gate_on tail 0 sg13_lv_nmos w=3u l=0.13u ng=1
xsw_off dump gate_off tail 0 sg13_lv_nmos w=3u l=0.13u ng=1
ctail tail 0 50f
btail tail 0 i = {units * 0.4u} * (temper + 273.15) / 300 * tanh(v(tail) / 0.05)
xthr thr thr level 0 sg13_lv_nmos w=3u l=0.13u ng=1
bthr 0 thr i = {units * 0.4u} * (temper + 273.15) / 300
.ends steering_pair

* Register drive, 0.2 ns edges behind 200 Ohm. Every driver switches both ways with neither
* channel empty: at 20 ns I goes from 25 units to 5 and Q from 5 to 25, at 120 ns I returns
* to 25, at 220 ns both segments 0 turn off and at 320 ns they return with Q back at 5. The
* next two steps hold every segment high (from 420 ns), then every segment low (from 520 ns),
* for the static current of each driver state. Power-down follows at 620 ns with every segment
* low, every segment rises inside it at 720 ns, the wake at 820 ns turns every segment on, and
* power-down comes back at 870 ns with every segment on.
.param edge = 0.2n
vseg_i0 seg_src_i0 0 pwl 0 {vdd} 220n {vdd} {220n + edge} 0 320n 0 {320n + edge} {vdd}
+ 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_i1 seg_src_i1 0 pwl 0 {vdd} 20n {vdd} {20n + edge} 0 120n 0 {120n + edge} {vdd}
+ 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_i2 seg_src_i2 0 pwl 0 {vdd} 20n {vdd} {20n + edge} 0 120n 0 {120n + edge} {vdd}
+ 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_i3 seg_src_i3 0 pwl 0 {vdd} 20n {vdd} {20n + edge} 0 120n 0 {120n + edge} {vdd}
+ 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_q0 seg_src_q0 0 pwl 0 {vdd} 220n {vdd} {220n + edge} 0 320n 0 {320n + edge} {vdd}
+ 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_q1 seg_src_q1 0 pwl 0 0 20n 0 {20n + edge} {vdd} 320n {vdd} {320n + edge} 0
+ 420n 0 {420n + edge} {vdd} 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_q2 seg_src_q2 0 pwl 0 0 20n 0 {20n + edge} {vdd} 320n {vdd} {320n + edge} 0
+ 420n 0 {420n + edge} {vdd} 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
vseg_q3 seg_src_q3 0 pwl 0 0 20n 0 {20n + edge} {vdd} 320n {vdd} {320n + edge} 0
+ 420n 0 {420n + edge} {vdd} 520n {vdd} {520n + edge} 0 720n 0 {720n + edge} {vdd}
rseg_i0 seg_src_i0 seg_i0 200
rseg_i1 seg_src_i1 seg_i1 200
rseg_i2 seg_src_i2 seg_i2 200
rseg_i3 seg_src_i3 seg_i3 200
rseg_q0 seg_src_q0 seg_q0 200
rseg_q1 seg_src_q1 seg_q1 200
rseg_q2 seg_src_q2 seg_q2 200
rseg_q3 seg_src_q3 seg_q3 200

* pd from the chip's control behind 1 kOhm, inverted as array_bias does it on its own supply so
* that its current stays out of the figure, with the rest of pdb's run as wire
vpd_supply pd_supply 0 {vdd}
vpd pd_src 0 pwl 0 0 620n 0 {620n + edge} {vdd} 820n {vdd} {820n + edge} 0 870n 0 {870n + edge} {vdd}
rpd pd_src pd 1k
xn_pdb pdb_drive pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_pdb pdb_drive pd pd_supply pd_supply sg13_lv_pmos w=0.6u l=0.13u ng=1
cw_pdb pdb_drive 0 40f
vm_pdb pdb_drive pdb 0

xdut vdd 0 pdb seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 seg_drivers

* VGA loads on both outputs
xload_i out_i vload vcopy vcopy_drain vga_load
xload_q out_q vload vcopy vcopy_drain vga_load
eout_i level_i 0 out_i 0 1
eout_q level_q 0 out_q 0 1

* steering pairs behind the gate meters, segments of 5, 9, 7 and 4 units
vm_on_i0 on_i0 gate_on_i0 0
vm_off_i0 off_i0 gate_off_i0 0
xpair_i0 out_i dump gate_on_i0 gate_off_i0 level_i thr_i0 steering_pair units=5

vm_on_i1 on_i1 gate_on_i1 0
vm_off_i1 off_i1 gate_off_i1 0
xpair_i1 out_i dump gate_on_i1 gate_off_i1 level_i thr_i1 steering_pair units=9

vm_on_i2 on_i2 gate_on_i2 0
vm_off_i2 off_i2 gate_off_i2 0
xpair_i2 out_i dump gate_on_i2 gate_off_i2 level_i thr_i2 steering_pair units=7

vm_on_i3 on_i3 gate_on_i3 0
vm_off_i3 off_i3 gate_off_i3 0
xpair_i3 out_i dump gate_on_i3 gate_off_i3 level_i thr_i3 steering_pair units=4

vm_on_q0 on_q0 gate_on_q0 0
vm_off_q0 off_q0 gate_off_q0 0
xpair_q0 out_q dump gate_on_q0 gate_off_q0 level_q thr_q0 steering_pair units=5

vm_on_q1 on_q1 gate_on_q1 0
vm_off_q1 off_q1 gate_off_q1 0
xpair_q1 out_q dump gate_on_q1 gate_off_q1 level_q thr_q1 steering_pair units=9

vm_on_q2 on_q2 gate_on_q2 0
vm_off_q2 off_q2 gate_off_q2 0
xpair_q2 out_q dump gate_on_q2 gate_off_q2 level_q thr_q2 steering_pair units=7

vm_on_q3 on_q3 gate_on_q3 0
vm_off_q3 off_q3 gate_off_q3 0
xpair_q3 out_q dump gate_on_q3 gate_off_q3 level_q thr_q3 steering_pair units=4

.control
save vdd pdb i(vdd) i(vm_pdb)
+ i(vseg_i0) i(vseg_i1) i(vseg_i2) i(vseg_i3) i(vseg_q0) i(vseg_q1) i(vseg_q2) i(vseg_q3)
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
+ thr_i0 thr_i1 thr_i2 thr_i3 thr_q0 thr_q1 thr_q2 thr_q3
+ i(vm_on_i0) i(vm_on_i1) i(vm_on_i2) i(vm_on_i3) i(vm_on_q0) i(vm_on_q1) i(vm_on_q2) i(vm_on_q3)
+ i(vm_off_i0) i(vm_off_i1) i(vm_off_i2) i(vm_off_i3)
+ i(vm_off_q0) i(vm_off_q1) i(vm_off_q2) i(vm_off_q3)
tran 10p 920n 0 20p

* A gate counts as conducting above thr. Where the output sits so high that thr is out of
* reach, the tail rests at vdd less the switch's VGS whichever switch is on, and a gate then
* counts within 50 mV of vdd.
let half = v(vdd)[0] / 2
let ceiling = v(vdd)[0] - 0.05
let overlap_worst = 50
let delay_worst = 0

* the wake turns every segment on, and the entry into power-down turns it off again
let pd_side = v(pdb) - half
let wake = 1
let sleep = 1
meas tran wake when pd_side=0 rise=1
meas tran sleep when pd_side=0 fall=2

foreach segment i0 i1 i2 i3 q0 q1 q2 q3
  let level = v(thr_$segment)
  let reach = level - (level - ceiling) * (level gt ceiling)
  let on_side = v(on_$segment) - reach
  let off_side = v(off_$segment) - reach
  let in_side = v(seg_$segment) - half
  let up = 1
  let down = 1
  meas tran up when in_side=0 rise=1
  meas tran down when in_side=0 fall=1

  * Times are integrals over 50 ns from the input's edge, so that no measure can fail. Both
  * gates above the threshold count as overlap, both below as a gap against it, and the delay
  * is the time the rising gate stays below it.
  let both_on = (on_side gt 0) * (off_side gt 0)
  let both_off = (on_side lt 0) * (off_side lt 0)
  let on_low = on_side lt 0
  let off_low = off_side lt 0
  foreach edge up down wake sleep
    let start = $edge
    let stop = start + 50n
    let overlap = 0
    let gap = 1
    let delay = 1
    meas tran overlap integ both_on from=$&start to=$&stop
    meas tran gap integ both_off from=$&start to=$&stop
    let rising = on_low
    if $edge eq down
      let rising = off_low
    end
    if $edge eq sleep
      let rising = off_low
    end
    meas tran delay integ rising from=$&start to=$&stop
    let overlap_ns = (overlap - gap) * 1e9
    let delay_ns = delay * 1e9
    echo "$segment $edge: overlap $&overlap_ns ns, delay $&delay_ns ns"
    let overlap_worst = min(overlap_worst, overlap_ns)
    let delay_worst = max(delay_worst, delay_ns)
  end
end
echo "overlap_min_ns = $&overlap_worst"
echo "delay_max_ns = $&delay_worst"

* In power-down every segment must sit on the dump, with every segment low (from 680 ns) and
* every segment high (from 780 ns): on below a tenth of vdd and off above nine tenths. A level
* that cannot be measured counts as a miss.
let on_worst = 0
let off_worst = v(vdd)[0]
foreach window 680n 780n
  let start = $window
  let stop = start + 40n
  foreach segment i0 i1 i2 i3 q0 q1 q2 q3
    let on_top = v(vdd)[0]
    let off_bottom = 0
    meas tran on_top max v(on_$segment) from=$&start to=$&stop
    meas tran off_bottom min v(off_$segment) from=$&start to=$&stop
    let on_worst = max(on_worst, on_top)
    let off_worst = min(off_worst, off_bottom)
  end
end
let powerdown_dump = (on_worst lt 0.1 * v(vdd)[0]) * (off_worst gt 0.9 * v(vdd)[0])
let powerdown_on_max_mv = on_worst * 1e3
let powerdown_off_min_mv = off_worst * 1e3
echo "powerdown_on_max_mv = $&powerdown_on_max_mv"
echo "powerdown_off_min_mv = $&powerdown_off_min_mv"
echo "powerdown_dump = $&powerdown_dump"

* Static current from vdd and from the segment lines and pdb that feed the block, less what
* the switch gates that are high take through their own oxide. Every driver is high in the
* first window, low in the second, and in power-down with every segment low, then high, so the
* largest is the worst word's. At slow_cold the nodes between series NMOS, kicked by their
* gates' edges, are still recovering 60 ns after every segment has moved, so those windows read
* more than the leakage (1.9 nA in power-down with every segment high, 0.2 nA in the others).
let block = -i(vdd) + i(vm_pdb) * (i(vm_pdb) gt 0)
foreach segment i0 i1 i2 i3 q0 q1 q2 q3
  let from_line = -i(vseg_$segment)
  let block = block + from_line * (from_line gt 0)
  let block = block - i(vm_on_$segment) * (i(vm_on_$segment) gt 0)
  let block = block - i(vm_off_$segment) * (i(vm_off_$segment) gt 0)
end
let high = 1
let low = 1
let pd_low = 1
let pd_high = 1
meas tran high avg block from=480n to=520n
meas tran low avg block from=580n to=620n
meas tran pd_low avg block from=680n to=720n
meas tran pd_high avg block from=780n to=820n
let high_na = high * 1e9
let low_na = low * 1e9
let pd_low_na = pd_low * 1e9
let pd_high_na = pd_high * 1e9
echo "leakage_high_na = $&high_na"
echo "leakage_low_na = $&low_na"
echo "leakage_pd_low_na = $&pd_low_na"
echo "leakage_pd_high_na = $&pd_high_na"
let leakage_na = max(max(high_na, low_na), max(pd_low_na, pd_high_na))
echo "leakage_na = $&leakage_na"
.endc
.end
