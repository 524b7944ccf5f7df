* bias_start: reference start-up under supply ramps in both orders
.include $ROOT/circuits/active_inductor.spice

* supplies, ramps set in the control block
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsupplyhv vddhv 0 dc {vddhv} pwl(0 0 1u {vddhv})
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 0.5p

* phase and gain codes 16
vbit0 drive0 0 0
rbit0 drive0 t0 1k
rbit1 drive0 t1 1k
rbit2 drive0 t2 1k
rbit3 drive0 t3 1k
rbit4 vdd t4 1k
rgbit0 drive0 g0 1k
rgbit1 drive0 g1 1k
rgbit2 drive0 g2 1k
rgbit3 drive0 g3 1k
rgbit4 vdd g4 1k

xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias

* the gyrator and its gain cell, and the circulator load
* The ild load follows vddhv less 0.9 V, as the circulator's pMOS diode does during a ramp.
vtailsense itail itailin 0
xinductor x y vcm itailin vdd 0 active_inductor
xgain y vcm igain vdd 0 negative_conductance
bild ildsource 0 v = max(v(vddhv) - 0.9, 0)
vildsense ild ildsource 0

* conducting state for the healthy operating point
.nodeset v(xbias.refgate)=0.55 v(xbias.fold)=0.6 v(xbias.pcas)=0.45 v(xbias.ncas)=0.8 v(vbu)=0.4

.control
save time v(vdd) v(vddhv) i(vtailsense) i(vildsense) @n.xbias.xref1.nsg13_lv_nmos[ids]
let vddnom = 0
let vddhvnom = 0
let healthyref = 0
let healthytail = 0
let healthyild = 0
let worst = 0
let ramp = 0
let settle = 0
let first = 0
let width = 0

op
let vddnom = v(vdd)
let vddhvnom = v(vddhv)
let healthyref = @n.xbias.xref1.nsg13_lv_nmos[ids]
let healthytail = i(vtailsense)
let healthyild = i(vildsense)
let show = healthyref*1e6
echo healthy_iref_branch_ua = $&show
let show = healthytail*1e6
echo healthy_itail_ua = $&show
let show = -healthyild*1e6
echo healthy_ild_ua = $&show

foreach speed 10e-6 100e-9
  foreach order 0 1
    let ramp = $speed
    let settle = 15e-6
    let width = 20e-9
    set speedname = slow
    if ramp < 1e-6
      let settle = 3e-6
      let width = 2e-9
      set speedname = fast
    end
    let early = ramp
    let late = 2*ramp
    let stop = 2*ramp + settle

    * the second supply starts when the first is up
    if $order = 0
      set ordername = vdd_first
      alter @vsupply[pwl] = [ 0 0 $&early $&vddnom ]
      alter @vsupplyhv[pwl] = [ 0 0 $&early 0 $&late $&vddhvnom ]
    else
      set ordername = vddhv_first
      alter @vsupply[pwl] = [ 0 0 $&early 0 $&late $&vddnom ]
      alter @vsupplyhv[pwl] = [ 0 0 $&early $&vddhvnom ]
    end
    tran $&width $&stop 0 $&width

    let up = 0.9*vddnom
    meas tran vdd_at_90pct_s when v(vdd)=$&up rise=1
    let up = 0.9*vddhvnom
    meas tran vddhv_at_90pct_s when v(vddhv)=$&up rise=1
    let ready = max(vdd_at_90pct_s, vddhv_at_90pct_s)

    let errref = abs(@n.xbias.xref1.nsg13_lv_nmos[ids]/healthyref - 1)
    let errtail = abs(i(vtailsense)/healthytail - 1)
    let errild = abs(i(vildsense)/healthyild - 1)
    let bad = (errref gt 0.02) + (errtail gt 0.02) + (errild gt 0.02)
    let lastbad = vecmax(time*(bad gt 0))
    let startup = (lastbad - ready)*1e9
    if startup < 0
      let startup = 0
    end
    if startup > worst
      let worst = startup
    end
    let final = length(time) - 1
    let finalref = errref[final]*100
    let finaltail = errtail[final]*100
    let finalild = errild[final]*100
    echo startup_{$speedname}_{$ordername}_ns = $&startup
    echo error_ref_{$speedname}_{$ordername}_pct = $&finalref
    echo error_itail_{$speedname}_{$ordername}_pct = $&finaltail
    echo error_ild_{$speedname}_{$ordername}_pct = $&finalild
  end
end
echo startup_ns = $&worst
.endc
.end
