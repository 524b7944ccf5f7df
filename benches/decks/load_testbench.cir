* LC load alone, biased by the macro's own DACs and mirrors, seen from port 2 and from x
xvaractor p2 x vvar 0 centre1 centre2 centre3 varactor
xwell1 centre1 0 cparasitic c=36f
xwell2 centre2 0 cparasitic c=24f
xwell3 centre3 0 cparasitic c=59f
xinductor x y vcm itail vdd 0 active_inductor
xgain y vcm igain vdd 0 negative_conductance
xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias

* circulator load diode, as in the ring
xmdiode ild ild vddhv vddhv sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* wire estimates of the top level
cwp2 p2 0 4f
cwx x 0 3f

* supplies
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}

* unit AC currents into port 2 or x; port 2 held at its DC level through 100 kohm
* A current probe leaves the other node open, so x's self-resonance includes the varactor network.
vport2 p2dc 0 1.9
rport2 p2dc p2 100k
iinjectp2 0 p2 dc 0 ac {inp2}
iinjectx 0 x dc 0 ac {inx}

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
