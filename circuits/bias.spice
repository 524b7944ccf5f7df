* bias: constant-gm reference, tail mirror, vcm and circulator load mirror
.subckt bias iref ild idac itail vcm vbu idacgain igain vdd vddhv vss

* constant-gm reference, about 10 uA a branch
xref1 vbu vbu vss vss sg13_lv_nmos w=9u l=4u ng=9 as=2.61p ad=2.61p ps=18.58u pd=18.58u ; nine DAC units
xref2 casn vbu degen vss sg13_lv_nmos w=36u l=4u ng=36 as=10.44p ad=10.44p ps=72.58u pd=72.58u ; K = 4
xrdegen degen vss vss rppd w=1u l=33u b=0 ; sets gm of xref1 near 1/R
xcasn fold ncas casn vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; holds xref2 at 0.3 V vds
xrefp1 casp fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; weak inversion, fold sits high
xcasp vbu pcas casp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u ; wide, so xrefp1 keeps 0.35 V vsd
xrefp2 fold fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* pMOS cascode bias
xpcasdiode pcas pcas vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; narrow, about 0.8 V
xpcassink pcas vbu vss vss sg13_lv_nmos w=5u l=4u ng=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; five DAC units

* nMOS cascode bias
xncasp ncascasp fold vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 5 uA
xncascasp ncas pcas ncascasp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xncastop ncas ncas ncasmid vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; ncas about 0.78 V
xncasbottom ncasmid ncasmid vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* start-up
xstartload kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; under 1 uA
xstartsense kick vbu vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xstartkick fold kick vbu vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* vcm: reference copy into two nMOS diodes and an rppd
xvcmp vcmcasp fold vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xvcmcasp vcm pcas vcmcasp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
xrvcm vcm vcmtop vss rppd w=0.5u l=33u b=0 ; PTAT part
xvcmtop vcmtop vcmtop vcmmid vss sg13_lv_nmos w=80u l=1u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u ; weak inversion, CTAT part
xvcmbottom vcmmid vcmmid vss vss sg13_lv_nmos w=80u l=1u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u

* tail mirror 1:2, cascoded from pcas
xtaild1 taildcas1 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; vsg 0.6 V at 36 uA keeps idac high for the DAC
xtaild2 taildcas2 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailcd1 idac pcas taildcas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; mirror vsd 0.27 V on both sides
xtailcd2 idac pcas taildcas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailo1 tailocas1 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailo2 tailocas2 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailo3 tailocas3 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailo4 tailocas4 idac vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailco1 itail pcas tailocas1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailco2 itail pcas tailocas2 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailco3 itail pcas tailocas3 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xtailco4 itail pcas tailocas4 vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u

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
