* start-up of the PTAT loop
.subckt startup vdd vss vbp va pdb

* sense
* Same W and L as the core PMOS, so it carries the core current once vbp has come down.
xmsense sense vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* leaker
* Four long narrow NMOS in series with their gates on pdb hold sense low until the core runs.
* They draw 0.12 to 0.39 uA over the corners and both temperature ends (0.2 uA at typical), at
* most 0.69 of the core current (ff with wcs passives at -40 C), so the sense always wins and
* then idles in triode with sense within 60 mV of vdd.
xmleak1 sense pdb leak1 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak2 leak1 pdb leak2 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak3 leak2 pdb leak3 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak4 leak3 pdb vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* power-down hold
* With the leaker cut, sense is held at vdd, so the injector is off and cannot feed va.
xmhold sense pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* injector into the 1x diode
* While sense is low it feeds 0.2 to 0.9 uA into va alone. va rises to a VBE with vb still
* at 0 V, so the OTA's input pair wakes up unbalanced and its own output stage pulls vbp
* down. Pulling on vbp directly would fight the OTA's output PMOS instead. Once the core
* runs, the residual into va is under 12 pA.
xminject va sense vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
.ends startup
