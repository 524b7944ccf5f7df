* ota: five-transistor OTA for the gyrator
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt ota inp inn out vbn vdd vss

* input pair
* 56u at 0.13u runs near 6 uA/um, so VGS stays near 0.5 V at VCM 0.6 V and the tail keeps about 0.1 V
xm1 d1 inp tail vss sg13_lv_nmos w=56u l=0.13u ng=11 as=8.12p ad=8.12p ps=59.19u pd=59.19u
xm2 out inn tail vss sg13_lv_nmos w=56u l=0.13u ng=11 as=8.12p ad=8.12p ps=59.19u pd=59.19u

* mirror
* 15u puts the mirror pole near its best (about 3 GHz), where the pair drain capacitance dominates
xm3 d1 d1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=2.175p ad=2.175p ps=16.16u pd=16.16u
xm4 out d1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=2.175p ad=2.175p ps=16.16u pd=16.16u

* tail
* 32 units of 5u/0.5u against 3 in the reference diode of active_inductor
xm5 tail vbn vss vss sg13_lv_nmos w=160u l=0.5u ng=32 as=23.2p ad=23.2p ps=169.28u pd=169.28u

.ends ota
