* bias_temp: tail current, vcm, headroom and OTA gm over temperature at code 16
.include $ROOT/circuits/active_inductor.spice

* supplies and references
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 0.5p

* phase and gain codes 16
vbit0 drive0 0 0
vbit4 drive4 0 {vdd}
rbit0 drive0 t0 1k
rbit1 drive0 t1 1k
rbit2 drive0 t2 1k
rbit3 drive0 t3 1k
rbit4 drive4 t4 1k
rgbit0 drive0 g0 1k
rgbit1 drive0 g1 1k
rgbit2 drive0 g2 1k
rgbit3 drive0 g3 1k
rgbit4 drive4 g4 1k

xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias

* the gyrator and its gain cell, as in the macro
vtailsense itail itailin 0
xinductor x y vcm itailin vdd 0 active_inductor
xgain y vcm igain vdd 0 negative_conductance

* circulator load
* The ild load follows vddhv less 0.9 V, as the circulator's pMOS diode does.
bild ildsource 0 v = max(v(vddhv) - 0.9, 0)
vildsense ild ildsource 0

.control
let tail = 0
let reference = 0
let gmref = 0
let gmota = 0
let gmproduct = 0
let gmproduct27 = 0
let common = 0
let headroom = 0
let load = 0
let nominal = 0
let supplied = 0
let drift = 0

* at the corner temperature
op
let tail = (@n.xinductor.xota1.xm5.nsg13_lv_nmos[ids] + @n.xinductor.xota2.xm5.nsg13_lv_nmos[ids])/2*1e6
let reference = @n.xbias.xref1.nsg13_lv_nmos[ids]*1e6
let gmref = @n.xbias.xref1.nsg13_lv_nmos[gm]*1e6
let common = v(vcm)
let headroom = min(v(xinductor.xota1.tail), v(xinductor.xota2.tail))
let load = -i(vildsense)*1e6
echo ota_tail_ua = $&tail
echo vcm_v = $&common
echo tail_vds_v = $&headroom
echo iref_branch_ua = $&reference
echo gm_ref_us = $&gmref
echo ild_ua = $&load

* supply at 90 and 110 percent
let nominal = v(vdd)
let supplied = 0.9*nominal
alter vsupply dc = $&supplied
alter vbit4 dc = $&supplied
op
let tail = (@n.xinductor.xota1.xm5.nsg13_lv_nmos[ids] + @n.xinductor.xota2.xm5.nsg13_lv_nmos[ids])/2*1e6
echo ota_tail_vdd_low_ua = $&tail
let supplied = 1.1*nominal
alter vsupply dc = $&supplied
alter vbit4 dc = $&supplied
op
let tail = (@n.xinductor.xota1.xm5.nsg13_lv_nmos[ids] + @n.xinductor.xota2.xm5.nsg13_lv_nmos[ids])/2*1e6
echo ota_tail_vdd_high_ua = $&tail
alter vsupply dc = $&nominal
alter vbit4 dc = $&nominal

* fixed temperatures
* L goes as 1/(gm1 gm2), so the drift of L is printed from the gm product against 27 C.
option temp = 27
op
let gmproduct27 = @n.xinductor.xota1.xm1.nsg13_lv_nmos[gm]*@n.xinductor.xota2.xm1.nsg13_lv_nmos[gm]
foreach celsius -40 27 85
  option temp = $celsius
  op
  let tail = (@n.xinductor.xota1.xm5.nsg13_lv_nmos[ids] + @n.xinductor.xota2.xm5.nsg13_lv_nmos[ids])/2*1e6
  let reference = @n.xbias.xref1.nsg13_lv_nmos[ids]*1e6
  let gmref = @n.xbias.xref1.nsg13_lv_nmos[gm]*1e6
  let gmota = (@n.xinductor.xota1.xm1.nsg13_lv_nmos[gm] + @n.xinductor.xota2.xm1.nsg13_lv_nmos[gm])/2*1e6
  let gmproduct = @n.xinductor.xota1.xm1.nsg13_lv_nmos[gm]*@n.xinductor.xota2.xm1.nsg13_lv_nmos[gm]
  let drift = (gmproduct27/gmproduct - 1)*100
  let common = v(vcm)
  let headroom = min(v(xinductor.xota1.tail), v(xinductor.xota2.tail))
  let load = -i(vildsense)*1e6
  set label = $celsius
  if $celsius < 0
    set label = m40
  end
  echo ota_tail_{$label}_ua = $&tail
  echo gm_ota_{$label}_us = $&gmota
  echo l_drift_{$label}_pct = $&drift
  echo tail_vds_{$label}_v = $&headroom
  echo vcm_{$label}_v = $&common
  echo iref_branch_{$label}_ua = $&reference
  echo gm_ref_{$label}_us = $&gmref
  echo ild_{$label}_ua = $&load
end
.endc
.end
