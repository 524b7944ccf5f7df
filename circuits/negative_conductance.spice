* negative_conductance: trimmed negative conductance at the gyrator's internal node y
.subckt negative_conductance y vcm igain vdd vss

* gain reference, 3 units of 5u/0.5u
xdiode igain igain vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u

* half pair with positive feedback
* y drives the follower xneg1, whose source pulls the current of xneg2 out of y the other way
xneg1 vdd y neg vss sg13_lv_nmos w=24u l=0.13u ng=6 as=3.48p ad=3.48p ps=25.74u pd=25.74u
xneg2 y vcm neg vss sg13_lv_nmos w=24u l=0.13u ng=6 as=3.48p ad=3.48p ps=25.74u pd=25.74u
* 6 units, twice the gain reference
xneg3 neg igain vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u

.ends negative_conductance
