* ai_load: varactor and active inductor seen from p2
.include $ROOT/circuits/active_inductor.spice

.param itail=100u vvar=0.6

* supplies and bias
vddl vddl 0 {vdd}
vddx vddx 0 {vdd}
vvar vvar 0 {vvar}
vcmsrc vcmsrc 0 0.6

* load seen from p2, p2 held at 1.9 V behind the AC source
vp2 p2 0 dc 1.9 ac 1
xvar p2 x vvar 0 varactor
rcm vcmsrc vcm 10k
iref vddx itail {itail}
xind x vcm itail vddl 0 active_inductor

* inductor alone
rcm2 vcmsrc vcm2 10k
iref2 vddx itail2 {itail}
xind2 x2 vcm2 itail2 vddx 0 active_inductor
iac 0 x2 dc 0 ac 1

* varactor alone, x grounded
vp3 p3 0 dc 1.9 ac 1
xvar3 p3 0 vvar 0 varactor

.control
set wr_singlescale
let w0 = 2*pi*2.44e9

foreach code 0 16 31
  if $code = 0
    alterparam itail = 76u
  end
  if $code = 16
    alterparam itail = 100u
  end
  if $code = 31
    alterparam itail = 145u
  end

  * operating point
  alterparam vvar = 0.6
  reset
  op
  let idd = -i(vddl)*1e3
  let vxdc = v(x)
  let vydc = v(xind.y)
  echo idd_ma_code$code = $&idd
  echo vx_dc_code$code = $&vxdc
  echo vy_dc_code$code = $&vydc

  * node-X self-resonance of the inductor alone
  ac lin 181 1e9 10e9
  let lx = imag(v(x2))/(2*pi*frequency)
  meas ac fsr when lx=0 cross=1
  let fsrg = fsr/1e9
  echo fsr_ghz_code$code = $&fsrg

  * least Re(Z) at p2 from 1 to 5 GHz, over vvar 0, 0.6 and 1.2
  set rmin = 1e9
  foreach vt 0 0.6 1.2
    alterparam vvar = $vt
    reset
    ac lin 81 1e9 5e9
    let rez = real(1/(-i(vp2)))
    meas ac rm min rez
    meas ac fm min_at rez
    let lower = rm lt $rmin
    if lower
      set rmin = "$&rm"
      set fmin = "$&fm"
    end
  end
  echo rez_min_code$code = $rmin
  let fming = $fmin/1e9
  echo rez_min_at_ghz_code$code = $&fming

  * 2.44 GHz table
  echo table code $code: vvar L_nH C_fF R_ohm X_ohm phase_deg gamma_db
  foreach vt 00 01 02 03 04 05 06 07 08 09 10 11 12
    alterparam vvar = $vt/10
    reset
    ac lin 1 2.44e9 2.44e9
    let z = 1/(-i(vp2))
    let rr = real(z)
    let xx = imag(z)
    let lnh = imag(v(x2))/w0*1e9
    let cff = -1/(w0*imag(1/(-i(vp3))))*1e15
    let gam = (z - 50)/(z + 50)
    let ph = 180/pi*cph(gam)
    let ph = ph + 360*(ph lt 0)
    let gdb = 20*log10(mag(gam))
    echo row $code $vt $&lnh $&cff $&rr $&xx $&ph $&gdb
    if $code = 16
      echo l_nh_code16_vvar$vt = $&lnh
      echo c_ff_vvar$vt = $&cff
      echo r_ohm_code16_vvar$vt = $&rr
      echo x_ohm_code16_vvar$vt = $&xx
      echo phase_deg_code16_vvar$vt = $&ph
      echo gamma_db_code16_vvar$vt = $&gdb
    end
    if $vt = 00
      set x0 = "$&xx"
      set p0 = "$&ph"
    end
    if $vt = 06
      set lmid = "$&lnh"
      echo x_ohm_code$code{}_vvar06 = $&xx
      echo r_ohm_code$code{}_vvar06 = $&rr
    end
  end
  let xspan = $&xx - $x0
  let pspan = $p0 - $&ph
  echo x_span_ohm_code$code = $&xspan
  echo phase_range_deg_code$code = $&pspan
  echo l_nh_code$code = $lmid
  set l_code$code = "$lmid"
end

let lo = ($l_code0/$l_code16 - 1)*100
let hi = ($l_code31/$l_code16 - 1)*100
echo l_trim_code0_pct = $&lo
echo l_trim_code31_pct = $&hi
.endc
.end
