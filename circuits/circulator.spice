* three-nMOS active circulator, 3.3 V ring
.subckt circulator rfin p2 rfout ild vddhv vss

* Every MOS is drawn with 5 um fingers. Junctions: as = ad = 0.19 um x W, ps = pd = W + ng x 0.38 um.
* The ring transistors are split into 40 um cells, each with its own gate contact. The kit model
* gives every instance a gate resistance that does not shrink with ng, so one 640 um instance
* loses a fifth of its gm at 2.4 GHz.

* M1, gate on port 1: source follower for 1 to 2, common gate for 2 to 3. 280 um at 4.8 mA
xm1_1 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_2 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_3 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_4 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_5 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_6 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm1_7 drain1 port1 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u

* M2, gate on port 2: follower for 2 to 3, common gate for 3 to 1.
* Weakest branch (200 um, 2.2 mA) so that S13 stays below -10 dB
xm2_1 drain2 p2 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm2_2 drain2 p2 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm2_3 drain2 p2 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm2_4 drain2 p2 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm2_5 drain2 p2 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u

* M3, gate on port 3: common gate for 1 to 2, follower for 3 to 1. 240 um at 3.0 mA
xm3_1 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm3_2 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm3_3 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm3_4 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm3_5 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xm3_6 drain3 port3 source vss sg13_hv_nmos w=40u l=0.45u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u

* feedback resistors, drain to own gate (also the gate bias)
* RF1 280 ohm cancels the M1 common-source leak into port 3
xrf1 drain1 port1 vss rppd w=4u l=4.07u b=0
* RF2 68 ohm and RF3 51 ohm set the port 2 and port 3 match
xrf2 drain2 p2 vss rppd w=10u l=2.37u b=0
xrf3 drain3 port3 vss rppd w=10u l=1.70u b=0

* shared source resistor, 76 ohm, 10 mA, 20 um wide for the current
xrs source vss vss rppd w=20u l=5.55u b=0

* ring coupling: M1 to port 3, M2 to port 1, M3 to port 2
* CF1 is small on purpose. At 0.71 pF it puts the null of the 1 to 3 leak at 2.4 GHz,
* and 1.2 pF already loses 5 dB of isolation. CF2, CF3, Cb1 and Cb3 are 10 pF, because
* with all four at 5 pF each pass loses another 0.9 dB.
xcf1 drain1 port3 cap_cmim w=21.8u l=21.8u
xcf2 drain2 port1 cap_cmim w=81.6u l=81.6u
xcf3 drain3 p2 cap_cmim w=81.6u l=81.6u

* DC blocks at the 50 ohm ports
xcb1 rfin port1 cap_cmim w=81.6u l=81.6u
xcb3 port3 rfout cap_cmim w=81.6u l=81.6u

* load bias: 100 uA diode at 10 uA/um, loads mirror it 1:48, 1:22 and 1:30
xmdiode ild ild vddhv vddhv sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* Each load gate has its own 5 kohm and 1 pF filter, to avoid coupling the three drains
* through the load gate-drain capacitance and a shared bias line.
xrg1 ild loadgate1 vss rppd w=1u l=19.1u b=0
xrg2 ild loadgate2 vss rppd w=1u l=19.1u b=0
xrg3 ild loadgate3 vss rppd w=1u l=19.1u b=0
xcg1 loadgate1 vddhv cap_cmim w=25.8u l=25.8u
xcg2 loadgate2 vddhv cap_cmim w=25.8u l=25.8u
xcg3 loadgate3 vddhv cap_cmim w=25.8u l=25.8u

* drain loads, 20 um cells at 10 uA/um, saturated with about 1 V across at 2.97 V
* M1 load, 24 cells, 4.8 mA
xml1_1 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_2 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_3 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_4 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_5 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_6 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_7 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_8 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_9 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_10 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_11 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_12 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_13 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_14 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_15 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_16 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_17 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_18 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_19 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_20 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_21 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_22 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_23 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml1_24 drain1 loadgate1 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u

* M2 load, 11 cells, 2.2 mA
xml2_1 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_2 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_3 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_4 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_5 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_6 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_7 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_8 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_9 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_10 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml2_11 drain2 loadgate2 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u

* M3 load, 15 cells, 3.0 mA
xml3_1 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_2 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_3 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_4 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_5 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_6 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_7 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_8 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_9 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_10 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_11 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_12 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_13 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_14 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xml3_15 drain3 loadgate3 vddhv vddhv sg13_hv_pmos w=20u l=0.45u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u

.ends circulator
