Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. A second review of the plan, by reading alone, added the cases S1 to S5.
Each row gives the failing case as it was shown, its severity, the fix that went into the design,
and the run or test that covers it now. "Open" means the fix is not in the design yet, and the
row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With a fixed reference current and the code held from 27 C, the OTA transconductance moves by
       0.81x at 85 C and 1.34x at -40 C, so L moves by 1.5x and 0.56x and the tuning range falls to
       about 70 degrees at three corners.
     - fatal
     - Constant-gm reference on rppd feeds the DAC unit, so gm follows 1/R. It has a start-up circuit.
     - ``sp`` at every corner (phase_range, function), ``bias_temp`` block bench, ``ring`` (startup)
   * - 2
     - At 3 mA a device, 40 to 45 mS needs gm/Id of 15 on sg13_hv_nmos, about 2 pF of gate on each
       50 ohm port, so S11 is near -4 dB. A smaller gate needs more current than the power budget.
     - fatal
     - Circulator designed first, from a one-device bench (gm, Cgg, Cgd against current) and a
       three-port bench of the circulator alone.
     - ``circulator_device`` and ``circulator_sp`` block benches, ``power`` row
   * - 3
     - A plain five-transistor OTA leaves 10 to 16 ohm of inductor loss, while its excess phase
       subtracts 30 to 50 ohm, so R turns negative above about 3 GHz.
     - fatal
     - See S4, which supersedes the series-resistor cure of the plan.
     - ``ai_load`` block bench (least Re(Z) at port 2, 1 to 5 GHz, codes 0, 16, 31), ``ai`` (gyrator_stability)
   * - 4
     - Port-1 to port-3 leakage of -15 to -18 dB and a -12 dB port-2 match swing S31 from -9 to +1 dB
       and can shrink the range to 84 degrees.
     - fatal
     - S31 budget written as two passes, reflection, leakage and re-reflection. Isolation -25 dB and
       port-2 match -20 dB as circulator targets.
     - ``circulator_sp`` block bench, ``sp`` (s31, phase_range)
   * - 5
     - A symmetric ring passes port 3 back to port 1 with about the forward gain, and K falls to 0.83
       to 0.91 somewhere in 1 to 5 GHz.
     - fatal
     - The M2 branch (port 3 to port 1) is sized weaker, with S13 at most -10 dB from 1 to 5 GHz.
     - ``circulator_sp`` (project row circulator_reverse), ``sp`` (stability_k, stability_delta)
   * - 6
     - A model cascade without the re-reflection at port 2 errs by 10 to 12 degrees.
     - serious
     - The model uses S31c + S21 S32 G/(1 - S22 G).
     - Open. The model is not built yet.
   * - 7
     - A VDDHV ramp or a power-down with VDD first steps the varactor's outer node through Cc1, so a
       thin oxide can see up to 2.3 V.
     - serious
     - The ring bench ramps both supplies in both orders and prints the largest voltage across every
       thin-oxide varactor and OTA input.
     - ``ring`` (project row oxide_voltage, held to 1.32 V)
   * - 8
     - With steps equal in current and L going as 1/I, the phase step is 8.7 degrees at code 0 and
       4.6 at code 31, so the fast die's residual reaches 6.5 degrees.
     - serious
     - See S3.
     - ``trim`` (step of every code), ``sp`` (trim_coverage), trim tests at both end codes
   * - 9
     - RST_N set only TRIM, so SDO stayed unknown after reset.
     - minor
     - RST_N clears the shift register and the SDO flip-flop too.
     - ``logic`` (logic_bench), whose reset test fails on any unknown output, and the planted fault
       fault_logic
   * - 10
     - A varactor bulk on its outer node simulates a device that cannot be drawn on the substrate.
     - serious
     - Bulk to VSS in the schematic; the outer nodes sit at 0 V DC and their junctions are part of
       the swing budget.
     - ``ai_load`` block bench (C against V_VAR), later the core LVS
   * - S1
     - A start-up row that compares each current with its own final value passes when the
       constant-gm reference never starts, since a dead circuit settles at once.
     - fatal
     - Each ramped quantity is compared with the healthy operating point of the same corner and
       code, and a slow and a fast ramp run in both supply orders.
     - ``ring`` (startup, and the project row startup_healthy)
   * - S2
     - Varactor bulks on RF nodes short to the substrate once drawn.
     - serious
     - Already handled by finding 10.
     - As finding 10
   * - S3
     - A binary DAC gives steps equal in current, not in L. A fast die near code 0 sees steps of
       about 11.7 degrees, so up to 5.9 degrees remain after trim.
     - serious
     - Open. The first cut's steps reach 24 degrees at tt (``trim``, 30 samples) and the residual is
       7.0 degrees at ff_cold, since L also moves +52%/-34% over the codes. A DAC graded in L is the
       planned cure.
     - ``trim`` (project row trim_step), ``sp`` (trim_coverage)
   * - S4
     - A 15 GHz mirror pole makes the loss resistance negative, and a series resistor at port 2
       cannot mend it because the negative part grows as frequency squared.
     - serious
     - A resistor from X to VCM latched the gyrator, because VCM has a high source impedance. The loss
       branch is AC-coupled instead (2 pF, then rppd and a triode nMOS gated from the tail bias), so it
       grows with the trim current. Positive from 1 to 5 GHz at tt, ss_hot and ss_cold; open at ff_cold.
     - ``ai_load`` (project rows load_resistance_code0, _code16, _code31), ``ai`` (gyrator_stability)
   * - S5
     - SDO changed on the SCLK edge on which the next channel samples it, a hold failure between
       chained channels with clock skew.
     - serious
     - SDO comes from a flip-flop on the falling SCLK edge, cleared by RST_N.
     - ``logic`` (logic_bench), two chained registers with the second SCLK 1 ns late, 16 loads of
       20 bits

Review of the first cut
-----------------------

The first cut was read as netlists and run at typical on a clean clone (findings 11 to 17), and the
revised plan was then read once more, by hand calculation only (findings 18 to 22). No limit was
eased.

The rows that held the load's resistance positive (load_resistance_code0, _code16 and _code31) are
gone. They asked that Re(Z) of the load alone, seen at port 2, stay positive from 1 to 5 GHz. That
rule cannot live with the S31 row, which needs a load with reflection gain (finding 11), and it is
not a valid stability test either, because the load alone with port 2 open has right-half-plane
poles (finding 20). It would reject a stable load whose node x resonates near 4.3 GHz, where Re(Z)
of the load reaches -5 kohm while the string through Cc1 loads x forty times harder than the
negative part. The replacement rows look at the closed loop: the least real part of the total
admittance at x and at y, with the whole macro attached and both ports terminated, from 0.5 to
10 GHz, at both ends of both codes and at V_VAR 0, 0.6 and 1.2 V (admittance_x and admittance_y).
Kicks into x, port 2 and RFIN in the ai and ring benches back them up in time.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - S31 is -15.0 to -11.5 dB at typical against -5 to -1 dB. Each circulator pass loses 5.9 dB at
       10.2 mA, and an ideal ring analysis says no passive load reaches -5 dB inside 40 mW.
     - fatal
     - The LC load gets a designed negative resistance from a trimmed negative conductance at y.
     - ``sp`` (s31, stability_k, stability_delta), ``circulator_sp``, ``ai_load``, ``ring``, ``ai``
   * - 12
     - At ss_cold the OTA tail has 40 mV across it and the range falls to 23.9 degrees.
     - fatal
     - VCM from a replica that holds the tail at its saturation voltage plus margin.
     - ``sp`` and ``tran`` at ss_cold (phase_range, function)
   * - 13
     - The OTA pair runs 30 times below the reference's current density, so its gm moves -14% and
       +12% over temperature, and L twice the budget.
     - serious
     - The reference device copies the input device's length and current density.
     - ``bias_temp`` (OTA gm at -40, 27 and 85 C), ``sp`` at ss_hot and ss_cold
   * - 14
     - Phase steps between trim codes reach 24 degrees at typical, and 7.0 degrees remain after trim
       at ff_cold.
     - serious
     - DAC sinks graded so that each code moves L by about the same ratio.
     - ``trim`` (trim_step), ``sp`` (trim_coverage)
   * - 15
     - Gear at 12 ps moves the transient phase near resonance by 14.5 degrees against .sp.
     - serious
     - Trapezoidal integration with steps of at most 3 ps from 10 ns before each tone window and
       up to 100 ps elsewhere. Halving both moved the phases at tt by 0.07 degree at most
       (``tran_halved``), and a uniform 3 ps step gave the same phases within 0.05 degree.
     - ``tran``, ``power``, ``p1db``, ``tran_halved``
   * - 16
     - At ff_cold node x's self-resonance falls inside 1 to 5 GHz.
     - serious
     - Printed by the sp bench at every corner (x_resonance_ghz), with the closed-loop admittance rows
       as the stability test (finding 20).
     - ``sp``, ``ai_load``
   * - 17
     - The phase moves 0.31 degree per mV at the trim point, so 10 mV of control error costs the
       whole matching budget.
     - serious
     - Varactor pairs biased from different taps of the rhigh divider.
     - ``sp`` (project row phase_slope_ratio)
   * - 18
     - Held open-loop, S31 cannot stay inside its 4 dB window, because the spread adds to about 6 dB.
     - fatal
     - A gain code from a second trim DAC sets the negative conductance. The production trim keeps
       the gain code whose S31 at V_VAR 0.6 V is nearest -3 dB, after the phase code.
     - ``sp`` (s31) with both codes held, trim tests of the gain step
   * - 19
     - The loss that the negative conductance cancels follows the tail current, not gm, so R at the
       held code moves from -10 to -14.1 ohm at -40 C and to -6.1 ohm at 85 C.
     - serious
     - The negative conductance is biased from a replica of the OTA output branch.
     - ``sp`` (load_r at the held codes) at ss_hot and ss_cold, s31
   * - 20
     - The series-sum test at port 2 is not a stability test, because the load alone has
       right-half-plane poles.
     - serious
     - Closed-loop admittance at x and y, and kicks into x, port 2 and RFIN, trapezoidal at 5 ps.
     - ``ai_load`` (admittance_x, admittance_y), ``ai``, ``ring``
   * - 21
     - The worst-corner range assumed a centred phase law, but the held code only centres it at 27 C.
     - serious
     - A reactance swing of at least +/-23 ohm around the offset left by L drift at the held code.
     - ``sp`` and ``tran`` at ss_hot and ss_cold
   * - 22
     - With reflection gain the tone at -40 dBm sits only 4 dB below compression.
     - minor
     - The function transients drive at -50 dBm. Both stretch rows stay printed as unmet.
     - ``tran``, ``p1db``, ``noise``

Where findings 11 to 22 stand in the run of ``.ci/run`` on a clean clone at commit 1ea5a9a
(2026-12-23, extracted core, figures as the README gives them):

- 11 and 18: open. The gain code runs to 31 at every corner and S31 is -18.3 to -11.4 dB at tt.
- 12 and 21: open at the slow corners. The range is 165.4 degrees at tt and 203.9 at ff_cold, but
  3.9 at ss_hot and 12.5 at ss_cold, where the die trims to phase code 31 and R at 0.6 V climbs to
  +125 to +146 ohm.
- 13: the reference copies the input device; the gm drift over temperature was not printed on the
  extracted OTA (open item tail_tracking).
- 14: open. Steps reach 122.8 degrees over 30 samples at tt; the residual is 0.41 degree at tt and
  0.42 at ff_cold, 26.3 at the slow corners.
- 15: fixed; the halving run is in the design notes.
- 16: printed. Node x resonates at 3.19 GHz at tt and 2.77 to 3.12 GHz at the other corners; the
  least Re(Y) at x is +0.211 mS (ff_cold).
- 17: open. The largest slope over the mean slope is 3.41 at tt.
- 19: open (replica_bias); the gain cell follows the gain DAC alone.
- 20: built. Admittance at x is met at every corner; at y it falls to -0.351 mS at ff_cold.
- 22: done. The compression bench finds no compression up to +3 dBm; the noise figure is 31.1 dB.
