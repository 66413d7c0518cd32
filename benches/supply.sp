* nenbias supply: full scale of the I output over 1.08 to 1.32 V

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies
* The load diode sits on the swept vdd, as the VGA shares the rail. Its copy keeps its own supplies.
* vdd steps from its nominal to 1.08 V and then ramps to 1.32 V at 1 mV/us, slow against the loops.
* A DC sweep of vdd landed its first point at slow_cold on a false solution at 62% above full scale,
* with va and vb equal, while the transient follows the circuit's own state.
vdd vdd 0 dc {vdd} pwl 0 {vdd} 20u {vdd} 25u 1.08 45u 1.08 285u 1.32 300u 1.32
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* I at full scale (1111), Q at 5 units (0001)
rsi0 vdd seg_i0 1k
rsi1 vdd seg_i1 1k
rsi2 vdd seg_i2 1k
rsi3 vdd seg_i3 1k
rsq0 vdd seg_q0 1k
rsq1 0 seg_q1 1k
rsq2 0 seg_q2 1k
rsq3 0 seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vdd vcopy vcopy_drain vga_load
xload_q load_q vdd vcopy vcopy_drain vga_load

.control
save vmeas_i#branch

* At slow_cold the operating point is the ramped start-up of the configuration's optran.
* current at the nominal supply, from the op
* A shell variable carries it, as vectors stay behind in the op plot.
op
let i_op = i(vmeas_i)
set i_nominal = $&i_op

tran 50n 300u

* supply_shift_pct is (max - min) of the delivered I current over the ramp, divided by its
* value at the corner's nominal supply, in percent.
meas tran i_max max i(vmeas_i) from=45u to=285u
meas tran i_min min i(vmeas_i) from=45u to=285u
let supply_shift = (i_max - i_min) / $i_nominal * 100
let fullscale_ua = $i_nominal * 1e6
echo "fullscale_ua = $&fullscale_ua"
echo "supply_shift_pct = $&supply_shift"
.endc
.end
