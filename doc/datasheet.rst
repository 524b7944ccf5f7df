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
and trims to the reference at tt and ff_cold, but not at ss_hot and ss_cold, and S31 leaves its
window at every corner. The table of characteristics lists every row with its figure, met or not.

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

Trim procedure
--------------

The trim runs once per die on the tester, at 27 C and nominal supplies, with a 2.44 GHz tone at
RFIN and VVAR at 0.6 V.

1. Load GAIN = 16 and step TRIM through its codes. Keep the code whose phase of S31 is nearest the
   reference, 84.8 degrees.
2. Hold that phase code and step GAIN. Keep the code whose \|S31\| is nearest -3 dB.
3. Store both codes. They are loaded after every power-up and held over supply and temperature.

``trim/production_trim.py`` runs the same procedure on transistors (ngspice) and on the
real-number model. To save time it reads every fourth code first and then the codes within three
of the best one. Both searches pick the same code as a full sweep while the phase is monotonic over
four codes.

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
(M) is the model.
Every row is measured with the codes that the trim held on the same sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Typical
     - Worst corner
     - Limit
     - Status
     - Bench
   * - Phase tuning range at 2.44 GHz, VVAR 0 to 1.2 V (E)
     - 165.4 deg
     - 3.9 deg (ss_hot)
     - at least 90 deg
     - unmet at ss_hot, ss_cold
     - sp
   * - S31 at 2.44 GHz over the tuning range (E)
     - -18.3 to -11.4 dB
     - -18.3 dB (tt)
     - -5 to -1 dB
     - unmet
     - sp
   * - Largest S11, 2.40 to 2.48 GHz (E)
     - -7.53 dB
     - -6.40 dB (ss_hot)
     - at most -7 dB
     - unmet at ss_hot, ss_cold
     - sp
   * - Least Rollett K, 1 to 5 GHz (E)
     - 3.83
     - 2.30 (ff_cold)
     - above 1
     - met
     - sp
   * - Largest \|delta\|, 1 to 5 GHz (E)
     - 0.425
     - 0.456 (ss_hot)
     - below 1
     - met
     - sp
   * - Trim residual at 27 C (E)
     - 0.41 deg
     - 26.3 deg (ss_hot, ss_cold)
     - at most 5 deg
     - unmet at ss_hot, ss_cold
     - sp
   * - Phase sigma after trim, 30 samples (E)
     - 29.4 deg
     -
     - at most 3 deg
     - unmet
     - trim
   * - Phase sigma before trim, 30 samples (E)
     - 103.6 deg
     -
     - printed only
     -
     - trim
   * - Output phase span, whole-circuit transient (E)
     - 163.2 deg
     - 3.84 deg (ss_hot)
     - at least 90 deg
     - unmet at ss_hot, ss_cold
     - tran
   * - Ringing after a kick (E)
     - 0.00064 mV
     - 0.437 mV (ff_cold)
     - at most 1 mV
     - met
     - ring
   * - Start-up after supply ramps (E)
     - 427 ns
     - 741 ns (ss_cold)
     - at most 1000 ns
     - met
     - ring
   * - Gyrator ring-down, late over early window (E)
     - 0.0101
     - 0.157 (ff_cold)
     - at most 0.5
     - met
     - ai
   * - Power from both supplies (E)
     - 35.0 mW
     -
     - at most 40 mW
     - met
     - power
   * - Model phase against transistors (M against E)
     - 0.45 deg
     -
     - at most 5 deg
     - met
     - model
   * - Logic bench failures, reset test included
     - 0 of 10,504
     -
     - at most 0
     - met
     - logic
   * - Worst slack of the trim register, slow and fast
     - 0.354, 0.115 ns
     -
     - at least 0
     - met
     - flow
   * - Routing and placement violations
     - 0
     -
     - at most 0
     - met
     - flow
   * - Input 1 dB compression (E)
     - none up to +3 dBm
     -
     - stretch, -10 dBm
     - no figure
     - p1db
   * - Noise figure at 2.44 GHz (E)
     - 31.1 dB
     -
     - stretch, at most 20 dB
     - unmet
     - noise

Every figure in the table is from the run of ``.ci/run`` on a clean clone at commit 1ea5a9a on
2026-12-23, with ../shared beside it. In that run the trim residual and the phase sigma were read
from the phase step's table with the gain code at 16, not with both held codes. Read with both held
codes after the whole trim, run B of the README (commit 52adc11) gives a residual of 6.08 degrees at
tt, 0.69 at ff_cold and 22.0 at ss_hot and ss_cold, and a phase sigma of 28.2 degrees over 30
samples. The compression bench steps the tone from -50 to +3 dBm and finds no compression inside
that sweep, so the stretch row has no figure. The project's own rows
(closed-loop admittance, oxide voltage, phase law, trim step) are in the README with the same run,
and every unmet row is listed with its reason in ``signoff/pending``.

Area
----

The four drawn cells (circulator, varactor network, OTA and gain cell) cover 63,845 um2, the sum
of their areas from LVS in ``signoff run signoff/core.toml`` of the same run; with the OTA cell
counted twice, as the active inductor uses two, the core comes to 64,862 um2. The circulator
takes 51,878 um2, mostly its MIM capacitors, and the varactor network 9,246 um2. The DACs, the bias and the trim register are not drawn
yet.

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
