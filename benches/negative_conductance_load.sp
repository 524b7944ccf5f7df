* negative_conductance_load: load resistance at x and at p2 against the gain code
.include $ROOT/circuits/active_inductor.spice

.param code=16 gain=16 vvar=0.6

* supplies and bias
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}
iiref 0 iref 20u
riref iref 0 1meg
ciref iref 0 0.5p
vvarsource vvar_src 0 {vvar}
rvvar vvar_src vvar 1k

* load blocks as in the macro
* The circulator's bias diode sits on ild, and vigain reads the gain current.
xvaractor p2 xv vvar 0 centre1 centre2 centre3 varactor
xwell1 centre1 0 cparasitic c=36f
xwell2 centre2 0 cparasitic c=24f
xwell3 centre3 0 cparasitic c=59f
vsense xv x dc 0
xinductor x y vcm itail vdd 0 active_inductor
xgain y vcm igainsense vdd 0 negative_conductance
vigain igain igainsense dc 0
xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias
xild ild ild vddhv vddhv sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* port 2 held near its DC level in the macro
* r_x is the series resistance of the inductor seen through vsense, r_load the whole load seen from p2.
vp2 p2 0 dc 1.8 ac 1

* codes through 1 kohm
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
set num_threads=1

* gain codes 0, 16 and 31 at phase code 16
foreach g 0 16 31
  alterparam gain = $g
  reset
  op
  let igain_ua = i(vigain)*1e6
  let vy_dc = v(y)
  let vx_dc = v(x)
  echo "igain_gain{$g}_ua = $&igain_ua"
  echo "vy_gain{$g}_v = $&vy_dc"
  echo "vx_gain{$g}_v = $&vx_dc"
  ac lin 1 2.44e9 2.44e9
  let zx = v(x)/i(vsense)
  let zl = v(p2)/(-i(vp2))
  let rx = real(zx)
  let xx = imag(zx)
  let rl = real(zl)
  let xl = imag(zl)
  echo "r_x_gain{$g}_ohm = $&rx"
  echo "x_x_gain{$g}_ohm = $&xx"
  echo "r_load_gain{$g}_ohm = $&rl"
  echo "x_load_gain{$g}_ohm = $&xl"
end
.endc
.end
