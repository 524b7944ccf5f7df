* trim_dac: 5-bit current-steering sink, thermometer-decoded, with sinks graded in ratio
.subckt trim_dac t0 t1 t2 t3 t4 iout vbu vdd vss

* cascode rail for the on switches, two diodes fed from vbu
xrailsink railref vbu vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; two units
xrailref railref railref vdd vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrailcopy rail railref vdd vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrailtop rail rail railmid vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrailbottom railmid railmid vss vss sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcrail rail vss cap_cmim w=10u l=10u

* input buffers
xninb0 bn0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpinb0 bn0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnib0 b0 bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpib0 b0 bn0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xninb1 bn1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpinb1 bn1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnib1 b1 bn1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpib1 b1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xninb2 bn2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpinb2 bn2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnib2 b2 bn2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpib2 b2 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xninb3 bn3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpinb3 bn3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnib3 b3 bn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpib3 b3 bn3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xninb4 bn4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpinb4 bn4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnib4 b4 bn4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpib4 b4 bn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* column thermometer from b2 b1 b0, active high
xncolnor1a cn1 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnor1b cn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnor1c cn1 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcolnor1a colnor1m1 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnor1b colnor1m2 b1 colnor1m1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnor1c cn1 b2 colnor1m2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol1 c1 cn1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol1 c1 cn1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncolnor2a cn2 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnor2b cn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcolnor2a colnor2m b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnor2b cn2 b2 colnor2m vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol2 c2 cn2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol2 c2 cn2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncolaoi3a colaoi3n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolaoi3b cn3 b0 colaoi3n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolaoi3c cn3 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcolaoi3a colaoi3p b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolaoi3b colaoi3p b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolaoi3c cn3 b2 colaoi3p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol3 c3 cn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol3 c3 cn3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol4 c4 bn2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol4 c4 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncoloai5a cn5 b1 coloai5n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncoloai5b cn5 b0 coloai5n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncoloai5c coloai5n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcoloai5a coloai5p b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcoloai5b cn5 b0 coloai5p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcoloai5c cn5 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol5 c5 cn5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol5 c5 cn5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncolnand6a colnand6m b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnand6b cn6 b1 colnand6m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcolnand6a cn6 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnand6b cn6 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol6 c6 cn6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol6 c6 cn6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncolnand7a colnand7m1 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnand7b colnand7m2 b1 colnand7m1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xncolnand7c cn7 b0 colnand7m2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcolnand7a cn7 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnand7b cn7 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpcolnand7c cn7 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncol7 c7 cn7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpcol7 c7 cn7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* rows from b4 b3: r1 to r3 at or above the row, e0 to e2 on the row
xnrownor1a e0 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnrownor1b e0 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprownor1a rownor1m b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xprownor1b e0 b4 rownor1m vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnrow1 r1 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprow1 r1 e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnrownand3a rownand3m b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnrownand3b rn3 b3 rownand3m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprownand3a rn3 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xprownand3b rn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnrow3 r3 rn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprow3 r3 rn3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnrownor4a e1 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnrownor4b e1 bn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprownor4a rownor4m b4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xprownor4b e1 bn3 rownor4m vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnrownor5a e2 bn4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnrownor5b e2 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprownor5a rownor5m bn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xprownor5b e2 b3 rownor5m vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* offset, always steered to iout
xsinkoffset tapoffset vbu vss vss sg13_lv_nmos w=34u l=4u ng=34 as=4.93p ad=4.93p ps=43.86u pd=43.86u ; 34 units set code 0
xonoffset iout rail tapoffset vss sg13_lv_nmos w=34u l=0.3u ng=34 as=4.93p ad=4.93p ps=43.86u pd=43.86u

* graded sinks
* Sink k holds 34 units times r^(k-1) (r - 1), r = (65/34)^(1/31), so every code raises the current,
* and lowers L, by the same 2.1%. Sink k is steered to iout once the code reaches k. The code is
* split into a row (b4 b3) and a column (b2 b1 b0), and each sink decodes its own off drive as
* not(row above, or this row and column at least k).

* sink 1
xndec1a dec1n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec1b off1 c1 dec1n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec1c off1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec1a dec1p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec1b dec1p c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec1c off1 r1 dec1p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon1 on1 off1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon1 on1 off1 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink1 tap1 vbu vss vss sg13_lv_nmos w=0.72u l=4u as=0.2088p ad=0.2088p ps=2.02u pd=2.02u
xon1 iout on1 tap1 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff1 vdd off1 tap1 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 2
xndec2a dec2n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec2b off2 c2 dec2n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec2c off2 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec2a dec2p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec2b dec2p c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec2c off2 r1 dec2p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon2 on2 off2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon2 on2 off2 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink2 tap2 vbu vss vss sg13_lv_nmos w=0.735u l=4u as=0.2131p ad=0.2131p ps=2.05u pd=2.05u
xon2 iout on2 tap2 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff2 vdd off2 tap2 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 3
xndec3a dec3n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec3b off3 c3 dec3n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec3c off3 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec3a dec3p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec3b dec3p c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec3c off3 r1 dec3p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon3 on3 off3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon3 on3 off3 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink3 tap3 vbu vss vss sg13_lv_nmos w=0.75u l=4u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
xon3 iout on3 tap3 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff3 vdd off3 tap3 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 4
xndec4a dec4n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec4b off4 c4 dec4n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec4c off4 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec4a dec4p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec4b dec4p c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec4c off4 r1 dec4p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon4 on4 off4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon4 on4 off4 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink4 tap4 vbu vss vss sg13_lv_nmos w=0.765u l=4u as=0.2218p ad=0.2218p ps=2.11u pd=2.11u
xon4 iout on4 tap4 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff4 vdd off4 tap4 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 5
xndec5a dec5n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec5b off5 c5 dec5n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec5c off5 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec5a dec5p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec5b dec5p c5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec5c off5 r1 dec5p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon5 on5 off5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon5 on5 off5 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink5 tap5 vbu vss vss sg13_lv_nmos w=0.78u l=4u as=0.2262p ad=0.2262p ps=2.14u pd=2.14u
xon5 iout on5 tap5 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff5 vdd off5 tap5 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 6
xndec6a dec6n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec6b off6 c6 dec6n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec6c off6 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec6a dec6p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec6b dec6p c6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec6c off6 r1 dec6p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon6 on6 off6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon6 on6 off6 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink6 tap6 vbu vss vss sg13_lv_nmos w=0.795u l=4u as=0.2306p ad=0.2306p ps=2.17u pd=2.17u
xon6 iout on6 tap6 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff6 vdd off6 tap6 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 7
xndec7a dec7n e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec7b off7 c7 dec7n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec7c off7 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec7a dec7p e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec7b dec7p c7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec7c off7 r1 dec7p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon7 on7 off7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon7 on7 off7 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink7 tap7 vbu vss vss sg13_lv_nmos w=0.815u l=4u as=0.2364p ad=0.2364p ps=2.21u pd=2.21u
xon7 iout on7 tap7 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff7 vdd off7 tap7 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 8
xnrowbuf8 t8x e0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprowbuf8 t8x e0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xndrv8 off8 t8x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdrv8 off8 t8x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon8 on8 off8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon8 on8 off8 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink8 tap8 vbu vss vss sg13_lv_nmos w=0.83u l=4u as=0.2407p ad=0.2407p ps=2.24u pd=2.24u
xon8 iout on8 tap8 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff8 vdd off8 tap8 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 9
xndec9a dec9n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec9b off9 c1 dec9n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec9c off9 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec9a dec9p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec9b dec9p c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec9c off9 b4 dec9p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon9 on9 off9 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon9 on9 off9 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink9 tap9 vbu vss vss sg13_lv_nmos w=0.85u l=4u as=0.2465p ad=0.2465p ps=2.28u pd=2.28u
xon9 iout on9 tap9 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff9 vdd off9 tap9 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 10
xndec10a dec10n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec10b off10 c2 dec10n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec10c off10 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec10a dec10p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec10b dec10p c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec10c off10 b4 dec10p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon10 on10 off10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon10 on10 off10 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink10 tap10 vbu vss vss sg13_lv_nmos w=0.865u l=4u as=0.2508p ad=0.2508p ps=2.31u pd=2.31u
xon10 iout on10 tap10 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff10 vdd off10 tap10 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 11
xndec11a dec11n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec11b off11 c3 dec11n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec11c off11 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec11a dec11p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec11b dec11p c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec11c off11 b4 dec11p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon11 on11 off11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon11 on11 off11 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink11 tap11 vbu vss vss sg13_lv_nmos w=0.885u l=4u as=0.2566p ad=0.2566p ps=2.35u pd=2.35u
xon11 iout on11 tap11 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff11 vdd off11 tap11 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 12
xndec12a dec12n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec12b off12 c4 dec12n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec12c off12 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec12a dec12p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec12b dec12p c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec12c off12 b4 dec12p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon12 on12 off12 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon12 on12 off12 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink12 tap12 vbu vss vss sg13_lv_nmos w=0.905u l=4u as=0.2625p ad=0.2625p ps=2.39u pd=2.39u
xon12 iout on12 tap12 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff12 vdd off12 tap12 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 13
xndec13a dec13n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec13b off13 c5 dec13n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec13c off13 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec13a dec13p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec13b dec13p c5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec13c off13 b4 dec13p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon13 on13 off13 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon13 on13 off13 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink13 tap13 vbu vss vss sg13_lv_nmos w=0.925u l=4u as=0.2682p ad=0.2682p ps=2.43u pd=2.43u
xon13 iout on13 tap13 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff13 vdd off13 tap13 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 14
xndec14a dec14n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec14b off14 c6 dec14n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec14c off14 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec14a dec14p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec14b dec14p c6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec14c off14 b4 dec14p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon14 on14 off14 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon14 on14 off14 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink14 tap14 vbu vss vss sg13_lv_nmos w=0.94u l=4u as=0.2726p ad=0.2726p ps=2.46u pd=2.46u
xon14 iout on14 tap14 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff14 vdd off14 tap14 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 15
xndec15a dec15n e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec15b off15 c7 dec15n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec15c off15 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec15a dec15p e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec15b dec15p c7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec15c off15 b4 dec15p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon15 on15 off15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon15 on15 off15 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink15 tap15 vbu vss vss sg13_lv_nmos w=0.96u l=4u as=0.2784p ad=0.2784p ps=2.5u pd=2.5u
xon15 iout on15 tap15 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff15 vdd off15 tap15 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 16
xnrowbuf16 t16x bn4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprowbuf16 t16x bn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xndrv16 off16 t16x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdrv16 off16 t16x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon16 on16 off16 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon16 on16 off16 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink16 tap16 vbu vss vss sg13_lv_nmos w=0.985u l=4u as=0.2856p ad=0.2856p ps=2.55u pd=2.55u
xon16 iout on16 tap16 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff16 vdd off16 tap16 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 17
xndec17a dec17n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec17b off17 c1 dec17n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec17c off17 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec17a dec17p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec17b dec17p c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec17c off17 r3 dec17p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon17 on17 off17 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon17 on17 off17 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink17 tap17 vbu vss vss sg13_lv_nmos w=1.005u l=4u as=0.2914p ad=0.2914p ps=2.59u pd=2.59u
xon17 iout on17 tap17 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff17 vdd off17 tap17 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 18
xndec18a dec18n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec18b off18 c2 dec18n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec18c off18 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec18a dec18p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec18b dec18p c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec18c off18 r3 dec18p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon18 on18 off18 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon18 on18 off18 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink18 tap18 vbu vss vss sg13_lv_nmos w=1.025u l=4u as=0.2972p ad=0.2972p ps=2.63u pd=2.63u
xon18 iout on18 tap18 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff18 vdd off18 tap18 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 19
xndec19a dec19n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec19b off19 c3 dec19n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec19c off19 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec19a dec19p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec19b dec19p c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec19c off19 r3 dec19p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon19 on19 off19 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon19 on19 off19 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink19 tap19 vbu vss vss sg13_lv_nmos w=1.045u l=4u as=0.303p ad=0.303p ps=2.67u pd=2.67u
xon19 iout on19 tap19 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff19 vdd off19 tap19 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 20
xndec20a dec20n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec20b off20 c4 dec20n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec20c off20 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec20a dec20p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec20b dec20p c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec20c off20 r3 dec20p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon20 on20 off20 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon20 on20 off20 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink20 tap20 vbu vss vss sg13_lv_nmos w=1.07u l=4u as=0.3103p ad=0.3103p ps=2.72u pd=2.72u
xon20 iout on20 tap20 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff20 vdd off20 tap20 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 21
xndec21a dec21n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec21b off21 c5 dec21n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec21c off21 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec21a dec21p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec21b dec21p c5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec21c off21 r3 dec21p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon21 on21 off21 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon21 on21 off21 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink21 tap21 vbu vss vss sg13_lv_nmos w=1.09u l=4u as=0.3161p ad=0.3161p ps=2.76u pd=2.76u
xon21 iout on21 tap21 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff21 vdd off21 tap21 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 22
xndec22a dec22n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec22b off22 c6 dec22n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec22c off22 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec22a dec22p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec22b dec22p c6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec22c off22 r3 dec22p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon22 on22 off22 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon22 on22 off22 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink22 tap22 vbu vss vss sg13_lv_nmos w=1.115u l=4u as=0.3233p ad=0.3233p ps=2.81u pd=2.81u
xon22 iout on22 tap22 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff22 vdd off22 tap22 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 23
xndec23a dec23n e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec23b off23 c7 dec23n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec23c off23 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec23a dec23p e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec23b dec23p c7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec23c off23 r3 dec23p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon23 on23 off23 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon23 on23 off23 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink23 tap23 vbu vss vss sg13_lv_nmos w=1.14u l=4u as=0.3306p ad=0.3306p ps=2.86u pd=2.86u
xon23 iout on23 tap23 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff23 vdd off23 tap23 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 24
xnrowbuf24 t24x rn3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xprowbuf24 t24x rn3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xndrv24 off24 t24x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdrv24 off24 t24x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon24 on24 off24 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon24 on24 off24 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink24 tap24 vbu vss vss sg13_lv_nmos w=1.16u l=4u as=0.3364p ad=0.3364p ps=2.9u pd=2.9u
xon24 iout on24 tap24 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff24 vdd off24 tap24 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 25
xndec25a dec25m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec25b off25 c1 dec25m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec25a off25 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec25b off25 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon25 on25 off25 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon25 on25 off25 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink25 tap25 vbu vss vss sg13_lv_nmos w=1.185u l=4u as=0.3437p ad=0.3437p ps=2.95u pd=2.95u
xon25 iout on25 tap25 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff25 vdd off25 tap25 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 26
xndec26a dec26m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec26b off26 c2 dec26m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec26a off26 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec26b off26 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon26 on26 off26 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon26 on26 off26 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink26 tap26 vbu vss vss sg13_lv_nmos w=1.21u l=4u as=0.3509p ad=0.3509p ps=3u pd=3u
xon26 iout on26 tap26 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff26 vdd off26 tap26 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 27
xndec27a dec27m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec27b off27 c3 dec27m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec27a off27 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec27b off27 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon27 on27 off27 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon27 on27 off27 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink27 tap27 vbu vss vss sg13_lv_nmos w=1.235u l=4u as=0.3582p ad=0.3582p ps=3.05u pd=3.05u
xon27 iout on27 tap27 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff27 vdd off27 tap27 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 28
xndec28a dec28m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec28b off28 c4 dec28m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec28a off28 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec28b off28 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon28 on28 off28 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon28 on28 off28 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink28 tap28 vbu vss vss sg13_lv_nmos w=1.265u l=4u as=0.3669p ad=0.3669p ps=3.11u pd=3.11u
xon28 iout on28 tap28 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff28 vdd off28 tap28 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 29
xndec29a dec29m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec29b off29 c5 dec29m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec29a off29 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec29b off29 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon29 on29 off29 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon29 on29 off29 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink29 tap29 vbu vss vss sg13_lv_nmos w=1.29u l=4u as=0.3741p ad=0.3741p ps=3.16u pd=3.16u
xon29 iout on29 tap29 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff29 vdd off29 tap29 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 30
xndec30a dec30m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec30b off30 c6 dec30m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec30a off30 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec30b off30 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon30 on30 off30 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon30 on30 off30 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink30 tap30 vbu vss vss sg13_lv_nmos w=1.315u l=4u as=0.3813p ad=0.3813p ps=3.21u pd=3.21u
xon30 iout on30 tap30 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff30 vdd off30 tap30 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink 31
xndec31a dec31m r3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xndec31b off31 c7 dec31m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpdec31a off31 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdec31b off31 c7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnon31 on31 off31 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpon31 on31 off31 rail rail sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsink31 tap31 vbu vss vss sg13_lv_nmos w=1.345u l=4u as=0.39p ad=0.39p ps=3.27u pd=3.27u
xon31 iout on31 tap31 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff31 vdd off31 tap31 vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends trim_dac
