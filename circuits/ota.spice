* ota: five-transistor OTA for the gyrator
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt ota inp inn out vbn vdd vss

* input pair
* 40u at 0.13u runs near 9 uA/um at code 16, the density that the bias reference and the vcm replica copy
xm1 d1 inp tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=5.8p ad=5.8p ps=42.32u pd=42.32u
xm2 out inn tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=5.8p ad=5.8p ps=42.32u pd=42.32u

* mirror
xm3 d1 d1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8 as=4.35p ad=4.35p ps=32.32u pd=32.32u
xm4 out d1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8 as=4.35p ad=4.35p ps=32.32u pd=32.32u

* tail
* 60 units of 5u/0.5u against 3 in the reference diode of active_inductor
xm5 tail vbn vss vss sg13_lv_nmos w=300u l=0.5u ng=60 as=43.5p ad=43.5p ps=317.4u pd=317.4u

.ends ota
