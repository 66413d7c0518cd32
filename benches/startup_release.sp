* startup: the reference loop released from its zero-current state at full supply

.include cells/ptat_core.spice
.include cells/ota.spice

* supply, at its DC value from t = 0
vsupply supply 0 {vdd}
rsupply supply vdd 2

* power-down control as array_bias drives it when running: pdb high, pdh low
rpdb vdd pdb 1k
rpdh 0 pdh 1k

* reference loop, wired as in nenbias
* The core's supply runs through its own meter, so the figure is the core current alone.
vmeas_core vdd core_vdd 0
xcore core_vdd 0 vbp va vb ptat_core
xota vdd 0 vb va vbp pdh pdb ota
xstart vdd 0 vbp va pdb startup

* the other loads on vbp, array_bias's five copies of the core PMOS, with their drains on fixed levels
xp_ref1 iref vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_ref2 iref vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_cas vcas vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_vbe1 vq vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_vbe2 vq vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
viref iref 0 0.3
vvcas vcas 0 0.6
vvq vq 0 0.7

* wire loads of the top
cw_vbp vbp 0 40f
cw_va va 0 10f
cw_vb vb 0 10f
cw_pdh pdh 0 20f
cw_pdb pdb 0 20f

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

* zero-current state, held by uic until t = 0
* vbp at vdd, with va, vb and the gate of the OTA's output PMOS at 0 V, and pdb already high so
* that the run is the release and not a wake.
.ic v(vbp)={vdd} v(va)=0 v(vb)=0 v(xota.x)=0 v(pdb)={vdd} v(pdh)=0

.control
save i(vmeas_core) v(tkelvin)

* release
tran 10n 100u 0 20n uic
let branch = i(vmeas_core) / 2
meas tran final_i avg branch from=95u to=100u
meas tran final_dev pp branch from=95u to=100u
meas tran tk find v(tkelvin) at=100u

* started: a core branch within 0.8 to 1.2 of 0.8 uA x T/300 at the end, flat within 1% over the
* last 5 us
let ratio = final_i / (0.8u * tk / 300)
let started = 0
if (ratio >= 0.8) & (ratio <= 1.2) & (final_dev <= 0.01 * final_i)
  let started = 1
end

* last entry into the 1% band, or the run length for a loop that never started
let start_us = 100
if started
  let deviation = abs(branch / final_i - 1)
  meas tran entered when deviation = 0.01 fall=last
  let start_us = entered * 1e6
end

echo "final_ratio = $&ratio"
echo "started = $&started"
echo "start_us = $&start_us"
.endc
.end
