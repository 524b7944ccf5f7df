Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
that showed them; "tt" is the typical corner of the signoff configuration.

Circulator
----------

**Each pass loses about 5.9 dB.** The first cut at 10.2 mA from 3.3 V gives S21 of -5.87 dB and
S32 of -5.86 dB at 2.44 GHz (``circulator_sp``, tt), against the plan's -1.0 dB. A nodal model of the
ring, fitted to the kit's device data within 0.3 dB, shows where it goes. Ideal transistors reach
-1.0 dB a pass only while S13 is free; holding S13 to -10.5 dB costs 2 dB, because M2 carries both
the 2 to 3 pass and the 3 to 1 leak. The gate and drain capacitance of sg13_hv_nmos at minimum L
costs another 2.5 dB, and more current does not buy it back (-6.2 dB at 7 mA, -5.5 dB at 15 mA).
No fix yet. The macro's S31 sits near -12 dB with a nearly lossless load, so the s31 row stays
pending with its measured value.

**Wide single instances lose gm at 2.44 GHz.** A 640 um device lost 22% of Re(Y21) between
100 MHz and 2.44 GHz, and Re(Y11) grew with the width of each instance whatever its finger count.
The kit adds one gate resistance for each instance. The ring is built from 40 um cells, each its
own instance, and the layout must keep them so.

**Short rppd resistors came out 35 ohm high.** The kit adds about 70/w ohm (w in um) of end
resistance, which the sheet resistance alone misses. Feedback resistors are now sized with
R = 260 l/(w + 0.006) + 70/w and drawn 10 um wide below 150 ohm.

**S13 broke its limit at ss_cold.** The first cut reached -9.85 dB at ss_cold, where gm is
higher. Refitting for -11.2 dB in the nodal model gave -11.5 dB at tt and -10.7 dB at ss_cold for
0.1 dB of transmission.

**The port-2 match stops near -15 dB.** The circulator's Z22 is about 40 - j13 ohm at tt and its
imaginary part stays between -12 and -21 ohm from 0.5 to 4.5 GHz, about 7 mS of shunt susceptance.
With that susceptance S22 cannot beat about -15.1 dB whatever the real part, and no combination of
the kit's resistors and MIM capacitors cancels it. Sensitivity runs, 300 random points at tt and three
coordinate searches over all four corners (``circulator_sp``) moved the imaginary part by 0.5 ohm a
step at most, and the best all-corner S22 of -19.6 dB cost the worst pass 7.7 dB. Two more load cells
a branch, from the power left, bought 0.1 dB a pass. The circulator was left as it is, so port 2
stays at -14.2 to -15.7 dB over the corners against the -20 dB of the plan.

**The circulator's own S11 stops near -8 dB at the slow corners.** The extracted circulator alone
reads -8.2 dB at tt, -7.4 at ss_hot, -9.2 at ff_cold and -7.9 at ss_cold at 2.44 GHz
(``circulator_sp``), against the project row's -9 dB. Port 1 looks like about 10 mS in parallel with
0.59 pF at ss_hot, and most of that capacitance is the M1 gate and the M2 drain. Three attempts were
recorded, each drawn or run on the extracted circulator:

1. RF1 from 280 to 225 ohm (more conductance at port 1), CF1 from 0.71 to 0.77 pF to move the 1 to 3
   null back, RF2 from 68 to 66 ohm: -8.75, -7.95, -9.75 and -8.43 dB at tt, ss_hot, ff_cold and
   ss_cold.
2. The same with CF2's and CF3's bottom plates turned onto the drains, drawn, DRC and LVS clean:
   -8.71, -7.90, -9.71 and -8.39 dB, with S21 and S32 within 0.15 dB of before and S13 at most
   -10.56 dB. Port 1's capacitance to VSS fell from 137 to 88.5 fF and S11 moved by 0.05 dB, because
   the 10 pF blocks (6.5 ohm) make drain2, port1 and rfin one node at RF. The same held when 62 fF a
   plate was moved by hand in the extracted netlist.
3. RF1 at 200 ohm with CF1 at 0.80 pF, in the extracted netlist only: -8.96 dB at tt and -8.14 at
   ss_hot, with S31 of the circulator at -25.3 dB at tt and -24.2 at ff_cold.

A search of about 160 points over RF1 to RF3, CF1 to CF3, Cb1 and RS, holding the passes within
0.15 dB, S13 at -10.5 dB and the circulator's S31 at -25.3 dB, found no better than -8.08 dB at
ss_hot. Lowering RF2 and RF3 to about 0.6 of their values reaches -9.4 dB but costs 9 dB of S31 and
3 to 4 dB of S12 and S23, which weakens the circulator. The second attempt was then run in the
macro, and the admittance deck at ss_cold found no operating point (trouble at the M3 load's gate
filter), where the present circulator converges. The circulator stays as it is, the row
circulator_s11 stays pending, and the drawn second attempt is kept on the branch circulator-s11.
Closing the last decibel needs more gm at port 1, that is more current, or an inductive match, and
the kit has no inductor model.

**S11 also fails on a fast die at 85 C.** No locked corner pairs fast process with 85 C, so the case
was missing from every signoff run. With best-case passives and the high supplies, the macro's S11
rises above -7 dB in the 2.40 to 2.48 GHz band there. We take it to be the cause above, since the
port-1 match rests on M1's gm and gm falls with temperature on every die, but this was not run down
further. No fix yet. The row s11 lists the case, and the fix is the one that the circulator's own
S11 needs.

Gain cell and S31
-----------------

**S31 attempts.** Every attempt is listed with the S31 range over V_VAR 0 to 1.2 V from ``sp``,
with both codes held.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain cell at y
     - Corner
     - S31
     - Held codes
   * - first cut
     - half pair 24/24 um, tail twice the gain current
     - tt
     - -14.15 to -9.08 dB
     - 15, 31
   * - 1
     - pair 32/32 um, tail 3 times
     - tt
     - -11.84 to -0.11 dB
     - 21, 31
   * - 2
     - pair 40/40 um, tail 2.5 times
     - tt, ff_cold
     - -12.06 to -1.15 dB at tt, -8.31 to +9.78 dB at ff_cold and unstable
     - 26, 31 at tt
   * - 3a
     - band-limited source-coupled half pair, 40 um, reference fixed at the design's own code 16
     - tt, ff_cold
     - -8.1 to -2.8 dB at tt (range 174 degrees, K 2.9), but K -0.38 to -0.73 at ff_cold from gain
       code 8 up
     - hand runs of the sp deck
   * - 3b
     - the same at 16 um with a 37.5 fF pad at y (kept)
     - tt, ff_cold
     - -26.3 to -16.5 dB at tt, -18.7 to -12.0 dB at ff_cold, stable at both (K 3.89 and 3.67)
     - 16, 31 at tt, 6, 31 at ff_cold

Attempt 2 oscillated at ff_cold: S11 reached +23 dB and K -0.94, because at -40 C gain code 31
drives the load's resistance below -Re(Z22), about -40 ohm. Two terms keep the row short. At the
ends of the tuning range the load sits far from resonance, its reflection is near unity, and S31 is
the two circulator passes alone, about -11.8 dB. And the trim reference of the first cut no longer
put the load at resonance at V_VAR 0.6 V (\|S31\| -7.7 dB there, the peak of -1.15 dB at 1.2 V), so the
gain step ran to code 31 at every corner.

Attempt 3 band-limited the cell (split tails joined through 150 fF, so it fades below about 1 GHz)
and biased its common gate from a divider at 0.6 VDD for tail headroom. At full strength it met the
S31 window at tt but went unstable at ff_cold, because the fast die trims to phase codes 3 to 6,
where the OTAs' gm is low and the cell's effect at x, which goes as 1/(gm1 gm2), is up to three times
stronger. The kept size is stable at tt and ff_cold and meets admittance_x at tt (+1.36 mS, from
-15.3), but it cancels too little of the inductor's own loss (+31 ohm at x at tt, +24 at ff_cold and
+49 at ss_hot with the cell's AC action off), and the gain DAC spans only 1.9 times its current, about
15 ohm. About 20 ohm more net negative resistance at tt is missing, which needs the inductor's loss
network cut by that much, or the cell's current to follow the OTA tail current so that it stays
stable at the low phase codes. The row stays open with the analysis above; the best stable figure is
attempt 3b's.

**The gain range collapsed at 85 C.** A 32 um pair on a tail of three times the gain current moved
R at x only from -4.1 to -5.4 ohm between gain codes 16 and 31 at 85 C, because the tail's drain sat
near 0.09 V against the 0.15 V it needs. A 40 um pair on a 2.5 times tail gives -5.0 to -10.2 ohm.

**A wider tail weakened the cell.** A 36-unit tail at the same ratio took R at code 16 from -11.4 to
-6.2 ohm, through the extra capacitance on the pair's source node. The tail stays at 15 units.

**Capacitance at y moves L.** Node y carries only about 70 fF, so every 22 fF that the gain cell adds
raises L by about 30%. The held phase code moved from 15 to 26 at tt with the 40 um pair.

**The gain cell draws DC current from y.** It sinks 45 to 125 uA, which offsets x from y by 30 to
40 mV. A replica-fed pMOS return nulled it to within 4 uA but added 20 fF at y, so it was left out.

**A flat negative conductance fails the closed-loop rows.** With the cell acting down to DC, the
inductor's series resistance is negative at 0.5 GHz too, where wL is only 25 to 45 ohm and Cc2 blocks
the varactor branch, so the admittance at x fell to -17.6 mS there (``ai_load``, tt). The admittance
at y was negative from 5.4 to 7.6 GHz in every case, with the first cut's cell at gain code 0 as well.

**A reset undoes the temperature of a control block.** A temperature sweep of the load with
``option temp`` followed by ``reset`` stayed at 27 C. A hand run of one sg13_lv_nmos showed why:
``option temp=85`` then ``op`` moves the drain current from 5.30 to 8.72 uA, but ``option temp=-40``
then ``reset`` and ``op`` gives 5.30 uA again, the deck's own temperature. A temperature set in a
control block must come after the last ``reset``, or the deck carries its own ``.temp``.

Active inductor and varactor
----------------------------

**The plain OTA is too slow for the plan.** With VCM at 0.6 V and an nMOS tail, the input pair
gets about 0.5 V of VGS and runs in moderate inversion. The mirror pole then stays near 3 GHz for
any mirror width, since the pair's drain capacitance dominates, and the transconductance lags by
17 degrees at 2.44 GHz. The first gyrator had R of -25 ohm at 2.44 GHz and its self-resonance at
3.9 GHz. A smaller pair at higher density moved the self-resonance to 4.4 GHz, still short of the
plan's 6 GHz, and an AC-coupled loss branch at X cancels the excess phase (below).

**A resistor from X to VCM latched the gyrator.** VCM comes from a high-impedance source, so it
followed X through the resistor, and OTA2, whose reference input is VCM, closed a positive DC
loop. X went to 1.18 V. The loss branch is now 2 pF to VSS, then an 850 ohm rppd in parallel with a
triode nMOS gated from the tail bias, so it draws no DC current and its conductance grows with the
trim current like the excess-phase term it cancels.

**A flat loss at X left some codes negative.** When code 16 had R below 5 ohm, code 31 reached
-3.5 ohm near 3.2 GHz. The triode part of the loss branch, gated from the tail bias, fixed it at tt.
A half pair at Y cancels most of OTA1's output conductance, which otherwise made the loss fall as
1/w^2 and left the band's top negative.

**An explicit C_Y did not help.** The parasitic capacitance at Y is about 100 fF, which alone gives
10 nH at 3.3 mS. A MIM C_Y large enough for a phase-lead resistor forced more gm, more device
capacitance at X and a lower self-resonance, so C_Y is left to the parasitics.

**A large varactor pair resonated with the inductor.** The inversion-mode varactor's least
capacitance is fringe-limited at 0.83 fF/um, so a pair carrying the whole series capacitance needs
1000 to 1800 um. Its outer-node junctions then put about 0.5 pF at node B, which resonated with the
inductor through Cc2 near 2 GHz. The pair is now 130 um at L = 0.5 um with a fixed 0.43 pF MIM
across it.

**Start-up stalled at ss_cold.** With a 1/1 um sense device the reference rested at 5.6 nA. The
halo implants raise the threshold of the 0.13 um reference device above that of the longer sense
device, so the sense device turned on first and stopped the kick. The sense device is now 0.13 um
long too (``bias_start``).

**The cascode biases locked each other.** Once vbu became a cascoded copy, the pcas bias depended on
vbu and vbu on pcas, and neither started. The pcas sink is now fed from the reference's own gate.

**The tail mirror drifted with temperature.** The diode sat at 0.4 V and the tails at 0.2 V, so
channel-length modulation moved the copy by -6% and +5% from -40 to 85 C. A copy of the input device
with its gate on vcm now holds the diode at the tails' own VDS, which brought it to +/-0.5%.

**Low supply raises the inductor's loss.** At ss with a high phase code the inductor's R at x was
+3.5 ohm at 1.2 V but +33 ohm at 1.08 V, because the OTA's output pMOS keeps only about 0.35 V
against a saturation voltage near 0.22 V. A higher VCM made it worse. Loss resistors of 850, 560 and
370 ohm at x, VCM drops from 36 to 42 um of rppd and mirrors from 15 to 60 um were tried, and none
held R across both process and supply. This is why ss_hot and ss_cold lose range on the schematic.

**The range fails at 1.08 V on every die, not only the slow one.** The locked corners move process
and supply together, so only the slow die ever ran at VDD 1.08 V, and the lost range was put down to
the slow die. A typical or fast die at 1.08 V loses the range and the whole-circuit function as
well, because the loss at x follows VDD through the headroom of the OTA's output pMOS, as above. A
mismatch sample that trims to the end of the phase DAC loses the range the same way. No fix yet. The
rows phase_range, function and phase_sigma list the cases. A fix needs an inductor whose loss holds
at 1.08 V, or a gain cell current that follows the OTA output branch (open item replica_bias).

**The C-V step of the 0.5 um device sits low.** Reverse short-channel effect lowers its threshold,
so nearly all the tuning happened below 0.45 V. A divider to VSS scales V_VAR by 0.46.

**The load fails at every corner but tt.** With a fixed tail current at each code (``ai_load``),
ss_cold leaves the OTA tail 38 mV of VDS and no code reaches 8.4 nH, and ff_cold has negative loss
at every code. The constant-gm bias lowers the tail current at cold, which makes ss_cold worse.
Open. The sp rows at ss_cold and ss_hot stay pending.

**The inductor compresses early.** At -20 dBm into port 1 the series LC lifts node X to 130 mV
peak to peak and node Y to 300 mV, which drives the OTA pairs far past their linear range. The
transient phases then sat up to 200 degrees away from the S-parameter sweep, and the compression
point is -31.8 dBm (``p1db``, tt) against the stretch target of -10 dBm. Open. The tone benches
run at -50 dBm available.

**The phase moves with the input level long before the gain compresses.** The phase of S31 drifts
with the tone level far below the 1 dB compression point while \|S31\| hardly changes, so a tester
that trims with a larger tone than the benches keeps another code. We take the cause to be the swing
at x and y above, which moves the OTAs' operating point and so L, but this was not run down further.
No circuit fix yet. The datasheet states that the phase, range and trim figures are small-signal and
gives -50 dBm available as the level of the trim tone.

**The first P1dB sweep started inside compression.** It took its small-signal gain at -30 dBm,
which is already compressed, and read -27.3 dBm. The sweep now starts at -50 dBm.

Load pole
---------

The drawn core's load had its pole (the parallel resonance at x, port 2 open) at 3.14 GHz at tt at
the held code and 2.44 GHz at phase code 0 (``sp`` and ``ai_load`` at tt, commit 241e3b5). The
inductor alone at the held code read 3.10 nH at 0.3 GHz, a reactance at 2.44 GHz of 3.3 times wL and
its \|Z\| peak at 4.27 GHz (``sp`` inductor deck, same run). The redesign aims at a flat inductor
(reactance within 1.3 times wL, peak at or above 6.5 GHz) and a varactor network with little
junction at x, so that the pole sits at or above 3.8 GHz at the held code and 2.8 GHz at every code.

**Varactor network for an 80 ohm inductor.** The network has no fixed capacitor across the pairs,
and the pairs are wider and longer (104, 210 and 310 um at l = 0.6 um), so they alone carry the
swing. Shorter channels did not reach a series ratio of 2.5, and 0.75 um put 10 to 15 ohm of channel
resistance in series in the kit's RF mode. The centres take 0.86, 0.54 and 0.405 of V_VAR from one
divider, so no centre sits on the whole of V_VAR. The 9.6 pF blocks are 3.9 to 4.4 times the network
at 1.2 V and turn their bottom plates to outa and outb. Schematic figures of the network alone
(V_VAR 0, 0.6 and 1.2 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs (pF)
     - Ratio
     - C at x, p2 open (fF)
     - a
     - Oxide peak, 0.75 V step at x (V)
   * - tt
     - 0.617, 0.898, 1.528
     - 2.48
     - 209
     - 0.232
     - 1.215
   * - ss_hot
     - 0.625, 0.894, 1.509
     - 2.41
     - 226
     - 0.253
     - 1.227
   * - ff_cold
     - 0.610, 0.915, 1.543
     - 2.53
     - 191
     - 0.209
     - 1.199
   * - ss_cold
     - 0.612, 0.767, 1.496
     - 2.44
     - 220
     - 0.287
     - 1.250

Here a is the capacitance at x with port 2 open over Cs at 0.6 V. The well estimates on the centres
are 53, 81 and 105 fF, from the drawn wells (area, perimeter and corner terms of the kit's n-well to
substrate diode). The plates are not in these figures: the extracted cell adds 21.5 fF on x and
62 fF of Cc2's bottom plate on outb.

**The phase law stays steeper than 2 in the middle.** Three sets of taps (0.79/0.53/0.39,
0.84/0.525/0.396, 0.86/0.54/0.405) gave a largest Cs step of 1.95 to 1.96 times the mean, but 2.39 to
2.46 for the phase pi - 2 atan(X/Z0), and a fourth (0.86/0.56/0.42) took the Cs ratio itself to 2.02.
With every tap below 1 and a pMOS threshold near 0.37 V nothing tunes below V_VAR 0.3 V, so the
swing from 0.3 to 0.6 V lands near X = 0, where the phase is steepest. A DC offset on the centres
would need a reference port on the cell. Open, with phase_slope_ratio on the pending list.

**The kit's RF mode puts 4.6 to 10.8 ohm in series.** The default quasi-static model has no channel
loss, so the network's series R reads 0.3 to 1.8 ohm (the rhigh resistors alone). A copy in RF mode,
built from single-finger cells, gave 4.6 to 10.8 ohm at tt and about 91 degrees of range in place of
128. The macro keeps the default model like every other block, and this loss is not in its figures.

The network is drawn (DRC and LVS clean, 198.8 by 81.7 um) and kept with its schematic on the branch
load-pole-varactor. It is sized for an inductor of about 80 ohm at 2.44 GHz, so with today's inductor
(146 to 169 ohm at the held codes) it would leave X near +75 ohm at V_VAR 0.6 V and little range. It
goes into the macro with the flat inductor.

**Attempt 1 at the inductor: the OTA without a mirror pole gives too large an inductance.** A pair of 32 um at 0.13 um on a
144 um tail with a pMOS current-source load lags 3 to 4 degrees at 2.44 GHz at every corner (against
17.3 for the five-transistor OTA), but its non-inverting transconductance is half the pair's gm,
about 2.1 mS at 1 mA. Coupling inn onto the load's gate through 400 fF gives the inverting path the
pMOS gm too (about 7 mS), and the inductor alone then read 8.5 nH, 92 ohm at 2.44 GHz and a peak at
7.6 GHz at tt, phase code 16. Its loss was +44 ohm at gain code 16, because the OTA's gain at
0.13 um is only about 9 dB, and the gain cell moved it by 11 ohm over its codes. At ss_hot L rose
to 13.4 nH and R to +124 ohm, because the constant-gm reference and the vcm replica still copied
the old pair's density of 8 uA/um against the new 20 uA/um. A small pMOS mirror gave the right
inductance (4.0 to 4.8 mS) but lagged 9.2 to 11.9 degrees at tt and left the pair out of saturation
at ss_hot. All of this is on the schematic, inductor alone.

**Attempt 2: inside 2.6 mA the inductance and the loss grow.** The first attempt's tails drew 3.14 mA
at code 16, over the 2.6 mA budget. Split into its parts at tt (C_Y 150 fF, C_X 79 fF, G1G2
25 uS^2, g_Y 0.62 mS with the gain cell, g_X 1.03 mS at 2.44 GHz), the gyrator shows that the gain
cell adds about 50 fF to C_Y and that g_X alone is about 10 ohm of R. The reference and the vcm
replica were moved to the new density (xref1 0.5 um, xref2 2 um, a 36 um degeneration rppd, xvcmin
0.5 um) and the tails cut to 30 units. A 60 ohm rppd between the diode and xm1's drain gave xm4
40 mV more gate drive and took the x to y offset from 54 to 0.5 mV. The best version drew 2.36 mA and
lagged 0.4 to 2.6 degrees, but read 11.6 nH and 120 ohm at tt, L +46% at ss_hot, +32% at ss_cold
and -13% at ff_cold, a peak of 5.0 GHz at ss_hot, R of +61 to +75 ohm at tt over the gain code and
+178 ohm at ss_hot, OTA2's output pMOS in triode at ss_hot and its tail at 0.142 V at ss_cold. C_Y
and C_X fall by about 30% from 0.3 to 2.44 GHz, so the band reactance is 0.6 to 0.8 times w L(0.3 GHz).
The cause is suspected in the weakly held vcm and itail nodes and was not isolated. Two tries with
an rppd level shift in the diode (a 48 um pair, then 24 um loads) made d1 a high-impedance node and
took L to 18.5 and 19.9 nH.

**Attempt 3: firm bias nodes flatten the inductor, but the slow corners run out of headroom.** The
fall of C_Y and C_X with frequency came from three weakly held nodes, vcm, itail and the gain cell's
igain: with all three held by ideal capacitors C_Y stayed at 156 fF and C_X at 85 fF from 0.3 to
2.44 GHz, and g_Y fell from 0.58 to -0.05 mS. Kit capacitors inside the blocks (about 10 pF on vcm,
2 pF on itail and on igain) took R at tt from +68 to +31 ohm and the ratio from 0.67 to 1.05.
Swapping the inputs (OTA1 senses x on inn, OTA2 senses y on inp) moves the coupled pMOS gate from y
to x, which lowers C_Y from 144 to 126 fF and raises C_X from 94 to 106 fF. The best version, with a
stronger gain cell and 2.55 mA of tails, read at phase code 16:

.. list-table::
   :header-rows: 1

   * - Corner
     - L at 0.3 GHz
     - X at 2.44 GHz
     - Ratio
     - Peak
     - R, gain codes 0, 16, 31
   * - tt
     - 7.22 nH
     - 122 ohm
     - 1.10
     - 6.04 GHz
     - +18.4, +5.4, -6.3 ohm
   * - ss_hot
     - 10.83 nH
     - 165 ohm
     - 0.99
     - 4.79 GHz
     - +133, +125, +123 ohm
   * - ff_cold
     - 5.99 nH
     - 96 ohm
     - 1.05
     - 6.62 GHz
     - +6.2, -5.8, -17.7 ohm
   * - ss_cold
     - 9.58 nH
     - 171 ohm
     - 1.16
     - 5.26 GHz
     - +56.5, +41.5, +26.7 ohm

OTA1's output pMOS is in triode at ss_hot (-86 mV of margin at phase code 31) and the operating
point at ss_cold and code 31 did not converge. Fourteen variants at tt (longer pMOS loads, other
tail splits and pair widths, half and double gain cells, no coupling capacitor) found no G1G2 above
21.9 uS^2 at 2.55 mA. A lower vcm at ss_hot (0.755 V) saved the pMOS but put the tails in triode.

**Analysis: the flat inductor does not fit 2.6 mA and 1.08 V with plain differential-pair OTAs.**
The three attempts agree on four limits.

- L = C_Y/(G1 G2) is about 144 fF over 21.9 uS^2 at 2.55 mA, 6.6 nH in the band. The 75 to 95 ohm
  that the network expects needs about 5 nH, 25% more G1G2 at the same current; the reactance falls
  roughly as I^-0.93, so about 3.3 mA of tails.
- With L at code 0 1.47 times L at code 16, a peak at 6.5 GHz at code 0 leaves C_X about 81 fF
  for a 5 nH inductor, and C_X is 85 fF with the plain wiring and 106 fF with the swap.
- At 1.08 V the stack of tail (0.15 V), nMOS VGS (about 0.66 V at ss_hot) and pMOS saturation
  (about 0.27 V) uses the whole supply, and G1G2 falls by 39% at ss_hot and 27% at ss_cold. That is
  the +50% and +33% of L.
- g_X \|Z\|^2 is about 9 ohm and the lead of G1G2 (x to y overlap with G1 unlike G2) adds about 8 ohm,
  so g_Y must be about -0.25 mS net, and the gain cell costs about 5.5 fF of C_Y for each 0.1 mS.

Any way on needs a larger current budget, a shorter stack than pair, load and tail at 1.08 V, or
looser drift and peak targets. The OTA, the inductor and the gain cell stay as they are, and their
rows (ota_excess_phase, inductor_flatness, inductor_peak, load_pole, load_pole_least,
load_resistance) stay pending with the drawn core's figures. The third attempt's circuits are kept
on the branch load-pole-inductor.

Trim DAC and bias
-----------------

**Offset plus code times unit cannot meet three points.** A straight line through 76 uA at code 0
and 145 uA at code 31 gives 112 uA at code 16, not 100 uA. The ends were kept. Steps equal in L
need a DAC that is not binary in current (second review, case S3).

**The reference moved with the supply.** A plain beta multiplier with plain mirrors moved the tail
current by 2.9% per 50 mV of VDD, since its loop gain amplifies channel-length modulation. Cascodes
on every branch that sees VDD, with the DAC's on-switches as cascodes, brought it to -1.0% and +0.8%
at 90% and 110% of VDD.

**A second operating point.** The reference's nMOS cascode first took its gate from VCM, which comes
from the reference itself, and a DC sweep of VDD stayed at 2.3 to 3.5 uA up to 1.15 V. The cascode
gate now has its own two-diode bias.

**DNL from narrow switches.** With 0.5 um of switch width a unit, bit 4 gave 0.65% more than sixteen
units. One 1 um finger a unit at L = 0.3 um keeps every tap at one voltage, and DNL fell to 0.0013 LSB.

**VCM drift.** One diode over a large rppd drop drifted by +1.3 mV/K. Two wide diodes over a smaller
drop give -0.5 mV/K.

Benches
-------

**The logic shifted on both clock edges in ngspice.** With an adc_bridge band between in_low and
in_high, every edge passes through an unknown level, and Icarus under d_cosim then saw a rising edge
on the falling SCLK edge too. The loaded code came out 0 instead of 16 (``tran``, tt). The input
bridge now has one threshold at VDD/2.

**V_VAR steps settle slowly.** The varactor's outer nodes return to VSS through about 185 kohm
against 3 pF of Cc1 and Cc2, a time constant near 0.55 us. A transient that stepped V_VAR every
300 ns read phases up to 100 degrees off the S-parameter sweep. The tran bench now runs one
transient for each V_VAR point from its own operating point, with the logic loading the held code.

**The ring bench's operating point had no supplies.** The supplies are PWL ramps, which are 0 V at
time zero, so the healthy reference was taken with everything off. A parameter now holds the
supplies up for the operating point only.

**A 10 us ramp cannot meet a 1 us start-up limit.** Its last 10% alone takes 1 us, and every
supply-dependent current moves by more than 2% over it. The slow ramp is 2 us, twenty times the
fast one.

**Gear at 12 ps was the error in the transient phase.** The tone transients at tt gave -102.8,
-163.6 and 113.2 degrees at V_VAR 0, 0.6 and 1.2 V with Gear at 12 ps, against -95.7, -146.8 and
134.8 from the S-parameter sweep at the same codes. Trapezoidal integration at 6 ps gave -96.5,
-149.6 and 128.7, and at 3 ps -96.2, -149.0 and 129.7, all at -40 dBm (benches tran_trap6 and
tran_trap3 at tt, since replaced). The tone benches now run trapezoidal at 3 ps. Halving that step
moved the phases from -96.05, -147.5 and 133.4 to -96.02, -147.3 and 133.5 degrees at -50 dBm, so
by 0.2 degree at most (``tran`` and ``tran_halved`` at tt, on the circuit of commit 744a3f5, with
the first gain cell). A run costs about 10 minutes a V_VAR point at 3 ps.

**The transient phase is still settling after 300 ns.** The logic loads both codes 240 ns into
the run, and the operating point is taken with both codes at 0. In the 3 ps run above the phase at
V_VAR 1.2 V was still moving by 0.4 degree every 50 ns at the end, so the figures sit a degree or two
short of the sweep. It does not touch the function rows, which need 90 degrees of span, and it was
left as it is.

**The transient span folds above 180 degrees.** The tran bench reads the phase at V_VAR 0 and 1.2 V
only, so a span above 180 degrees prints as 360 degrees less the span. In run B of the README it
printed 166.3 degrees at ff_cold, where the sp sweep of the same run spans 193.9. The function row's
verdict stays right for spans up to 270 degrees. The pending row function says how its ff_cold
figure reads. A third tone transient at 0.6 V would unfold it, at the cost of one more run a corner.

**Falling supplies overstress the varactor oxide.** The ring bench ramps the supplies up only, so
oxide_voltage is a figure for rising supplies. When both rails fall fast with VVAR high, port 2
falls with VDDHV and Cc1 carries the step onto the varactor network's outer node, which goes below
ground, and the oxide sees more than the kit's 1.6 V rating. No circuit fix yet. The datasheet asks
for VVAR at 0 V before the supplies are removed, and the pending row oxide_voltage lists the case.

**CI ran past its two hours.** The whole signoff run of the macro did not finish within CI's
120 minutes. Four causes added up, each fixed in the benches without touching the circuit.

- ngspice kept every plot of the trim's 64 S-parameter points, about 100 MB a point, so a trim grew
  to 2.8 GB and eight side by side ran the machine out of memory (the kernel killed one of them
  during a hand run). The trim and the sp bench now free their plots after each point, and a trim
  stays at 230 MB.
- Each trim point costs one operating point of about 580 Newton iterations through dynamic gmin
  stepping, about 6 s, because the first iteration meets a singular matrix at a PSP noise node.
  Source stepping took fewer iterations but longer, and a larger gmin factor did not help. KLU
  takes about 30% off every deck except the noise deck. The trim now searches every fourth code,
  then the codes within three of the best one, 15 points a step instead of 32, with the same answer
  as a full sweep on every linear law in the tests. The trim bench keeps the full phase sweep for
  its table of steps between codes.
- Every bench of one corner ran the same trim again, 8 times at tt. The trim runs at 27 C and
  nominal supplies whatever the corner's, so the runs of one process corner and seed now share one
  trim through a file in build/trim, keyed by a hash of every input it reads.
- The transients were bounded by their finest step from start to end. The fast supply ramp ran
  6,000 steps of 0.5 ns, and is now allowed 2 ns. The kicks ran Gear at 2 ps, about 2 minutes each;
  they now run trapezoidal at 5 ps, 20 points in a period of a 10 GHz mode, and add no damping of
  their own. Gear's amplification factor at 2 ps takes roughly a quarter off such a mode every
  10 ns, a figure worked out by hand and not simulated. The tone transients held 3 ps through the
  550 ns of logic load and settling, about 183,000 steps and an hour for each V_VAR point. The
  step is now held at 3 ps only from 10 ns before the tone window, by a dummy PWL source whose
  corners force time points, and may grow to 100 ps elsewhere. The bench fails if any step in the
  fine window is longer than the fine step.
- The compression bench still ran past its 60 minutes at 3 ps over its 126 ns of stepped levels,
  and as the last row of the specification it starts last and holds the end of the run. It reads
  amplitudes alone, and now runs its levels at 6 ps, in three runs of four levels side by side,
  each stepping up from no tone. The four highest levels are bound by the integration error, not by
  the step, and their run took 24 minutes, 49 CPU minutes for the three (``p1db`` at tt).

**The detuned core expands instead of compressing.** On the extracted core at tt the gain from
RFIN to RFOUT rose from -20.9 dB at -50 dBm to -14.8 dB at +3 dBm, so the compression bench found no
1 dB compression inside its sweep and printed no figure (``p1db`` at tt, levels read back from its
three runs). Large signals move the bias of the detuned load towards resonance. The stretch row
stays unmeasured until the load is re-centred. With both codes held after the whole trim (phase code
19 in place of 20 at tt), ``make p1db`` gives a small-signal gain of -12.98 dB and a compression
point of -21.8 dBm, against the stretch row's -10 dBm (run P of the README, 2026-12-24).

**Halving the fine step.** With steps of at most 3 ps in the tone window and 100 ps elsewhere the
phases at tt were -53.72, -21.53 and -14.56 degrees at V_VAR 0, 0.6 and 1.2 V; halving both gave
-53.79, -21.49 and -14.50, and a uniform 3 ps step over the whole run -53.78, -21.49 and -14.51
(``tran``, ``tran_halved`` and the earlier uniform-step ``tran`` at tt, extracted core). The uniform
run took 55 CPU minutes for the three points, the new one 23.

**Fine-step corners made longer steps than their spacing suggests.** With corners every 2.5 fine
steps the tone window held steps of up to 4.2 ps against the 3 ps asked for, and with corners every
2 steps up to 3.18 ps (``tran`` at tt; the bench's own step check failed both). The PWL times were
also printed to six digits, which rounds to 1 ps at 500 ns. ngspice restarts after a corner at up to
a tenth of the spacing and doubles from there, so a step can reach 0.55 of the spacing. The corners
now sit every 1.8 fine steps, printed to twelve digits.

**One-point sweeps.** ngspice gives one frequency for ``sp lin 2`` over a 1 MHz span, and indexing
the result fails. The trim deck sweeps three points around 2.44 GHz and takes the middle one.

**The benches shared one trim.** The first bench of a corner and seed wrote its trim to a record
under build/trim, keyed by a hash of its inputs, and every later bench read it ("trim: read from
build/trim/...json" in the tran bench's log), so one wrong record would have reached every row at
once. The record and its key are gone. Every bench run now trims its own circuit and mismatch
sample, in one ngspice process in pipe mode that reads the circuit once and sets both codes with
alter at each point; a pair of codes read once in that trim is not simulated again. Nothing under
build/ carries a result from one run to another.

**The printed residual came from the phase step's table.** trim_residual_deg and the phase that
phase_sigma reads were taken from the phase step, with the gain code at 16. The gain step then
moved the trimmed phase: at tt it runs to gain code 31, which takes phase code 20 from 85.21 to
99.94 degrees against the reference of 84.8, while 0.41 was printed. The trim now searches the
phase code once more with the gain code held, and both figures are read with the two held codes.
At tt the last step moves to phase code 19 at 78.72 degrees, a residual of 6.08 degrees, which
misses the 5 degree row (``signoff sim signoff/comshift.toml sp --corner tt``, 2026-12-24, on the
commit that brought this note). The sp bench fails if its own sweep at V_VAR 0.6 V, 27 C and
nominal supplies differs from the trim's held-code phase by more than 0.05 degree; in that run both
read 78.72. The note "the gain code no longer moves the phase" under Layout gave the residual from
the first step's table, and the table of the six-tenths loss there does too.

**Every operating point falls to gmin stepping.** Each point of a trim costs one operating point,
2 to 4 s at tt, and the 3-frequency S-parameter sweep adds almost nothing: the first Newton
iteration meets a singular matrix at a PSP noise node, and dynamic gmin stepping follows. Neither
a node set from another code's solution (all nodes, or the bias nodes alone) nor rshunt nor
gshunt made the direct iteration converge, and in one ngspice process every analysis starts its
operating point afresh. The gmin factor is the one setting that helped: 1.5 in place of 10 took
245 to 490 Newton iterations instead of 577 to 809 at phase codes 0, 4, 8, 24 and 31 (tt, single
``op`` decks), with the same phases; 1.2, 1.3, 1.7, 2, 3, 4 and 5 took more, and spice3 gmin
stepping with factors of 1.5 to 3 failed to source stepping. Every command bench deck now runs with
``gminfactor=1.5``.

**CI ran for 77 minutes.** With every bench trimming itself the work grew, so each long run was cut
without touching the circuit, and each cut was checked against the finer setting:

- The trim's last step and the gain step search instead of sweeping: every fourth phase code and
  every eighth gain code, then the interval to a coarse neighbour across the target is halved, or,
  where none lies across, the codes beside the best are read until the best has both neighbours.
  A trim at tt reads 19 points (25 before the halving, 64 as a full sweep of both codes). Only the
  trim bench sweeps every phase code, for its steps.
- The tone transients run at V_VAR 0 and 1.2 V only, trapezoidal at 4 ps, side by side. At tt 6 ps
  gave 177.9 and 30.24 degrees against 178.5 and 30.41 at 3 ps, a move of 0.6 degree; 4 ps gave
  178.35 and 30.39, and halving it (``tran_halved``: 2 ps in the tone window, 50 ps outside) gave
  178.61 and 30.47, a move of 0.26 degree at most (``tran`` and ``tran_halved`` at tt, 2026-12-24,
  read with the window below).
- The tone window holds 10 periods, 8 ns after the tone starts, instead of 20 periods 10 ns after.
  In the 4 ps run at tt the phase in a 10-period window was 170.8, 175.2, 177.4, 178.4 and 178.35
  degrees at 2, 3, 4, 6 and 8 ns after the tone's start, against 178.30 in the 20-period window at
  10 ns, so the tone settles in about 6 ns. The fine-step part of each run is 13 ns instead of 19.
- The kicks run trapezoidal at 10 ps, 10 points in a period of a 10 GHz mode. The trapezoidal rule
  maps the left half plane onto the unit disc at any step, so a growing mode still grows and a
  decaying one decays. At ff_cold with phase and gain codes 31 and V_VAR 0, the ring-down after a
  kick at x was 0.0371 at 10 ps and 0.0362 at 5 ps (single kick decks from the ai bench's deck).
- The supply ramps run with steps of at most 10 ns after both ramps, where the fast ramp had 2 ns.
  At tt with V_VAR 0.6 V the start-up times moved from 327.7 and 428.2 ns to 328.2 and 433.3 ns, the
  largest oxide voltage stayed at 0.6957 V and the ringing at 0.00064 mV (``ring`` at tt, before
  and after, 2026-12-24); the fast ramp's runs took about 21 s instead of 45 to 57 s.
- The compression bench, a stretch row at typical, runs by ``make p1db`` from signoff/p1db.toml,
  outside CI; its row stays printed by the macro's signoff run with no bench behind it.

These cuts are the first recorded attempt at a 30-minute CI. Measured one bench at a time at tt
(``signoff sim``, 2026-12-24), the sp bench went from 346 to 175 s, the tran bench from 604 s at
3 ps to 474 s at 4 ps, and a ring run from 722 to 434 s. Measured whole, in the signoff run of the
macro at commit 52adc11 (run B of the README), they left 40.5 minutes on 8 cores: 38 for the spec
rows and 2.5 for the planted faults. The runs of run B add up to 281 minutes of wall time, with the
30 trim samples at 98.5, the 12 ring runs at 84.3, the 4 tone transients at 34.3 (two ngspice
processes each), the 16 ai runs at 28.1, ai_load at 15.5 and sp at 13.5, and the machine stayed
loaded with eight or more processes throughout. The floor is the operating point. A trim at tt
reads 19 points and a trim bench sample 40, each 3.3 s alone and about 4 s with the machine full, so
the 56 trims of a run and the trim bench's sweeps hold about 110 core-minutes before any
measurement, and the gmin factor above is the only solver setting tried that shortened an operating
point. On clean clones at commit 305feab ``.ci/run`` took 34.6 minutes with ../shared beside the
clone and 36.6 with nothing beside it (runs C and D of the README), with the same figures as run B.
CI stays above 30 minutes, and the item stays open in signoff/pending (ci_length).

**CI still ran for 35 minutes: the second attempt.** After the first attempt the clean-clone runs
took 34.6 and 36.6 minutes (runs C and D of the README). The runs of run C add up to 237 minutes of
wall time on 8 cores, and the spec rows end at 31.6 minutes, with the admittance bench at
ss_cold last (4.5 minutes) and the planted faults after it (2.2 minutes). Four more cuts, each read
against the setting it replaces, none touching the circuit:

- Every operating point goes to gmin stepping at once (``noopiter``), without the direct Newton
  attempt that fails: 490 Newton iterations instead of 591 for phase codes 0, 19 and 31 at gain code
  31 (tt, one deck with a reset before each point), with the same phase and level to every printed
  digit. In the trim's own sequence, codes set by alter with no reset, eight points took 2,587
  iterations instead of 2,813 and the same 28 s, so it shortens the trims by nothing measurable. A
  gshunt would shorten the stepping further but moves the answer: 1e-9 S moved the phase at code 19 by 2.5 degrees,
  1e-10 S by 0.25 and 1e-8 S by 23, so the macro has a node that a nanoampere detunes. It was not
  taken, and the node was not looked for.
- The kicks run trapezoidal at 20 ps instead of 10 ps. At the worst cases of the rows, ff_cold, the
  longer step reads more ringing, not less: 0.519, 0.122 and 0.528 mV against 0.482, 0.113 and
  0.471 mV after kicks at x, p2 and rf (ring deck at V_VAR 0, codes 5/31), and ring-downs of 0.114,
  0.160 and 0.162 against 0.1075, 0.157 and 0.158 (ai deck, phase code 0, gain code 31, V_VAR 0),
  in 100 s instead of 174 s and 61 s instead of 90 s.
- The tone transients may step 200 ps outside the tone windows instead of 100 ps. At tt the phase
  read 178.353 and 30.388 degrees at V_VAR 0 and 1.2 V both ways, in 11,425 time points instead of
  14,013.
- The admittance bench takes the same gmin steps and no direct Newton attempt, and moves the
  injection from x to y with alter instead of a reset. At ss_cold its 24 cases printed the same
  figures to every digit, in 172 s instead of 312 (one deck each, side by side).

One cut was tried and dropped. The tone window's steps of at most 4 ps come from PWL corners, and
ngspice restarts each step after a corner at a tenth of the spacing, in first order, so the steps
average 1.6 ps and a tone transient takes 8,000 of its 14,000 time points in its 13 fine
nanoseconds. An XSPICE square wave whose edges are temporary breakpoints forced steps of exactly
4 ps instead, 3,300 points for the window, but the macro then read -154.6 degrees at V_VAR 0 with
an output 17 dB lower, with trapezoidal and with Gear integration alike, against 178.35 degrees
with the corners and 178.9 degrees and -18.1 dB in the S-parameter sweep (tt, hand decks from the
tran bench's deck). The corners stay, and their short steps carry the accuracy; the halved run
(``tran_halved``) checks them. The cause of the difference was not found.

With these cuts ``.ci/run`` on a clean clone with ../shared beside it took 33.0 minutes, exit 0
(run G of the README, commit c5d5565). Only the kick rows moved against run C: the largest ringing
is 0.528 mV and the largest ring-down 0.162, both at ff_cold; every other figure is the same. The
trim samples ran 2.0 to 3.1 minutes each with the machine full, 2.55 on average as in run C, and the runs
add up to 226 minutes of wall time against 237 in run C: the trim bench 77 (76 in run C), the ring
runs 66 (74), the tone transients 27 (27) on two processes each, ai 20 (25), the admittance bench
11 (14) and sp 13 (11). The spec rows ended at 29.3 minutes and the planted faults at 32.0.

**CI length, the third attempt.** The admittance bench ended the spec rows alone, at ss_cold, for
3.4 minutes of run G. It is now a command bench that runs phase codes 0 and 31 side by side, one
ngspice process each, on the same testbench: at ss_cold its 24 cases printed the same figures to
every digit as the single deck, in 2.1 minutes instead of 2.9 (``signoff sim`` at ss_cold,
2026-12-24). On a clean clone with nothing beside it ``.ci/run`` then took 34.2 minutes, exit 0 (run H of the README, commit dcb26da), with the same figures as run G:
the admittance bench took 2.3 to 2.7 minutes a corner, but the trim samples ran 2.5 to 3.4 minutes
each, 2.9 on average, and the runs added up to 240 minutes. The tail of the run cannot be made shorter than the
planted faults (the model and power benches, 2.3 to 2.9 minutes) that signoff starts after the spec
rows.

What holds CI above 30 minutes, from runs C and G: every operating point of the macro costs about
350 Newton iterations of gmin stepping, 3 to 4 s, and no solver setting tried shortens it without
moving the answer (the gmin factor and noopiter above; node sets, rshunt, gshunt, source stepping
and spice3 gmin stepping in the first attempt). The 30 trim samples need their full sweeps for
trim_step, and every one of the 56 other bench runs trims its own circuit, about 2,500 operating
points in a run. Each Newton iteration evaluates every transistor of the macro, 1,512 of them, and
628 of those are the static CMOS decoders of the two trim DACs (314 of each DAC's 414 transistors),
which hold still at every operating point. They turned out not to set the time: a binary gain DAC
without a decoder shortened an iteration by 12% and needed more iterations (below). The item stays
open in signoff/pending (ci_length).

**make sp stopped on a fresh clone.** The sp bench simulates the drawn cells from build/gds, and
``make sp`` built only the trim register, so a new clone stopped with "there is no file
build/gds/circulator.gds". The sp and signoff targets now draw the layout first.

**The trim register's image was not found under a path with a capital letter.** ngspice lowercases
the deck, d_cosim's file name among it, so the tone decks' absolute path to build/rtl/trim_ctrl
named a folder that did not exist when the clone lay under /tmp/cc/C, and ``make test`` failed in
the test that the logic testbench shares the draw (first clean-clone ``.ci/run`` at commit 9d7cf35).
The benches now copy the image into each run folder and name the copy there, in lowercase.

**A binary gain DAC did not shorten the operating points.** The gain DAC need not be graded, so a
plain binary one (68 transistors against trim_dac's 414, no thermometer decoder) was tried in its
place, to see whether the decoders set the cost of a Newton iteration. Nine phase codes from 0 to 31
set by alter in one process (tt, extracted core at commit 241e3b5) took 3,881 iterations and 32.4 s
against 3,027 and 28.7 s with trim_dac: 12% less time an iteration, but more iterations of gmin
stepping. It was dropped, and with it the idea that moving the decoders into the trim register
would bring CI under 30 minutes.

Layout
------

**The 81.6 um MIM capacitors exceed the kit's largest device.** One cap_cmim may cover at most
5625 um2 (rule MIM.g), and the 10 pF blocks of the circulator cover 6659 um2. Each is drawn as two
57.7 um halves in parallel, which LVS merges back into one device.

**Metal1 notches at the tap-ring corners.** The tap PCells inset their Metal1, which left notches at
the ring's corners (M1.b). The ring is now covered with Metal1 all round.

**TopMetal1 spacing in the varactor.** The outa wire ran 1.29 um from Cc1's top plate, where the
rule asks for 1.64 um. It was moved 2 um lower.

**Doubled Via2 in the circulator.** Two misaligned Via2 arrays sat on each load-gate filter pad
(V2.b). The pad now carries Via1 only and the column adds the Via2.

**ild shorted to vddhv.** The ild riser overlapped the load diode's supply band. It now runs outside
the band.

**Floating pair dummies.** The outer strips of the OTA's dummies were left open. One tie now runs
across every strip, so LVS drops them as shorted devices.

**Source bus resistance.** The first source bus was 2.1 um of Metal4, about 7 ohm end to end, with
RS at one end, so branch 3's source saw about 6 ohm more than branch 1's against about 25 ohm of
1/gm. Capacitance-only extraction does not show this. The bus is now Metal4 and Metal5, 6.1 um wide,
with RS drawn as two halves, one at each end.

**The capacitors' bottom plates load the circulator's ports.** Extraction adds 137 fF on port1
(Cb1 and CF2), 74 fF on p2 (CF3), 57 fF on rfout (Cb3) and 54 fF on port3 (CF1). The extracted
circulator alone gave S11, S22 and S33 of -8.21, -12.75 and -8.33 dB against -10.21, -15.08 and
-9.92 dB on the schematic, with S21 and S32 within 0.13 dB (``circulator_sp`` at tt).

**Layout capacitance at the gyrator detuned the load.** With the first-cut OTA and varactor drawn,
the \|Z\| peak at node x moved from 2.60 GHz on the schematic to 2.13 GHz with all four cells
extracted (2.33 GHz with the OTA alone), from a scratch deck at codes 15 and 16. The held code ran
to the end of the DAC and the range at tt fell to 3.55 degrees (``sp`` at tt, extracted). Narrower
rails cut d1 from about 23 to 15 fF and the OTA output from about 17 to 11 fF. What remains is
mostly coupling between interleaved fingers, and 19 fF on x from Cc2's bottom plate, which the
schematic's terminal order puts on x.

**The revised load collapses once extracted too.** With the revised OTA, varactor and gain cell
drawn, the sp bench on the extracted core gave node x's self-resonance at 2.73 GHz at tt (3.35 GHz
on the schematic), a load resistance of 64 to 108 ohm at the held codes, and a tuning range of 39.4
degrees at tt, 27.4 at ff_cold, 2.1 at ss_hot and 3.7 at ss_cold, with the phase DAC at an end code
(``signoff run signoff/comshift.toml``, sp). The capacitance that the layout adds on y, d1 and the
OTA output raises L and brings the self-resonance down to the band, where the inductor's loss
climbs. Not fixed yet. The tail ratio in active_inductor, which is not drawn, can re-centre L for the
extracted capacitance without a redraw, and the trim range then needs checking at ff and ss.

**Re-centring the extracted load, three attempts.** The sp bench at tt on the extracted core
started from 39.4 degrees of range, a trim residual of 96.8 degrees, node x's self-resonance at
2.73 GHz and a load R of 64 to 108 ohm at the held codes 26/0.

- Attempt 1 turned Cc2 round so that its bottom plate sits on outb. x to VSS fell from 19.9 to
  6.2 fF in the extracted varactor, but outb rose from 16.9 to 30.3 fF and still loads x through
  3 pF, about 22 ohm at 2.44 GHz. The range fell to 30.2 degrees and the self-resonance stayed at
  2.70 GHz.
- Attempt 2 cut the loss network at x (a 5.2u/0.13u triode device and a 1 kohm rppd) and raised the
  OTA tail mirror to 5:4. In a scratch deck that combines the load deck with the extracted
  circulator's S-parameters, which reproduces the bench's trim within 0.4 degree, it reached a
  residual of 9.8 degrees and 174 degrees of range at tt, but 7.4 degrees at ss_hot, S31 of +9.5 dB at
  ff_cold and a least Re(Y) at x of -0.11 mS at ff_cold. It was rejected.
- Attempt 3 gave the varactor pairs 1 um gates at half the width and the tail mirror 4:3. The sp
  bench gave 63.9 degrees of range at tt with the self-resonance at 2.84 GHz and a residual of
  84.1 degrees, and 1.4 degrees of range at ss_hot, where the hold at 85 C and 1.08 V pulls the
  self-resonance to 2.52 GHz.

None was kept, since no row passes with it and the other corners and benches were not run on it.
The analysis behind them: at the trim point x's self-resonance sits at 2.7 to 2.85 GHz, where any
change of L is multiplied 15 to 17 times and the loss at x by (wL_eff) squared, so steps between
codes reach 25 degrees and the slow corner falls into the band. Moving the self-resonance to about
3.5 GHz needs L_eff C_X about three times lower. On the extracted circulator the reference phase at
-3 dB needs a load of -17.1 + 28.2j ohm at V_VAR 0.6 V, and the present loss leaves about +80 ohm, so
cutting the loss enough to reach the reference breaks admittance_x at ff_cold. Two findings point
the way. The extracted netlist counts the varactor's junctions about three times (see the tool row
in the pending list), and the 40 fF padding capacitor at y in negative_conductance is no longer
needed once extraction adds about 35 fF at y. With that capacitor taken out of the extracted
netlist, code 16 at tt gave X of +26.9 ohm at 0.6 V and the self-resonance at 2.70 GHz instead of
2.40, which re-centres L with no extra current. Both need a redraw of a drawn cell.

**The loss branch at y clears the admittance at y.** While looking for a planted fault, the loss
branch of active_inductor was moved from x to y. The least Re(Y) at y went from -0.12 to +2.17 mS at
tt and from -0.23 to +2.34 mS at ff_cold, and at x it stayed positive at 1.45 and 1.36 mS
(``ai_load`` at tt and ff_cold on the extracted core). The RF rows were not run with it, so it is
not in the design, but it is the first change that has brought admittance_y above zero.

**The extracted varactor's junctions are counted about three times.** Magic writes each shared
outer-node diffusion on one finger, 32.9 um2 with 266 um of perimeter, and as=0 ps=0 on the other
fingers. The kit's sg13_lv_nmos takes as=0 to mean that it must compute as, ad, ps and pd itself,
so each outer node carries about 106 um2 of junction against about 33 drawn. In a copy of the
extracted netlist x's self-resonance at code 24 moved from 2.67 to 2.85 GHz with the zeros
replaced, and to 2.94 GHz with the drawn areas.

**An unconnected port stopped LVS.** The gain cell's vcm port has no device on it, and LVS refused
to run with "port vcm has no label". The layout gives it a labelled floating pad.

**Resized varactor pairs shorted outa to outb.** When the widest pair shrank from 26 to 13 fingers,
the old outa riser on Metal5 landed under Cfix, whose bottom plate is outb. The caps were moved
beside the ring, which removed the riser and brought the cell from 10974 to 8497 um2.

**Attempt 4 on the extracted load: pMOS pairs with their gates toward x.** The nMOS pairs put their
source and drain junctions on the outer nodes, and through Cc2 (3 pF, nearly a short at 2.44 GHz)
those junctions sat on x. The pairs are now sg13_lv_pmos devices with source, drain and n-well joined
at the centre and the gates on the outer nodes. With the gates at 0 V DC and the centre at a fraction
of V_VAR, the channel inverts once the centre passes about 0.35 V, so C still rises with V_VAR. Their
swing is 3.4:1 (56 to 186 fF for 30 um) against 5.8:1 for the nMOS device, so the pairs grew from 30,
15 and 65 um to 50, 25 and 100 um and Cfix shrank from 16.6 to 13.6 um a side. With the first cut's
sizes and the full loss at x, x's self-resonance at tt moved from 2.73 to 3.68 GHz on the extracted
core, but R at the held codes stayed at +33 ohm and \|S31\| at -32 to -22 dB (``sp`` at tt).

**The n-well junction is in no netlist.** The kit's pMOS takes the well as its bulk and has no well
diode, and the extraction adds none, so the centres carried nothing to VSS. From the drawn wells
and the area and sidewall coefficients of the kit's deep n-well diode, the zero-bias junctions are
36, 24 and 59 fF on centre1, centre2 and centre3. Added to a copy of the extracted load deck at the
held codes, they moved X by +16, +26 and +39 ohm at V_VAR 0, 0.6 and 1.2 V, because the gates pass
part of them onto outb and so onto x. The varactor now brings the centres out as ports and the top
level hangs these three estimates on them. The kit's diode model in their place stopped the load
deck's operating point at ss_cold, so the estimates are linear.

**The loss at x had to come down with the junctions gone.** The AC-coupled loss at x was sized when
the junctions detuned the load. On the extracted core with the pMOS pairs, the full loss left R at
+33 ohm and the gain step ran to code 31 without reaching -3 dB. Cutting it to a third gave R of
-16 ohm at tt but K below 1 at ff_cold, and to half gave \|delta\| of 1.03 and a least Re(Y) at x of
-0.03 mS at ff_cold with the gain code at 31. At six tenths the sp bench gives (held codes 20/31 at tt
and 6/31 at ff_cold):

============  ===========  ==========  ==========  ==============  ================
corner        phase range  residual    S31 (dB)    R at 0.6 V      x self-resonance
============  ===========  ==========  ==========  ==============  ================
tt            165.4 deg    0.41 deg    -18.3 to    +12.3 ohm       3.19 GHz
                                       -11.4
ff_cold       203.9 deg    0.42 deg    -10.2 to    -12.7 ohm       3.12 GHz
                                       -4.0
ss_hot        3.9 deg      26.3 deg    -17.9 to    +146 ohm        2.87 GHz
                                       -15.4
============  ===========  ==========  ==========  ==============  ================

The least Re(Y) at x at ff_cold is +0.21 mS (``ai_load``). Phase range and trim coverage are met at
tt and ff_cold for the first time on the extracted core. The slow corners are not. The ss die trims
at 27 C and 1.2 V to phase code 31, and at 85 C and 1.08 V its R climbs to +146 ohm, while the
ff die's R falls by 25 ohm from 27 to -40 C. A fixed loss and a gain code trimmed at 27 C cannot
hold R over that drift. The gain cell's current follows the gain DAC alone, and the step that
remains is the replica bias that would make it follow the OTA output branch over temperature.

**The as=0 fingers no longer touch a signal node.** Magic still writes as=0 ps=0 on all but one
finger of each shared diffusion, and the kit then computes the areas itself. With the pMOS pairs
those fingers have source, drain and bulk on one centre net, and in the other cells only the
dummies carry as=0 (core LVS netlists), so no signal node takes the over-count any more.

**The gain code no longer moves the phase.** With the pMOS pairs, gain codes 0 to 31 change L at the
held phase code by at most 0.1 nH, about 1.6 ohm at 2.44 GHz, against the 23 degrees of trimmed
phase that they moved on the nMOS pairs (model bench at tt). The trim residual after both steps is
0.41 degree at tt.

**The ring bench's operating point failed at ss_cold.** With the six-tenths loss and the linear
well estimates, the healthy operating point of the ring deck at ss_cold with both codes at 31 failed
in gmin and source stepping ("singular matrix" at the bias block's pcas node), where the half loss
with the diode model had converged. A higher itl1 and rshunt did not help, while abstol=1e-11 and
vntol=1e-5 converged, so every comshift bench now runs with those tolerances.

**The admittance bench's operating point failed at ss_cold.** In the clean-clone ``.ci/run`` at
commit 951a511, ``ai_load`` at ss_cold with phase code 0 and gain code 31 failed gmin, source and
transient stepping with the Sparse solver (NaN at the circulator's nodes), and the run reached its
45-minute limit retrying the remaining cases, so admittance at x and y gave no value there. The
same deck with ``.option klu`` converged, and ``signoff sim signoff/comshift.toml ai_load --corner
ss_cold`` then ran all twelve cases in 5.5 minutes: least Re(Y) +0.755 mS at x and -0.111 mS at y
(phase code 0, gain code 31, V_VAR 0). The failure was the solver's, not a second state of the
circuit: with phase code 0 and V_VAR 0 at ss_cold, ``op`` under KLU and under Sparse gives the same
node voltages to seven digits at gain code 0, and at gain code 31 KLU gives the same circulator and
bias voltages with x 6 mV higher and 0.09 mA more from VDD, the gain cell's current. The bench now
runs with KLU, as the command benches do.

**The padding at y stays.** With the pMOS pairs the held phase code is 20 at tt, 6 at ff_cold and 31
at ss. Taking the 40 fF at y out would lower L at every code and push the fast die towards code 0,
so it is kept as the centre of the trim range.

**The oxide peak at ss_cold comes from the bias steps during start-up.** With the pMOS pairs, ``signoff
sim signoff/comshift.toml ring --corner ss_cold`` at commit 21df4ff gave 1.345 V across centre1 and
outa with V_VAR 1.2 V (limit 1.32), against 0.770 V at 0.6 V and 1.045 V at 0 V. Read from that
run's ramp records: centre1 sits at 1.194 V in steady state, 0.13 V under the limit, because it
takes the whole of V_VAR through its own resistor while outa and outb rest at 0 V. In the slow ramp
with VDD first, the OTA bias comes up 2.3 us in, x steps from 0.02 V to about 0.7 V within 0.1 us,
and outb follows through Cc2 by about 0.4 V. The gate capacitance of the 50 um pair carries part of
that step onto centre1, which peaks at 1.438 V while outa is at 0.093 V: the centre is held only
through its bias resistor (20 squares of rhigh), so a fast step on an outer node reaches it through
the gate capacitance. The VDDHV-first ramp gives 1.338 V when the same step comes. Two mends are
recorded, not tried: centre1 on a tap of V_VAR below 1 (which moves the phase law and the trim reference), or a
soft start of the OTA tails that slows x's step (which costs start-up time, 741 ns of 1000 at
ss_cold in the same run).

Model and logic
---------------

**The series split of the load missed by 5.8 degrees.** The model's first split took C over V_VAR
from the varactor branch alone, with x grounded, and L as the rest of the load's reactance at
0.6 V. The phase then differed from the extracted transistors by up to 5.80 degrees at tt
(``model``), over the 5 degree row. The outer-node junctions couple the varactor to the near-resonant
x side, so the branch alone is not the capacitance that the load presents. C over V_VAR is now the
effective series capacitance that the measured reactance needs at the held codes, printed next to
the branch-alone value, and the error is 0.25 degrees. Note what this leaves the row to test. At
the held codes the model's load now equals the one-port's impedance at every V_VAR point, so the
0.25 degrees measures the cascade with the circulator (its terms and the re-reflection at port 2)
and not the split into L and C. The split only matters away from the held codes, where the
model trim uses it, and there the model picks the same codes as the transistors at tt.

**The inductance came out negative at low codes.** On the extracted core x resonates below 2.44 GHz
at phase codes 0 to 17, so the inductor side is capacitive there (X down to -253 ohm). The model
bench stopped on it at first. L is now the effective series inductance at 2.44 GHz and may be
negative, and the bench prints how many codes are (18 at tt).

**Icarus 13 traps in the model.** A case statement on a string with several items failed with
"%cmp/u operand width mismatch", so the parameter reader uses an if/else chain. $isunknown on the
code bits returned 1 for known codes, so the model checks them with an XOR reduction against x.
A string parameter would not bind from the testbench into the model ("Unable to bind variable"),
so the logic bench passes the parameter file as a macro.

**A reset held low from time zero leaves the register unknown.** With RST_N low from the start of
simulation, the asynchronous reset branch never runs, because it waits for an edge of RST_N, and
every output stays x until the first SCLK edge. The logic bench starts RST_N high and then asserts
it, as the tester does. The d_cosim benches pulse RST_N the same way.
