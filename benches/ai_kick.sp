* ai_kick: ring-down of the load after a current kick into x
.include $ROOT/circuits/active_inductor.spice

.param itail=100u vvar=0

vdd vdd 0 {vdd}
vvar vvar 0 {vvar}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 10k
iref vdd itail {itail}

* p2 terminated in 50 ohm and held at 1.9 V
vterm term 0 1.9
rterm p2 term 50
xvar p2 x vvar 0 varactor
xind x vcm itail vdd 0 active_inductor

* 50 ps kick, about 10 fC
ikick 0 x pulse(0 200u 1n 10p 10p 30p 1u)

.control
foreach code 0 31
  if $code = 0
    alterparam itail = 76u
  end
  if $code = 31
    alterparam itail = 145u
  end
  foreach vt 0 12
    alterparam vvar = $vt/10
    reset
    tran 2p 12n 0 2p
    meas tran pp_early pp v(x) from=1.06n to=3n
    meas tran pp_late pp v(x) from=10n to=12n
    let ratio = pp_late/pp_early
    let ppe = pp_early*1e3
    echo pp_early_mv_code$code{}_vvar$vt = $&ppe
    echo decay_ratio_code$code{}_vvar$vt = $&ratio
    echo decay_ratio = $&ratio
  end
end
.endc
.end
