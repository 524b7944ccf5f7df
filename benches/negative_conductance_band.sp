* negative_conductance_band: load resistance at x against frequency and the gain code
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

* R and X at x from 0.5 to 10 GHz, phase and gain codes 0, 16 and 31
foreach c 0 16 31
  foreach g 0 16 31
    alterparam code = $c
    alterparam gain = $g
    reset
    op
    let vtail = v(xgain.neg)
    let vfollow = v(xgain.follow)
    let vgate = v(igain)
    let ig = i(vigain)*1e6
    echo "op code $c gain $g: igain $&ig uA, vy $&v(y), vcm $&v(vcm), neg $&vtail, follow $&vfollow, vgs tail $&vgate"
    ac dec 40 0.5e9 10e9
    let rx = real(v(x)/i(vsense))
    let xx = imag(v(x)/i(vsense))
    meas ac r05 find rx at=0.5e9
    meas ac r1 find rx at=1e9
    meas ac r15 find rx at=1.5e9
    meas ac r244 find rx at=2.44e9
    meas ac x244 find xx at=2.44e9
    meas ac r4 find rx at=4e9
    meas ac r6 find rx at=6e9
    meas ac r10 find rx at=10e9
    echo "rx code $c gain $g: 0.5G $&r05 1G $&r1 1.5G $&r15 2.44G $&r244 (X $&x244) 4G $&r4 6G $&r6 10G $&r10"
  end
end
.endc
.end
