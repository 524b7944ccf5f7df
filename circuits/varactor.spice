* varactor: three anti-series pMOS varactor pairs on staggered bias taps, with their DC blocks
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt varactor p2 x vvar vss centre1 centre2 centre3
* The centres are ports so that the parent can hang each pair's n-well junction on them. The kit's
* pMOS model takes the well as its bulk and has no well diode, and extraction adds none.

* DC blocks, 3 pF each
xcc1 p2 outa cap_cmim w=44.7u l=44.7u
xcc2 outb x cap_cmim w=44.7u l=44.7u

* fixed part of the series capacitance
* Carries the part of the series capacitance that does not tune. Sized with the pairs so that the
* series capacitance at V_VAR 0.6 V stays where the trim reference puts it.
xcfix outa outb cap_cmim w=13.6u l=13.6u

* varactor pairs
* The gates sit on the outer nodes and source, drain and n-well on the centre, so the diffusion and
* well junctions hang on the centre, away from x. With source and drain on the outer nodes they
* sat on x through Cc2 and pulled its self-resonance into the band. A centre above the gate inverts
* the channel, so C still rises with V_VAR.
* Each pair's C-V step sits at a different V_VAR, because its centre takes V_VAR at 1, 0.65 or 0.42.
* Sizes 50u, 25u and 100u at 0.5u give about 65 ohm of reactance swing at tt. The pMOS swing is 3.4:1
* against 5.8:1 for the nMOS pairs, so the pairs are wider and Cfix smaller than before.
xvar1a centre1 outa centre1 centre1 sg13_lv_pmos w=50u l=0.5u ng=10 as=7.25p ad=7.25p ps=52.9u pd=52.9u
xvar1b centre1 outb centre1 centre1 sg13_lv_pmos w=50u l=0.5u ng=10 as=7.25p ad=7.25p ps=52.9u pd=52.9u
xvar2a centre2 outa centre2 centre2 sg13_lv_pmos w=25u l=0.5u ng=5 as=3.625p ad=3.625p ps=26.45u pd=26.45u
xvar2b centre2 outb centre2 centre2 sg13_lv_pmos w=25u l=0.5u ng=5 as=3.625p ad=3.625p ps=26.45u pd=26.45u
xvar3a centre3 outa centre3 centre3 sg13_lv_pmos w=100u l=0.5u ng=20 as=14.5p ad=14.5p ps=105.8u pd=105.8u
xvar3b centre3 outb centre3 centre3 sg13_lv_pmos w=100u l=0.5u ng=20 as=14.5p ad=14.5p ps=105.8u pd=105.8u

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
