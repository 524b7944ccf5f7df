* comshift top level
.subckt comshift rfin rfout vvar iref t0 t1 t2 t3 t4 g0 g1 g2 g3 g4 vdd vddhv vss

* reflective core
xcirculator rfin p2 rfout ild vddhv vss circulator
xvaractor p2 x vvar vss centre1 centre2 centre3 varactor
xinductor x y vcm itail vdd vss active_inductor
xgain y vcm igain vdd vss negative_conductance

* n-well junctions of the varactor pairs
* Zero-bias estimates from the drawn wells, with the area and sidewall coefficients of the kit's
* deep n-well diode. With that diode model in their place the load deck's operating point failed
* at ss_cold.
xwell1 centre1 vss cparasitic c=36f
xwell2 centre2 vss cparasitic c=24f
xwell3 centre3 vss cparasitic c=59f

* trim and bias
xdac t0 t1 t2 t3 t4 idac vbu vdd vss trim_dac
xdacgain g0 g1 g2 g3 g4 idacgain vbu vdd vss trim_dac
xbias iref ild idac itail vcm vbu idacgain igain vdd vddhv vss bias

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
* vbu, 80 um, bias to both DACs
xwvbu vbu vss cparasitic c=8f
* idacgain, 30 um, gain DAC to bias
xwidacgain idacgain vss cparasitic c=3f
* igain, 150 um, bias to the gain cell
xwigain igain vss cparasitic c=15f
* vvar, 100 um from the macro edge
xwvvar vvar vss cparasitic c=10f
.ends comshift
