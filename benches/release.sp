* nenbias start-up: release from the zero-current state at full supply, code I=1111 Q=0001

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies at their DC value from t = 0
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload load_src 0 {vdd}
rload load_src vload 2
vcopy copy_src 0 {vdd}
rcopy copy_src vcopy 2
vcopy_drain copy_drain_src 0 {vdd/2}
rcopy_drain copy_drain_src vcopy_drain 2

* static code, held through 1k to the supply or to ground
rsi0 supply seg_i0 1k
rsi1 supply seg_i1 1k
rsi2 supply seg_i2 1k
rsi3 supply seg_i3 1k
rsq0 supply seg_q0 1k
rsq1 0 seg_q1 1k
rsq2 0 seg_q2 1k
rsq3 0 seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

* zero-current state, held by uic until t = 0
* vbp at vdd, with va, vb and the gate of the OTA's output PMOS at 0 V. pd is low, so pdb starts
* at vdd and pdh at 0 V: left at 0 V by uic, pdb would put the generator through a power-down
* edge in the first nanosecond, which is the wake and not the release.
* vbp is a net of nenbias itself and the others lie inside nenbias_open. ngspice drops an .ic
* on a node it does not know without a warning, so check the figures after a path changes.
.ic v(xdut.vbp)={vdd} v(xdut.xopen.va)=0 v(xdut.xopen.vb)=0 v(xdut.xopen.xota.x)=0
+ v(xdut.xopen.pdb)={vdd} v(xdut.xopen.pdh)=0

.control
save i(vmeas_i) v(tkelvin)

* release
tran 10n 100u 0 20n uic
meas tran final_i avg i(vmeas_i) from=95u to=100u
meas tran final_dev pp i(vmeas_i) from=95u to=100u
meas tran tk find v(tkelvin) at=100u

* started: the end value within 0.8 to 1.2 of 10 uA x T/300 and flat within 1% over the last 5 us,
* the window of the ramped start-up bench
let ratio = final_i / (10u * tk / 300)
let started = 0
if (ratio >= 0.8) & (ratio <= 1.2) & (final_dev <= 0.01 * final_i)
  let started = 1
end

* last entry into the 1% band, or the run length for a generator that never started
* A started output begins at zero and ends inside the band, so the crossing exists.
let start_us = 100
if started
  let deviation = abs(i(vmeas_i) / final_i - 1)
  meas tran entered when deviation = 0.01 fall=last
  let start_us = entered * 1e6
end

echo "final_ratio = $&ratio"
echo "started = $&started"
echo "start_us = $&start_us"
.endc
.end
