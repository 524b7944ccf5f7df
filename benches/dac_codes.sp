* dac_codes: OTA tail current over all 32 trim codes, and the step between codes as a ratio
.include $ROOT/circuits/active_inductor.spice

* supplies and references
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 0.5p

* phase code bits through 1 kohm, gain code 16
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
rbit0 drive0 t0 1k
rbit1 drive1 t1 1k
rbit2 drive2 t2 1k
rbit3 drive3 t3 1k
rbit4 drive4 t4 1k
vgainlow gainlow 0 0
rgbit0 gainlow g0 1k
rgbit1 gainlow g1 1k
rgbit2 gainlow g2 1k
rgbit3 gainlow g3 1k
rgbit4 vdd g4 1k

xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias

* the gyrator and its gain cell, and the circulator load
* The OTAs draw all of their current from their own supply, so the tails are read there. The
* extracted OTA renames its devices, which a probe of the tail device would need.
xinductor x y vcm itail vddota 0 active_inductor
vota vddota 0 {vdd}
xgain y vcm igain vdd 0 negative_conductance
bild ildsource 0 v = max(v(vddhv) - 0.9, 0)
vildsense ild ildsource 0

.control
* Vectors made after an op land in that op's plot and vanish at the next op,
* so every vector used in the loop is made here first.
let vddnom = 0
let code = 0
let previous = 0
let stepmax = 0
let stepmin = 1000
let step = 0
let level = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let tail = 0
let supply = 0
let tail0 = 0
let tail16 = 0
let tail31 = 0
let supply0 = 0
let supply16 = 0
let supply31 = 0
let ild16 = 0
let ref16 = 0
let vcm16 = 0
let stepmean = 0
let ratiomax = 0
let ratiomin = 0
let headroom = 0
let headroom16 = 0

op
let vddnom = v(vdd)
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let level = b0*vddnom
  alter vbit0 dc = $&level
  let level = b1*vddnom
  alter vbit1 dc = $&level
  let level = b2*vddnom
  alter vbit2 dc = $&level
  let level = b3*vddnom
  alter vbit3 dc = $&level
  let level = b4*vddnom
  alter vbit4 dc = $&level
  op
  let tail = -i(vota)/2*1e6
  let supply = -(i(vsupply) + i(vota))*1e6
  let headroom = min(v(xinductor.xota1.tail), v(xinductor.xota2.tail))
  echo code $&code ota tail $&tail uA vdd $&supply uA tail vds $&headroom V
  if code = 0
    let tail0 = tail
    let supply0 = supply
  end
  if code = 16
    let tail16 = tail
    let supply16 = supply
    let ild16 = -i(vildsense)*1e6
    let ref16 = @n.xbias.xref1.nsg13_lv_nmos[ids]*1e6
    let vcm16 = v(vcm)
    let headroom16 = headroom
  end
  if code = 31
    let tail31 = tail
    let supply31 = supply
  end
  * steps as a ratio in percent, since L goes as a power of the tail current
  if code > 0
    let step = (tail/previous - 1)*100
    if step > stepmax
      let stepmax = step
    end
    if step < stepmin
      let stepmin = step
    end
  end
  let previous = tail
  let code = code + 1
end

let stepmean = ((tail31/tail0)^(1/31) - 1)*100
let ratiomax = stepmax/stepmean
let ratiomin = stepmin/stepmean
echo ota_tail_code0_ua = $&tail0
echo ota_tail_code16_ua = $&tail16
echo ota_tail_code31_ua = $&tail31
echo step_mean_pct = $&stepmean
echo step_max_pct = $&stepmax
echo step_min_pct = $&stepmin
echo step_max_ratio = $&ratiomax
echo step_min_ratio = $&ratiomin
echo ivdd_code0_ua = $&supply0
echo ivdd_code16_ua = $&supply16
echo ivdd_code31_ua = $&supply31
echo tail_vds_code16_v = $&headroom16
echo ild_ua = $&ild16
echo iref_branch_ua = $&ref16
echo vcm_v = $&vcm16
.endc
.end
