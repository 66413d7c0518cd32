* ptat_core alone: the branch current against T/300 from -40 to 85 C, forced by an ideal amplifier

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 2

xdut vdd 0 vbp va vb ptat_core

* ideal amplifier in place of the OTA
* vbp rises when vb rises above va, which is the loop's negative sign. The gain near the middle
* is 5e4, which leaves an input error of a few uV against a delta-VBE of 55 mV. The output is
* held within the supply. With an unbounded source the extracted core, whose npn self-heat,
* settled at 85 C with vbp near 8 kV and 9 mA through it.
bamp vbp 0 v = {vdd} * (0.5 + 0.5 * tanh(1e5 * (v(vb) - v(va)) / {vdd}))

* A high-gain source gives Newton no way out of a bad first guess, so we start it near the
* running point.
.nodeset v(vbp)=0.6 v(va)=0.65 v(vb)=0.65

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

.option reltol=1e-6

.control
save i(vsupply) v(tkelvin) v(va) v(vb) v(vbp)

* The sweep runs down from 85 C, as in the generator's tempco bench.
dc temp 85 -40 -1

* The branch current is half the core's supply current, because the two branches carry the same
* current once va equals vb.
let branch = -i(vsupply) / 2
meas dc branch_27 find branch when v(tkelvin) = 300.15
meas dc branch_cold find branch at=-40
meas dc branch_hot find branch at=85

* worst deviation from the 27 C value scaled by absolute temperature
* A dead core prints 100 %, which fails the row.
let tracking_pct = 100
if branch_27 > 1e-9
  let error = abs(branch / (branch_27 * v(tkelvin) / 300.15) - 1) * 100
  meas dc worst max error
  let tracking_pct = worst
end

let branch_ua = branch_27 * 1e6
let branch_cold_ua = branch_cold * 1e6
let branch_hot_ua = branch_hot * 1e6
echo "branch_ua = $&branch_ua"
echo "branch_cold_ua = $&branch_cold_ua"
echo "branch_hot_ua = $&branch_hot_ua"
echo "tracking_pct = $&tracking_pct"
.endc
.end
