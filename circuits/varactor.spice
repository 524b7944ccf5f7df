* varactor: three anti-series MOS varactor pairs on staggered bias taps, with their DC blocks
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt varactor p2 x vvar vss

* DC blocks, 3 pF each
xcc1 p2 outa cap_cmim w=44.7u l=44.7u
xcc2 outb x cap_cmim w=44.7u l=44.7u

* fixed part of the series capacitance
* Carries part of the series capacitance so the MOS pairs stay small. Pairs large enough to carry
* it alone load x through Cc2 with their junctions and resonate with the inductor near 2 GHz.
xcfix outa outb cap_cmim w=16.6u l=16.6u

* varactor pairs
* Each pair's C-V step sits at a different V_VAR, because its centre takes V_VAR at 1, 0.65 or 0.42.
* Sizes 30u, 15u and 65u at 0.5u spread the phase so that no 0.1 V step is much steeper than the mean.
xvar1a outa centre1 outa vss sg13_lv_nmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u
xvar1b outb centre1 outb vss sg13_lv_nmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u
xvar2a outa centre2 outa vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u
xvar2b outb centre2 outb vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u
xvar3a outa centre3 outa vss sg13_lv_nmos w=65u l=0.5u ng=13 as=9.425p ad=9.425p ps=68.77u pd=68.77u
xvar3b outb centre3 outb vss sg13_lv_nmos w=65u l=0.5u ng=13 as=9.425p ad=9.425p ps=68.77u pd=68.77u

* outer nodes to VSS, about 25 kohm each
* RA and RB against Cc1 and Cc2 set how fast the outer nodes recover from a step of V_VAR or of
* the DC level at x, about 80 ns.
xra outa vss vss rhigh w=0.5u l=8.5u b=0
xrb outb vss vss rhigh w=0.5u l=8.5u b=0

* centre bias
* centre1 takes V_VAR through its own resistor, centre2 and centre3 sit on a divider of about 140 kohm.
xrc1 vvar centre1 vss rhigh w=0.5u l=10u b=0
xrtop vvar centre2 vss rhigh w=0.5u l=15u b=0
xrmid centre2 centre3 vss rhigh w=0.5u l=10u b=0
xrbottom centre3 vss vss rhigh w=0.5u l=18u b=0

.ends varactor
