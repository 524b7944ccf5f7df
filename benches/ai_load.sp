* ai_load: total admittance at the gyrator nodes x and y, whole macro attached, ports terminated
.include $ROOT/circuits/active_inductor.spice
.include $ROOT/circuits/comshift.spice

.param code=0 gain=0 vvar=0.6 inx=1 iny=0

* KLU: at ss_cold with phase code 0 and gain code 31 the Sparse solver failed gmin, source and
* transient stepping to the operating point (NaN at the circulator), while KLU converged.
* Gmin steps of 1.5 and no direct Newton attempt, as in the command benches: at ss_cold the 24
* cases printed the same figures to every digit as with the default steps, in 190 s instead of 312.
.option klu gminfactor=1.5 noopiter

xdut rfin rfout vvar iref t0 t1 t2 t3 t4 g0 g1 g2 g3 g4 vdd vddhv 0 comshift

* supplies
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}

* terminations, next stage 50 ohm with 100 fF
rsource rfin 0 50
rload rfout 0 50
cnext rfout 0 100f

* unit AC current into x or y
iinjectx 0 xdut.x dc 0 ac {inx}
iinjecty 0 xdut.y dc 0 ac {iny}

* phase control and bias
vvarsource vvar_src 0 {vvar}
rvvar vvar_src vvar 1k
iiref 0 iref 20u
riref iref 0 1meg
ciref iref 0 0.5p

* phase and gain codes through 1 kohm
vbit0 bit0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit4 bit4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rbit0 bit0 t0 1k
rbit1 bit1 t1 1k
rbit2 bit2 t2 1k
rbit3 bit3 t3 1k
rbit4 bit4 t4 1k
vgbit0 gbit0 0 {vdd*(floor(gain/1) - 2*floor(gain/2))}
vgbit1 gbit1 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
vgbit2 gbit2 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
vgbit3 gbit3 0 {vdd*(floor(gain/8) - 2*floor(gain/16))}
vgbit4 gbit4 0 {vdd*(floor(gain/16) - 2*floor(gain/32))}
rgbit0 gbit0 g0 1k
rgbit1 gbit1 g1 1k
rgbit2 gbit2 g2 1k
rgbit3 gbit3 g3 1k
rgbit4 gbit4 g4 1k

.control
* Each case prints the least Re(Y) in mS at x and at y over 0.5 to 10 GHz, with the frequency where
* it falls. Every printed value is judged, so one negative case fails the row.
foreach code 0 31
  foreach gain 0 31
    foreach vt 0 0.6 1.2
      alterparam code = $code
      alterparam gain = $gain
      alterparam vvar = $vt
      alterparam inx = 1
      alterparam iny = 0
      reset
      ac dec 200 0.5e9 10e9
      let yreal = real(1/v(xdut.x))*1e3
      meas ac ymin min yreal
      meas ac fmin min_at yreal
      let fghz = fmin/1e9
      echo admittance_x_ms = $&ymin
      echo "case x code $code gain $gain vvar $vt: least Re(Y) $&ymin mS at $&fghz GHz"

      * the same codes and V_VAR: the injection moves to y without a reset, and ac takes its own
      * operating point again
      alter iinjectx acmag = 0
      alter iinjecty acmag = 1
      ac dec 200 0.5e9 10e9
      let yreal = real(1/v(xdut.y))*1e3
      meas ac ymin min yreal
      meas ac fmin min_at yreal
      let fghz = fmin/1e9
      echo admittance_y_ms = $&ymin
      echo "case y code $code gain $gain vvar $vt: least Re(Y) $&ymin mS at $&fghz GHz"
    end
  end
end
.endc
.end
