* negative_conductance: trimmed negative conductance at the gyrator's internal node y
.subckt negative_conductance y vcm igain vdd vss

* gain reference, 6 units of 5u/0.5u
xdiode igain igain vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u

* common-gate bias
* The gate sits at 0.6 vdd, not on vcm, so the tail under xneg2 keeps 0.2 V or more; on vcm it had
* 0.12 to 0.16 V and fell out of saturation at ss_hot. The divider ratio, not its value, sets the level.
xrtop vdd cascode vss rhigh w=0.5u l=13.5u b=0
xrbottom cascode vss vss rhigh w=0.5u l=20.3u b=0
xccascode cascode vss cap_cmim w=15u l=15u

* half pair with positive feedback
* Sized so that gain code 31 at ff_cold, at the low phase codes that the fast die trims to, still
* leaves K above 1. Twice this width gave K of -0.4 to -0.8 there from gain code 8 up.
xneg1 vdd y follow vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xneg2 y cascode neg vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u

* source coupling
* Split tails joined through 150 fF make the conductance a high-pass, so it fades below about 1 GHz
* instead of reaching down to DC, where wL is only 25 to 45 ohm and the varactor branch is blocked.
xcouple follow neg cap_cmim w=10u l=10u

* tails, 3 units each
xtail1 follow igain vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u
xtail2 neg igain vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u

* y padding
* Stands in for the gate and drain capacitance of the larger first-cut pair, which was part of C_Y.
* Without it the inductance at phase code 16 falls by a quarter and the tuning range leaves centre.
xcy y vss cap_cmim w=5u l=5u

.ends negative_conductance
