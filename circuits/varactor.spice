* varactor: three anti-series pMOS varactor pairs on staggered bias taps, with their DC blocks
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt varactor p2 x vvar vss

* DC blocks, 3 pF each
xcc1 p2 outa cap_cmim w=44.7u l=44.7u
xcc2 outb x cap_cmim w=44.7u l=44.7u

* fixed part of the series capacitance
* Carries part of the series capacitance so the MOS pairs stay small. Pairs large enough to carry
* it alone load x through Cc2 and resonate with the inductor near 2 GHz.
xcfix outa outb cap_cmim w=16.6u l=16.6u

* varactor pairs
* The gates sit on the outer nodes and source, drain and n-well on the centre, so the diffusion and
* well junctions hang on the centre, away from x. With source and drain on the outer nodes they
* sat on x through Cc2 and pulled its self-resonance into the band. A centre above the gate inverts
* the channel, so C still rises with V_VAR.
* Each pair's C-V step sits at a different V_VAR, because its centre takes V_VAR at 1, 0.65 or 0.42.
* Sizes 30u, 15u and 65u at 0.5u spread the phase so that no 0.1 V step is much steeper than the mean.
xvar1a centre1 outa centre1 centre1 sg13_lv_pmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u
xvar1b centre1 outb centre1 centre1 sg13_lv_pmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u
xvar2a centre2 outa centre2 centre2 sg13_lv_pmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u
xvar2b centre2 outb centre2 centre2 sg13_lv_pmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u
xvar3a centre3 outa centre3 centre3 sg13_lv_pmos w=65u l=0.5u ng=13 as=9.425p ad=9.425p ps=68.77u pd=68.77u
xvar3b centre3 outb centre3 centre3 sg13_lv_pmos w=65u l=0.5u ng=13 as=9.425p ad=9.425p ps=68.77u pd=68.77u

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
