* VGA tail mirror as seen by one nenbias output
* out is the nenbias pin side of the wire; the diode PMOS sits on vload, the bench's load supply.
* The 2x copy has its own source and drain supplies, so its current is never counted as ours.
.subckt vga_load out vload vcopy vcopy_drain
cw1 out 0 0.25p
rw out tail 500
cw2 tail 0 0.25p
xdiode tail tail vload vload sg13_lv_pmos w=4u l=0.5u ng=1
xcopy vcopy_drain tail vcopy vcopy sg13_lv_pmos w=8u l=0.5u ng=2
.ends vga_load
