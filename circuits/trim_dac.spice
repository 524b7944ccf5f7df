* trim_dac: 5-bit binary current-steering sink for the inductor tail current
.subckt trim_dac t0 t1 t2 t3 t4 iout vbu vdd vss

* cascode rail for the on switches, two diodes fed from vbu
xrailsink railref vbu vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; two units
xrailref railref railref vdd vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrailcopy rail railref vdd vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrailtop rail rail railmid vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrailbottom railmid railmid vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcrail rail vss cap_cmim w=10u l=10u

* switch drives
xinvn0 off0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvp0 off0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufn0 on0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbufp0 on0 off0 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn1 off1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvp1 off1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufn1 on1 off1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbufp1 on1 off1 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn2 off2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvp2 off2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufn2 on2 off2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbufp2 on2 off2 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn3 off3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvp3 off3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufn3 on3 off3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbufp3 on3 off3 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn4 off4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvp4 off4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbufn4 on4 off4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbufp4 on4 off4 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* offset, always steered to iout
xsinkoffset tapoffset vbu vss vss sg13_lv_nmos w=34u l=4u ng=34 as=9.86p ad=9.86p ps=68.58u pd=68.58u ; 34 units, sets code 0 and the span
xonoffset iout rail tapoffset vss sg13_lv_nmos w=34u l=0.3u ng=34 as=9.86p ad=9.86p ps=68.58u pd=68.58u

* bit 0, 1 unit
xsink0_0 tap0 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; unit: 1.1 uA, long L for matching and rout
xon0 iout on0 tap0 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one 1 um finger a unit keeps every tap at one voltage
xoff0 vdd off0 tap0 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bit 1, 2 units
xsink1_0 tap1 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink1_1 tap1 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xon1 iout on1 tap1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xoff1 vdd off1 tap1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* bit 2, 4 units
xsink2_0 tap2 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink2_1 tap2 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink2_2 tap2 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink2_3 tap2 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xon2 iout on2 tap2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoff2 vdd off2 tap2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* bit 3, 8 units
xsink3_0 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_1 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_2 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_3 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_4 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_5 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_6 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3_7 tap3 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xon3 iout on3 tap3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xoff3 vdd off3 tap3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* bit 4, 16 units
xsink4_0 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_1 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_2 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_3 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_4 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_5 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_6 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_7 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_8 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_9 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_10 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_11 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_12 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_13 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_14 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4_15 tap4 vbu vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xon4 iout on4 tap4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xoff4 vdd off4 tap4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=4.64p ad=4.64p ps=32.58u pd=32.58u

.ends trim_dac
