* negative_conductance: trimmed negative conductance at the gyrator's internal node y
.subckt negative_conductance y vcm igain vdd vss

* gain reference, 6 units of 5u/0.5u
xdiode igain igain vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=4.35p ad=4.35p ps=31.74u pd=31.74u

* half pair with positive feedback
* y drives the follower xneg1, whose source pulls the current of xneg2 out of y the other way.
* Every fF on y adds to C_Y and so to L. The pair runs near 2 uA/um, where its gm still
* grows with the gain current at 85 C; narrower pairs at three times the reference current
* ran out of tail headroom there and lost most of the code range.
xneg1 vdd y neg vss sg13_lv_nmos w=40u l=0.13u ng=10 as=5.8p ad=5.8p ps=42.9u pd=42.9u
xneg2 y vcm neg vss sg13_lv_nmos w=40u l=0.13u ng=10 as=5.8p ad=5.8p ps=42.9u pd=42.9u

* tail, 15 units, 2.5 times the gain reference
* A wider tail at the same ratio puts more capacitance on neg and lowers the conductance at 2.44 GHz.
xtail neg igain vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=10.88p ad=10.88p ps=79.35u pd=79.35u

.ends negative_conductance
