* circulator of the macro as a three-port at 50 ohm, biased by the macro's own mirrors
xcirculator rfin p2 rfout ild vddhv 0 circulator
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv 0 bias
xdac t0 t1 t2 t3 t4 idac vbu vdd 0 trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd 0 trim_dac

* load branch, cut off from port 2
* It stays in so that the bias block sees the same currents as in the macro. Its port-2 end is
* held at the circulator's DC level through 100 kohm.
xvaractor p2load x vvar 0 centre1 centre2 centre3 varactor
xwell1 centre1 0 cparasitic c=36f
xwell2 centre2 0 cparasitic c=24f
xwell3 centre3 0 cparasitic c=59f
xinductor x y vcm itail vdd 0 active_inductor
xgain y vcm igain vdd 0 negative_conductance
vhold p2hold 0 1.9
rhold p2hold p2load 100k

* wire estimates of the top level
* Port 2's own wire belongs to the load, as in the load one-port.
xwrfin rfin 0 cparasitic c=5f
xwrfout rfout 0 cparasitic c=5f
xwx x 0 cparasitic c=3f
xwitail itail 0 cparasitic c=15f
xwvcm vcm 0 cparasitic c=15f
xwild ild 0 cparasitic c=20f
xwidac idac 0 cparasitic c=3f
xwvbu vbu 0 cparasitic c=8f
xwidacgain idacgain 0 cparasitic c=3f
xwigain igain 0 cparasitic c=15f
xwvvar vvar 0 cparasitic c=10f

* supplies
vsupply vdd 0 {vdd}
vsupplyhv vddhv 0 {vddhv}

* ports, next stage 50 ohm with 100 fF
* Port 2 sits near 1.9 V DC, so its port is behind an ideal block.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cblock p2 p2port 1u
vport2 p2port 0 dc 0 ac 0 portnum 2 z0 50
vport3 rfout 0 dc 0 ac 0 portnum 3 z0 50
cnext rfout 0 100f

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
