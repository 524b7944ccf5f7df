* bias: constant-gm reference, DAC unit, tail and gain mirrors, vcm replica and circulator load mirror
.subckt bias iref ild idac itail vcm vbu idacgain igain vdd vddhv vss

* constant-gm reference, 10 uA a branch
* xref1 and xref2 copy the OTA input device's length, and its current density within 25% at code 16,
* so the pair's gm follows 1/R over temperature
xref1 refgate refgate vss vss sg13_lv_nmos w=1.25u l=0.13u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u
xref2 casn refgate degen vss sg13_lv_nmos w=5u l=0.13u ng=4 as=0.725p ad=0.725p ps=6.16u pd=6.16u ; K = 4
xrdegen degen vss vss rppd w=1u l=23u b=0 ; sets gm of xref1 near 1/R
xcasn fold ncas casn vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; holds xref2 near 0.35 V vds
xrefp1 casp fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u ; weak inversion, fold sits high
xcasp refgate pcas casp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.9p ad=2.9p ps=21.16u pd=21.16u ; wide, so xrefp1 keeps 0.35 V vsd
xrefp2 fold fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u

* DAC unit reference
xunitp unitcasp fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xunitcasp vbu pcas unitcasp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.9p ad=2.9p ps=21.16u pd=21.16u
xunit vbu vbu vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.16p ad=1.16p ps=10.32u pd=10.32u ; eight DAC units

* pMOS cascode bias
xpcasdiode pcas pcas vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; narrow, about 0.8 V
xpcassink pcas refgate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u ; about 5 uA, from refgate so that the kick also starts the cascodes

* nMOS cascode bias
xncasp ncascasp fold vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 5 uA
xncascasp ncas pcas ncascasp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xncastop ncas ncas ncasmid vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; ncas about 0.78 V
xncasbottom ncasmid ncasmid vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* start-up
xstartload kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; under 1 uA
xstartsense kick refgate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; same length as xref1, so it cannot turn on before the reference does
xstartkick fold kick refgate vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* vcm replica
* A copy of the OTA input device at the pair's current density sits on an rppd drop that stands in
* for the tail's saturation voltage plus margin. Under the constant-gm current both go as 1/(mu R),
* so the tails keep their headroom from -40 to 85 C. No cascode on the source, to leave vsd at 1.08 V.
xvcmp vcm fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xvcmin vcm vcm vcmtail vss sg13_lv_nmos w=1.25u l=0.13u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u
xrvcm vcmtail vss vss rppd w=0.5u l=40u b=0

* tail mirror 3:2, cascoded from pcas
xtaild1 taildcas1 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtaild2 taildcas2 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtaild3 taildcas3 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailcd1 idac pcas taildcas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailcd2 idac pcas taildcas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailcd3 idac pcas taildcas3 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailo1 tailocas1 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailo2 tailocas2 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailco1 itail pcas tailocas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xtailco2 itail pcas tailocas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u

* gain mirror 1:2, cascoded from pcas
xgaind1 gaindcas1 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaind2 gaindcas2 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaincd1 idacgain pcas gaindcas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaincd2 idacgain pcas gaindcas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaino1 gainocas1 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaino2 gainocas2 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaino3 gainocas3 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgaino4 gainocas4 idacgain vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgainco1 igain pcas gainocas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgainco2 igain pcas gainocas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgainco3 igain pcas gainocas3 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xgainco4 igain pcas gainocas4 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* circulator load mirror 1:5
xhvin iref iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u ; 0.78 V at 20 uA, long L for rout
xhvout1 hvtap iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xhvout2 hvtap iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xhvout3 hvtap iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xhvout4 hvtap iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xhvout5 hvtap iref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xhvcasc ild vdd hvtap vss sg13_hv_nmos w=40u l=0.45u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u ; gate on vdd, keeps hvtap near the diode voltage

.ends bias
