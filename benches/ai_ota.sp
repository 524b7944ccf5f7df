* ai_ota: one OTA at the code 16 tail, loaded as in the gyrator
* The tail reference is the replica stack of active_inductor, at the typical vcm from the bias block.
* 49 uA gives the 0.88 mA tail that dac_codes reads at phase code 16 (tt), and vcm is its 0.77 V.
.param itail=49u vcmlevel=0.77

vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vcm vcm 0 {vcmlevel}

* tail bias, the same replica stack as in active_inductor
iref vdd vbn {itail}
xdiodecas vbn vcm vbnmid 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdiode vbnmid vbn 0 0 sg13_lv_nmos w=15u l=0.5u ng=3 as=2.175p ad=2.175p ps=15.87u pd=15.87u

* transconductance, output held at 0.6 V
vin in 0 dc {vcmlevel} ac 1
xgm in vcm outa vbn vddg 0 ota
vhold outa 0 {vcmlevel}

* output admittance alone
xgo vcm vcm outb vbn vdd 0 ota
vdrive outb 0 dc {vcmlevel} ac 1

* output admittance with the input of the next OTA on it
xload vcm vcm outc vbn vdd 0 ota
vdrivec outc 0 dc {vcmlevel} ac 1
xnext vcm outc nextout vbn vdd 0 ota
vnext nextout 0 {vcmlevel}

* input admittance of the non-inverting input, output held
vinp inp 0 dc {vcmlevel} ac 1
xin inp vcm outd vbn vdd 0 ota
vholdd outd 0 {vcmlevel}

.control
op
let idd = -i(vddg)*1e3
let vtail = v(xgm.tail)
let vdiode = v(xgm.d1)
let vds_pair = vdiode - vtail
echo idd_ma = $&idd
echo vtail_v = $&vtail
echo vdiode_v = $&vdiode
echo vds_pair_v = $&vds_pair

ac lin 1 1e6 1e6
let gm0 = real(i(vhold))
let go0 = -real(i(vdrive))
let gain0 = 20*log10(gm0/go0)
let gm0ms = gm0*1e3
let go0us = go0*1e6
echo gm_ms_dc = $&gm0ms
echo go_us_dc = $&go0us
echo gain_db_dc = $&gain0

ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
let gm = i(vhold)
let yo = -i(vdrive)
let yl = -i(vdrivec)
let yi = -i(vinp)
let gmms = mag(gm)*1e3
let exph = -180/pi*cph(gm)
let av = gm/yl
let avdb = 20*log10(mag(av))
let avph = -180/pi*cph(av) - 90
let gous = real(yo)*1e6
let coff = imag(yo)/w0*1e15
let clff = imag(yl)/w0*1e15
let giu = real(yi)*1e6
let ciff = imag(yi)/w0*1e15
echo gm_ms_2g44 = $&gmms
echo excess_phase_deg_2g44 = $&exph
echo gain_db_2g44 = $&avdb
echo gain_excess_phase_deg_2g44 = $&avph
echo go_us_2g44 = $&gous
echo cout_ff = $&coff
echo cload_ff = $&clff
echo gin_us_2g44 = $&giu
echo cin_ff = $&ciff
.endc
.end
