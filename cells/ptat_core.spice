* delta-VBE PTAT core, 0.8 uA a branch at 27 C
.subckt ptat_core vdd vss vbp va vb

* branch sources
* W 4 um L 8 um runs near gm/ID 9.5 at 0.8 uA. At slow_cold it keeps 0.33 V against a VDSAT
* of 0.15 V. The long L is for matching and output resistance. Every PMOS on vbp copies this W and L.
xm1 va vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xm8 vb vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* PTAT resistor
* About 68.9 kOhm with its heads. The simulated delta-VBE is 55.1 mV, a little above NF VT ln 8,
* and this length sets 0.80 uA a branch at 27 C.
xrptat vb ve vss rppd w=1u l=268u b=0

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
