* varactor: anti-series MOS varactor pair with its DC blocks
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt varactor p2 x vvar vss

* DC blocks, 3 pF each
xcc1 p2 outa cap_cmim w=44.7u l=44.7u
xcc2 outb x cap_cmim w=44.7u l=44.7u

* fixed part of the series capacitance
* Carries most of the series capacitance so the MOS pair stays small. A pair large enough
* to carry it alone loads x through Cc2 with its junctions and resonates with the inductor near 2 GHz.
xcfix outa outb cap_cmim w=16.9u l=16.9u

* varactor pair
* 0.5u gives a Cmax/Cmin near 7, so 130u covers the swing
xvar1 outa centre outa vss sg13_lv_nmos w=130u l=0.5u ng=26 as=18.85p ad=18.85p ps=137.54u pd=137.54u
xvar2 outb centre outb vss sg13_lv_nmos w=130u l=0.5u ng=26 as=18.85p ad=18.85p ps=137.54u pd=137.54u

* bias, about 25 kohm each
* RC and RD divide vvar by 0.46, which centres the C-V step of the 0.5u device on vvar = 0.6 V.
* RA and RB against Cc1 and Cc2 set how fast the outer nodes recover from a step of V_VAR or of
* the DC level at x, about 80 ns. At 200 kohm this took 0.55 us.
xra outa vss vss rhigh w=0.5u l=8.5u b=0
xrb outb vss vss rhigh w=0.5u l=8.5u b=0
xrc vvar centre vss rhigh w=0.5u l=10u b=0
xrd centre vss vss rhigh w=0.5u l=8.5u b=0

.ends varactor
