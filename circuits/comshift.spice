* comshift top level
.subckt comshift rfin rfout vvar iref t0 t1 t2 t3 t4 vdd vddhv vss

* reflective core
xcirculator rfin p2 rfout ild vddhv vss circulator
xvaractor p2 x vvar vss varactor
xinductor x vcm itail vdd vss active_inductor

* trim and bias
xdac t0 t1 t2 t3 t4 idac vbu vdd vss trim_dac
xbias iref ild idac itail vcm vbu vdd vddhv vss bias

* wire estimates, 0.1 fF/um over substrate
* rfin, 50 um to the macro edge
xwrfin rfin vss cparasitic c=5f
* rfout, 50 um to the macro edge
xwrfout rfout vss cparasitic c=5f
* p2, 40 um, circulator to varactor
xwp2 p2 vss cparasitic c=4f
* x, 30 um, varactor to inductor
xwx x vss cparasitic c=3f
* itail, 150 um, bias to inductor
xwitail itail vss cparasitic c=15f
* vcm, 150 um, bias to inductor
xwvcm vcm vss cparasitic c=15f
* ild, 200 um, bias to circulator
xwild ild vss cparasitic c=20f
* idac, 30 um, DAC to bias
xwidac idac vss cparasitic c=3f
* vbu, 50 um, bias to DAC
xwvbu vbu vss cparasitic c=5f
* vvar, 100 um from the macro edge
xwvvar vvar vss cparasitic c=10f
.ends comshift
