* nenbias supply: full scale of the I output over 1.08 to 1.32 V

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies
* The load diode sits on the swept vdd, as the VGA shares the rail. Its copy keeps its own supplies.
vdd vdd 0 {vdd}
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

* current at the nominal supply
* It is taken from the op, because fast_hot's nominal is the end of the sweep, where a find
* fails. A shell variable carries it, as vectors stay behind in the op plot.
op
let i_op = i(vmeas_i)
set i_nominal = $&i_op

dc vdd 1.08 1.32 0.005

* supply_shift_pct is (max - min) of the delivered I current over the sweep, divided by its
* value at the corner's nominal supply, in percent.
meas dc i_max max i(vmeas_i)
meas dc i_min min i(vmeas_i)
let supply_shift = (i_max - i_min) / $i_nominal * 100
let fullscale_ua = $i_nominal * 1e6
echo "fullscale_ua = $&fullscale_ua"
echo "supply_shift_pct = $&supply_shift"
.endc
.end
