* active_inductor: gyrator of two OTAs seen at x
* Junctions on every MOS: as = ad = w*0.145u, ps = pd = w + ng*0.29u.

.subckt active_inductor x y vcm itail vdd vss

* tail reference
* A half-circuit replica: a copy of the input device at the pair's density, gate on vcm, holds the
* diode at the tails' own VDS, so the 20:1 copy does not move with temperature through CLM.
xdiodecas itail vcm itailmid vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 3 units of 5u/0.5u, the OTA tails hold 60 each
xdiode itailmid itail vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u

* gyrator
xota1 x vcm y itail vdd vss ota
xota2 vcm y x itail vdd vss ota

* vcm decoupling
xcvcm vcm vss cap_cmim w=36.5u l=36.5u

* loss at x, AC-coupled
* The OTA excess phase acts as a negative conductance at x of about 2/(L wp).
* The rppd sets the fixed part and the triode nMOS (gate on itail) the part that
* grows with the trim current. Both sit behind 2 pF so the gyrator DC loop is untouched.
xcloss x loss cap_cmim w=36.5u l=36.5u
* about 930 ohm
* Six tenths of the first cut's loss. With the varactor junctions off x the full loss left R near
* +33 ohm at tt, and half of it let |delta| pass 1 at ff_cold with the gain code at its top.
xrloss loss vss vss rppd w=2u l=7u b=0
* 3 units of 4u/0.5u at VDS = 0
xgloss loss itail vss vss sg13_lv_nmos w=12u l=0.5u ng=3 as=1.74p ad=1.74p ps=12.87u pd=12.87u

.ends active_inductor
