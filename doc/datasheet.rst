comshift datasheet
==================

comshift is a reflective-type variable phase shifter hard macro for one receive channel of a
2.4 GHz MIMO beamformer on IHP SG13G2. A three-nMOS active circulator passes the wave from RFIN to
its internal port 2, where a series LC load reflects it back to RFOUT. The load is three
anti-series MOS varactor pairs tuned by VVAR in series with a gyrator active inductor, so the phase
of S31 follows the reactance of the load. A phase code (TRIM) sets the inductor's OTA tail current
and a gain code (GAIN) sets a negative conductance at the gyrator's inner node, which gives the
reflection a designed gain. Both codes are loaded through a serial trim register and are found once
per die by the production trim.

The macro does not meet its specification yet. The extracted load tunes over more than 90 degrees
at tt and ff_cold, but the tuning range fails at VDD 1.08 V on slow, typical and fast dies alike.
The trim misses its 5 degree residual at tt and on the slow die, S31 stays below its window at every
corner, and S11 misses on the slow die and on a fast die at 85 C. The table of characteristics
lists every row with its figure, met or not.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 50 ohm, AC-coupled
     - port 1, from the LNA
   * - RFOUT
     - output
     - 50 ohm, AC-coupled
     - port 3, into the next stage (modelled as 50 ohm with 100 fF)
   * - VVAR
     - input
     - 0 to 1.2 V, into rhigh resistors only
     - phase control
   * - IREF
     - input
     - 20 uA sourced into a diode
     - bias of the circulator loads
   * - SCLK, SDI, SUPD, RST_N
     - input
     - 1.2 V CMOS
     - trim register
   * - SDO
     - output
     - 1.2 V CMOS
     - daisy chain to the next channel
   * - VDDHV
     - supply
     - 3.3 V +/-10%
     - circulator and its loads
   * - VDD
     - supply
     - 1.2 V +/-10%
     - OTAs, DACs, bias, logic
   * - VSS
     - ground
     -
     - one substrate ground

Operating conditions
--------------------

The macro is characterised at four corners, each with both supplies moved together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDHV
     - Temperature
     - R, C
   * - tt
     - typical
     - 1.20 V
     - 3.30 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 2.97 V
     - 85 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - 3.63 V
     - -40 C
     - best case
   * - ss_cold
     - slow
     - 1.08 V
     - 2.97 V
     - -40 C
     - worst case

The specification's ranges also allow a typical or fast die at VDD 1.08 V and a fast die at 85 C.
The four corners do not hold these cases, so the table below has no figure for them, and they fail.
At VDD 1.08 V the tuning range and the whole-circuit function fail on typical and fast dies as they
do on the slow die, because the inductor's loss follows VDD. On a fast die at 85 C with best-case
passives and the high supplies, S11 exceeds -7 dB from 2.40 to 2.48 GHz.

**Signal level.** The phase, tuning range and trim figures are small-signal. The sp bench and the
transistor trim read S-parameters, and the tone benches drive RFIN with -50 dBm available from
50 ohm. At larger inputs the phase of S31 moves with the level long before the gain compresses, so
the macro fails as a phase reference well below its 1 dB compression point of -21.8 dBm (run P),
and a tester that trims with a larger tone keeps another code.

**Power-down.** VVAR must be taken to 0 V before the supplies are removed. When both supplies fall
fast with VVAR high, port 2 falls with VDDHV and Cc1 carries the step onto the varactor network's
outer node, which goes below ground, so the varactor oxide sees more than the kit's 1.6 V rating
(failing). The start-up figures below are for supplies rising in 100 ns or 2 us, in either order.

Trim procedure
--------------

The trim runs once per die on the tester, at 27 C and nominal supplies, with a 2.44 GHz tone at
RFIN of -50 dBm available and VVAR at 0.6 V.

1. Load GAIN = 16 and step TRIM. Keep the code whose phase of S31 is nearest the reference,
   84.8 degrees.
2. Hold that phase code and step GAIN. Keep the code whose \|S31\| is nearest -3 dB.
3. Hold that gain code and step TRIM again, starting from the neighbours of the first step's code.
   Keep the code whose phase is nearest the reference.
4. Store both codes. They are loaded after every power-up and held over supply and temperature.

The third step is needed because the gain step moves the phase. At tt the gain step runs to code
31, which moves the phase at phase code 20 from 85.2 to 99.9 degrees, and the third step then keeps
phase code 19 (run B).

``trim/production_trim.py`` runs these three steps on transistors (ngspice, with S31 from an
S-parameter analysis) and on the real-number model. To save time, the first step reads every fourth
code and the gain step every eighth, and each then halves the interval between the best of those
codes and a neighbour on the other side of the target. This finds the nearest code as long as the
law is monotonic between two coarse codes. The third step reads the codes beside the first step's
code and widens until both neighbours of the nearest code are read.

Serial interface
----------------

The trim register holds ten bits. SDI is shifted in MSB first on the rising edge of SCLK: the
phase code TRIM (bits 9 to 5) and then the gain code GAIN (bits 4 to 0). A rising SCLK edge with
SUPD high copies the register into both code latches instead of shifting, so the DACs never see a
code while it moves. SDO carries bit 9 and changes on the falling edge of SCLK, so a second channel
on the same SCLK samples a settled bit even when its clock arrives late. RST_N is asynchronous and
active low. It sets both codes to 16 and clears the register and SDO.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - SCLK frequency
     - at most 50 MHz
   * - SDI and SUPD
     - held stable around the rising SCLK edge
   * - SDO
     - valid from the falling SCLK edge
   * - Codes after RST_N
     - TRIM = 16, GAIN = 16

For a chain of channels, SDO of one channel drives SDI of the next, and one load shifts ten bits per
channel, the last channel's bits first.

Characteristics
---------------

The RF and trim rows are measured on the extracted core (E): the circulator, the varactor network,
the OTAs and the gain cell are drawn, and their capacitance-only extractions replace the schematics.
(M) is the model. Every row is measured with the codes that the trim held on the same sample, and
the RF rows at small signal.

.. list-table::
   :header-rows: 1

   * - Row
     - Typical
     - Worst corner
     - Limit
     - Status
     - Bench
     - Run
   * - Phase tuning range at 2.44 GHz, VVAR 0 to 1.2 V (E)
     - 150.9 deg
     - 3.94 deg (ss_hot)
     - at least 90 deg
     - unmet at ss_hot, ss_cold, and at VDD 1.08 V on typical and fast dies
     - sp
     - B
   * - S31 at 2.44 GHz over the tuning range (E)
     - -18.18 to -11.26 dB
     - -18.18 dB (tt)
     - -5 to -1 dB
     - unmet, out of reach after three recorded attempts
     - sp
     - B
   * - Largest S11, 2.40 to 2.48 GHz (E)
     - -7.80 dB
     - -6.40 dB (ss_hot)
     - at most -7 dB
     - unmet at ss_hot, ss_cold, and on a fast die at 85 C
     - sp
     - B
   * - Least Rollett K, 1 to 5 GHz (E)
     - 3.83
     - 2.32 (ff_cold)
     - above 1
     - met
     - sp
     - B
   * - Largest \|delta\|, 1 to 5 GHz (E)
     - 0.425
     - 0.456 (ss_hot)
     - below 1
     - met
     - sp
     - B
   * - Trim residual at 27 C, both codes held (E)
     - 6.08 deg
     - 22.0 deg (ss_hot, ss_cold)
     - at most 5 deg
     - unmet at tt, ss_hot, ss_cold
     - sp
     - B
   * - Phase sigma after trim, both codes held, 30 samples (E)
     - 28.2 deg
     -
     - at most 3 deg
     - unmet
     - trim
     - B
   * - Phase sigma before trim, 30 samples (E)
     - 103.6 deg
     -
     - printed only
     -
     - trim
     - B
   * - Output phase span, whole-circuit transient (E)
     - 148.0 deg
     - 3.82 deg (ss_hot)
     - at least 90 deg
     - unmet at ss_hot, ss_cold, and at VDD 1.08 V on typical and fast dies
     - tran
     - B
   * - Ringing after a kick (E)
     - 0.00064 mV
     - 0.528 mV (ff_cold)
     - at most 1 mV
     - met
     - ring
     - G and H
   * - Start-up after rising supplies (E)
     - 433 ns
     - 748 ns (ss_cold)
     - at most 1000 ns
     - met
     - ring
     - B
   * - Gyrator ring-down, late over early window (E)
     - 0.0108
     - 0.162 (ff_cold)
     - at most 0.5
     - met
     - ai
     - G and H
   * - Power from both supplies (E)
     - 35.0 mW
     -
     - at most 40 mW
     - met
     - power
     - B
   * - Model phase against transistors (M against E)
     - 0.48 deg
     -
     - at most 5 deg
     - met
     - model
     - B
   * - Logic bench failures, reset test included
     - 0 of 10,504
     -
     - at most 0
     - met
     - logic
     - B
   * - Worst slack of the trim register, slow and fast
     - 0.354, 0.115 ns
     -
     - at least 0
     - met
     - flow
     - B
   * - Routing and placement violations
     - 0
     -
     - at most 0
     - met
     - flow
     - B
   * - Input 1 dB compression (E)
     - -21.8 dBm
     -
     - stretch, at least -10 dBm
     - unmet
     - p1db
     - P
   * - Noise figure at 2.44 GHz (E)
     - 29.9 dB
     -
     - stretch, at most 20 dB
     - unmet
     - noise
     - B

Run B is ``signoff run`` of signoff/comshift.toml and signoff/core.toml at commit 52adc11 on
2026-12-24. Runs G and H are ``.ci/run`` on clean clones at commits c5d5565 and dcb26da, whose
kick benches step at 20 ps where run B stepped at 10 ps. Run P is ``make p1db`` at commit 52adc11,
with both codes held; its small-signal gain is -13.0 dB. The circuit has not changed since run B,
and the later clean-clone runs named in the README give the same figures in these rows. The
project's own rows (closed-loop admittance, oxide voltage, phase law, trim step, load pole) are in
the README with their runs, and every unmet row is listed with its reason in ``signoff/pending``.

Area
----

The four drawn cells (circulator, varactor network, OTA and gain cell) cover 63,845 um2, the sum
of their areas from LVS in ``signoff run signoff/core.toml`` of run B. With the OTA cell counted
twice, as the active inductor uses two, the core comes to 64,862 um2. The circulator takes
51,878 um2, mostly its MIM capacitors, and the varactor network 9,246 um2. These three figures are
from the same LVS in the clean-clone ``.ci/run`` at commit 1ea5a9a (2026-12-23), on the layout that
run B drew. The DACs, the bias and the trim register are not drawn yet.

.. image:: layout_core.png
   :width: 90%

Curves
------

The curves below are drawn by ``doc/plots.py`` from the sp bench folders of the signoff run named
on each plot. Phase is given relative to its value at VVAR 0 V, with the held codes.

.. image:: curve_phase_s31.png

.. image:: curve_s11.png

.. image:: curve_k.png

Model
-----

``model/comshift_model.sv`` is a real-number SystemVerilog model for chip-level simulation. It
takes VVAR and both codes and gives the phase and magnitude of S31 at 2.44 GHz. The load is
ZL = R + j(wL - 1/(wC)), its reflection is G = (ZL - Z0)/(ZL + Z0), and the circulator adds it to
its own leakage as S31 = S31c + S21 S32 G/(1 - S22 G). L, C, R and the circulator's terms come from
block simulations at the corner in use (``benches/model_bench.py``).
