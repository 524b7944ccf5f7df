* circulator alone as a three-port at 50 ohm

vhv vddhv 0 dc {vddhv}
ild ild 0 dc 100u

xdut rfin p2 rfout ild vddhv 0 circulator

* port 2 sits near 1.8 V DC, so its port is behind an ideal block
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cblk p2 p2port 1u
vp2 p2port 0 dc 0 ac 0 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 0 portnum 3 z0 50

* next stage
cnext rfout 0 100f

.control
op
let idd_ma = -i(vhv)*1e3
let p2_dc_v = v(p2)
let src_dc_v = v(xdut.source)
let p1_dc_v = v(xdut.port1)
let p3_dc_v = v(xdut.port3)
let load_vsg_v = v(vddhv)-v(ild)
let load1_vsd_v = v(vddhv)-v(xdut.drain1)
let load2_vsd_v = v(vddhv)-v(xdut.drain2)
let load3_vsd_v = v(vddhv)-v(xdut.drain3)
echo "idd_ma = $&idd_ma"
echo "p2_dc_v = $&p2_dc_v"
echo "p1_dc_v = $&p1_dc_v"
echo "p3_dc_v = $&p3_dc_v"
echo "src_dc_v = $&src_dc_v"
echo "load_vsg_v = $&load_vsg_v"
echo "load1_vsd_v = $&load1_vsd_v"
echo "load2_vsd_v = $&load2_vsd_v"
echo "load3_vsd_v = $&load3_vsd_v"

* 51 points put 2.44 GHz on the grid
sp lin 51 1G 5G
let s21db = db(S_2_1)
let s32db = db(S_3_2)
let s31db = db(S_3_1)
let s13db = db(S_1_3)
let s12db = db(S_1_2)
let s23db = db(S_2_3)
let s11db = db(S_1_1)
let s22db = db(S_2_2)
let s33db = db(S_3_3)
let s21ph = cph(S_2_1)*180/pi
let s32ph = cph(S_3_2)*180/pi
let s31ph = cph(S_3_1)*180/pi
meas sp s21_db find s21db at=2.44e9
meas sp s32_db find s32db at=2.44e9
meas sp s31_db find s31db at=2.44e9
meas sp s13_db find s13db at=2.44e9
meas sp s12_db find s12db at=2.44e9
meas sp s23_db find s23db at=2.44e9
meas sp s11_db find s11db at=2.44e9
meas sp s22_db find s22db at=2.44e9
meas sp s33_db find s33db at=2.44e9
meas sp s21_deg find s21ph at=2.44e9
meas sp s32_deg find s32ph at=2.44e9
meas sp s31_deg find s31ph at=2.44e9
meas sp s13_worst_db max s13db
meas sp s11_worst_db max s11db from=2.4e9 to=2.48e9
meas sp s21_min_db min s21db from=2.4e9 to=2.48e9
meas sp s32_min_db min s32db from=2.4e9 to=2.48e9

* the 80 MHz grid above has only 2.44 GHz inside the band, so the band edges get a sweep of their own
sp lin 9 2.40G 2.48G
let s11band = db(S_1_1)
meas sp s11_band_db max s11band
.endc

.end
