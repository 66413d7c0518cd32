* delta-VBE PTAT core, 0.8 uA a branch at 27 C
.subckt ptat_core vdd vss vbp va vb

* branch sources
* W 4 um L 8 um runs near gm/ID 9.5 at 0.8 uA. At slow_cold it keeps 0.33 V against a VDSAT
* of 0.15 V. The long L is for matching and output resistance. Every PMOS on vbp copies this W and L.
* Each stays one finger of W 4 um, because two fingers of W 2 um carry 5% more than the copies
* at the same gate voltage, which took full scale to 9.38 uA.
xm1 va vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xm8 vb vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* end dummies
* They share a drain with the finger beside them, so their gates are on vdd to keep them off.
xmdum1 va vdd vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xmdum2 vb vdd vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* PTAT resistor, eight equal legs of 0.5 um rppd in series
* About 68.9 kOhm with their heads. The simulated delta-VBE is 55.1 mV, a little above NF VT ln 8,
* and this length sets 0.80 uA a branch at 27 C. The width is that of vr's divider in array_bias,
* because the two form a ratio and a width bias between them would go unseen.
xrptat1 vb ptat1 vss rppd w=0.5u l=16.69u b=0
xrptat2 ptat1 ptat2 vss rppd w=0.5u l=16.69u b=0
xrptat3 ptat2 ptat3 vss rppd w=0.5u l=16.69u b=0
xrptat4 ptat3 ptat4 vss rppd w=0.5u l=16.69u b=0
xrptat5 ptat4 ptat5 vss rppd w=0.5u l=16.69u b=0
xrptat6 ptat5 ptat6 vss rppd w=0.5u l=16.69u b=0
xrptat7 ptat6 ptat7 vss rppd w=0.5u l=16.69u b=0
xrptat8 ptat7 ve vss rppd w=0.5u l=16.69u b=0

* end dummy legs, at vss
xrdum1 vss vss vss rppd w=0.5u l=16.69u b=0
xrdum2 vss vss vss rppd w=0.5u l=16.69u b=0

* 1x diode
* selft=0 on every core npn, because self-heating is a few mK and stalls ngspice at zero current and in the cold.
xq1 va va vss vss npn13G2 Nx=1 selft=0

* 8x diode, eight units placed around the 1x one
xq8a ve ve vss vss npn13G2 Nx=1 selft=0
xq8b ve ve vss vss npn13G2 Nx=1 selft=0
xq8c ve ve vss vss npn13G2 Nx=1 selft=0
xq8d ve ve vss vss npn13G2 Nx=1 selft=0
xq8e ve ve vss vss npn13G2 Nx=1 selft=0
xq8f ve ve vss vss npn13G2 Nx=1 selft=0
xq8g ve ve vss vss npn13G2 Nx=1 selft=0
xq8h ve ve vss vss npn13G2 Nx=1 selft=0
.ends ptat_core
