* start-up of the PTAT loop
.subckt startup vdd vss vbp

* sense
* Same W and L as the core PMOS, so it carries the core current once vbp has come down.
xmsense sense vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* leaker
* Four long narrow NMOS in series with their gates on vdd hold sense low until the core runs.
* They draw 0.11 to 0.38 uA over the corners (0.2 uA at typical), never more than 0.55 of the
* core current, so the sense always wins and then idles in triode with sense near vdd.
xmleak1 sense vdd leak1 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak2 leak1 vdd leak2 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak3 leak2 vdd leak3 vss sg13_lv_nmos w=0.15u l=30u ng=1
xmleak4 leak3 vdd vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* kick
* Source follower from vbp to vss, on while sense is low. In operation its gate sits about
* 0.5 V above vbp, which leaves a residual under 1e-16 A on vbp at every corner.
xmkick vss sense vbp vdd sg13_lv_pmos w=1u l=1u ng=1
.ends startup
