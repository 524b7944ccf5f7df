* bias_temp: tail current, vcm and reference over temperature at code 16

* supplies and references
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 0.5p

* code 16
vbit0 drive0 0 0
vbit4 drive4 0 {vdd}
rbit0 drive0 t0 1k
rbit1 drive0 t1 1k
rbit2 drive0 t2 1k
rbit3 drive0 t3 1k
rbit4 drive4 t4 1k

xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu vdd vddhv 0 bias

* inductor diode stand-in and circulator load
vtailsense itail taildiode 0
xtaildiode taildiode taildiode 0 0 sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
bild ildsource 0 v = max(v(vddhv) - 0.9, 0)
vildsense ild ildsource 0

.control
let tail = 0
let reference = 0
let gmref = 0
let gmdiode = 0
let common = 0
let load = 0
let nominal = 0
let supplied = 0

* at the corner temperature
op
let tail = i(vtailsense)*1e6
let reference = @n.xbias.xref1.nsg13_lv_nmos[ids]*1e6
let gmref = @n.xbias.xref1.nsg13_lv_nmos[gm]*1e6
let common = v(vcm)
let load = -i(vildsense)*1e6
echo itail_ua = $&tail
echo vcm_v = $&common
echo iref_branch_ua = $&reference
echo gm_ref_us = $&gmref
echo ild_ua = $&load

* supply at 90 and 110 percent
let nominal = v(vdd)
let supplied = 0.9*nominal
alter vsupply dc = $&supplied
alter vbit4 dc = $&supplied
op
let tail = i(vtailsense)*1e6
echo itail_vdd_low_ua = $&tail
let supplied = 1.1*nominal
alter vsupply dc = $&supplied
alter vbit4 dc = $&supplied
op
let tail = i(vtailsense)*1e6
echo itail_vdd_high_ua = $&tail
alter vsupply dc = $&nominal
alter vbit4 dc = $&nominal

* fixed temperatures
foreach celsius -40 27 85
  option temp = $celsius
  op
  let tail = i(vtailsense)*1e6
  let reference = @n.xbias.xref1.nsg13_lv_nmos[ids]*1e6
  let gmref = @n.xbias.xref1.nsg13_lv_nmos[gm]*1e6
  let gmdiode = @n.xtaildiode.nsg13_lv_nmos[gm]*1e6
  let common = v(vcm)
  let load = -i(vildsense)*1e6
  set label = $celsius
  if $celsius < 0
    set label = m40
  end
  echo itail_{$label}_ua = $&tail
  echo vcm_{$label}_v = $&common
  echo iref_branch_{$label}_ua = $&reference
  echo gm_ref_{$label}_us = $&gmref
  echo gm_taildiode_{$label}_us = $&gmdiode
  echo ild_{$label}_ua = $&load
end
.endc
.end
