* active inductor alone at x, biased by the macro's own DACs and mirrors
xinductor x y vcm itail vdd 0 active_inductor
xgain y vcm igain vdd 0 negative_conductance
xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias

* circulator load diode, as in the ring
xmdiode ild ild vddhv vddhv sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* wire estimate of the top level
cwx x 0 3f

* supplies
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}

* unit AC current into x
* Nothing else hangs on x, so the impedance there is the inductor's own, with its self-resonance.
iinjectx 0 x dc 0 ac 1

* bias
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
