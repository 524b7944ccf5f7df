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

Where findings 11 to 22 stand in run B of the README, ``signoff run signoff/comshift.toml`` at commit
52adc11 (2026-12-24, extracted core, every bench trimming itself, trim rows read with both held
codes):

- 11 and 18: open. The gain code runs to 31 at every corner and S31 is -18.18 to -11.26 dB at tt.
- 12 and 21: open at the slow corners. The range is 150.9 degrees at tt and 193.9 at ff_cold, but
  3.94 at ss_hot and 12.5 at ss_cold, where the die trims to phase code 31 and R at 0.6 V climbs to
  +125 to +146 ohm.
- 13: the reference copies the input device; the gm drift over temperature was not printed on the
  extracted OTA (open item tail_tracking).
- 14: open. Steps reach 122.8 degrees over 30 samples at tt; with both codes held the residual is
  6.08 degrees at tt, 0.69 at ff_cold and 22.0 at the slow corners.
- 15: fixed; the tone transients now run at 4 ps, and halving that step moved the phases by 0.26
  degree at most (design notes, Benches).
- 16: printed. Node x resonates at 3.14 GHz at tt and 2.77 to 3.08 GHz at the other corners; the
  least Re(Y) at x is +0.211 mS (ff_cold).
- 17: open. The largest slope over the mean slope is 3.75 at tt.
- 19: open (replica_bias); the gain cell follows the gain DAC alone.
- 20: built. Admittance at x is met at every corner; at y it falls to -0.351 mS at ff_cold.
- 22: the noise figure is 29.9 dB; the compression bench runs by ``make p1db`` and gives -21.8 dBm
  at tt (run P of the README).

Review of the drawn core
------------------------

The drawn and extracted core of commit 772ee7e was read as netlists and run: the whole of CI on a
clean clone, and decks of the review at tt, ss_hot, ff_cold and ss_cold of the inductor alone and of
the load seen from port 2 with the port open (findings 23 to 29 and 35). The revised plan was then
read once more, by hand calculation only (findings 30 to 34). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - Each OTA's transconductance lags by 19.1 degrees at 2.44 GHz at tt (21.2 at ss_hot), so the
       inductor alone at the held code shows a reactance at 2.4 GHz 3.1 to 3.3 times the wL of its
       0.3 GHz inductance, and the load's pole (port 2 open) sits at 3.16 GHz at tt at the held
       code and 1.8 to 2.5 GHz at code 0. Every change of gm is multiplied in X and, squared, in R:
       the slow corners lose their range, steps between codes reach 123 degrees and phase sigma
       after trim is 29.4 degrees.
     - fatal
     - Open. An OTA with at most 10 degrees of excess phase at 2.44 GHz, an inductor flat to the band
       (reactance within 1.3 times wL, own peak at or above 6.5 GHz) and a load pole at or above
       3.8 GHz at the held code and 2.8 GHz at every code, every corner.
     - ``ai_ota``, an inductor bench, ``sp`` and ``ai_load`` (load pole rows), ``trim``
   * - 24
     - S31 stays at -18.3 to -11.4 dB at tt with the gain code at its top. With passes of -5.95 dB
       the window needs 7 to 11 dB of reflection gain, R near -0.4 Z0 held within about 3 ohm from
       -40 to 85 C.
     - fatal
     - s31 out of reach with three recorded attempts, printed unmet. The gain code is to trim \|S31\|
       to a gain reference from the typical circuit with R near +5 ohm, so R stays between 0 and
       +20 ohm at every corner.
     - ``sp`` (s31, printed), ``trim`` (gain error)
   * - 25
     - Every bench read the trim of its corner and seed from a record under build/trim that the
       first bench wrote, so one wrong record would reach every row at once.
     - serious
     - Done. Every bench run trims its own circuit and sample; the record and its key are gone.
     - each bench run's folder holds its own trim decks and logs
   * - 26
     - CI took 77 minutes on 8 cores against 30; each tone transient ran three V_VAR points at 3 ps,
       about 10 minutes each, and the 30 mismatch samples swept every code.
     - serious
     - Partly done: the tone transients run at V_VAR 0 and 1.2 V, the trim searches outside the trim
       bench, the compression bench runs by ``make p1db``, the kicks run at 20 ps, the admittance
       bench runs its two phase codes side by side, and no bench run takes over 15 minutes; CI still
       takes over 30 minutes after three recorded attempts (open item ci_length).
     - the length of ``.ci/run`` in the README
   * - 27
     - The model takes C(V_VAR) as the series capacitance that the whole load needs at the held
       codes, so model_agreement tests the cascade with the circulator but not the split into L and
       C that the model trim uses at every other code.
     - serious
     - Open. L and R from the inductor alone, C from the varactor network with x at AC ground.
     - ``model`` (model_agreement)
   * - 28
     - S11 reaches -6.40 dB at ss_hot and -6.58 dB at ss_cold; the capacitors' bottom plates add
       137 fF at port 1.
     - serious
     - Open. The extracted circulator's own S11 at or below -9 dB at every corner, plates turned
       away from the port nodes.
     - ``circulator_sp``, ``sp`` (s11)
   * - 29
     - The thin oxide sees 1.345 V at ss_cold with V_VAR 1.2 V during the ramps, because centre1
       takes all of V_VAR and a step at x reaches it through the pair's gate capacitance.
     - serious
     - Open. No centre on the whole of V_VAR, and the network redone with the oxide in its budget.
     - ``ring`` (oxide_voltage)
   * - 30
     - A pole of 4.8 GHz with DC blocks of ten times the network is out of reach: a series-symmetric
       MOS pair carries 0.3 to 0.45 of the series capacitance as junction on a node that reaches x,
       which alone holds the pole below about 4.4 GHz.
     - fatal
     - Open. Pole floors of 3.8 GHz at the held code and 2.8 GHz at every code, junctions at x at
       most 0.35 of the series capacitance, blocks of four to five times the network with their
       plates away from x, ratio near 2.5.
     - ``sp``, ``ai_load``, an inductor bench
   * - 31
     - With Z22 = 40 - j13 ohm and R = 5 ohm, +/-17 ohm of reactance centred on X = 0 gives 80.2
       degrees, not 93.
     - serious
     - Open. Typical X at V_VAR 0.6 V near +6 ohm, the worst swing of +/-19.5 ohm sized around it.
     - ``sp`` (phase_range) at every corner
   * - 32
     - A worst step of 8 degrees with 0.5 code of DNL leaves 6 degrees against the 5 degree
       residual, and the gain step moves the phase by 0.26 to 0.38 degree per ohm of R.
     - serious
     - The trim searches the phase code once more with the gain code held (done); the 6.7 degree
       step budget waits for the load.
     - ``sp`` (trim_coverage), ``trim`` (trim_step), trim tests of the last step
   * - 33
     - Pole floors of 4.8 and 3.7 GHz allow L(0)/L(held) of 1.68, less than a slow die held at code
       28 needs.
     - serious
     - Open. Floors of 3.8 and 2.8 GHz, (3.8/2.8)^2 = 1.84, cover a die held at code 30.
     - ``ai_load`` (least pole) at every corner
   * - 34
     - A model whose varactor bench holds x at AC ground misses the network's capacitance to VSS on
       the x side, about 4 degrees of the 5 degree row.
     - serious
     - Open. The varactor bench prints the network's capacitance at x, and the model adds it across
       the inductor.
     - ``model`` (model_agreement)
   * - 35
     - trim_residual_deg and the phase that phase_sigma reads came from the phase step's table at
       gain code 16, not from a run with both held codes: at tt the held codes gave 99.94 degrees
       against the reference of 84.8, a residual of 15.1 where 0.41 was printed.
     - serious
     - Done. Both are read with both held codes after the whole trim, and the sp bench fails if its
       own sweep at 0.6 V and 27 C differs from the trim's held-code phase by more than 0.05 degree.
     - ``sp`` (trim_coverage), ``trim`` (phase_sigma), trim tests of the residual
   * - 36
     - No corner puts a typical or fast die at 1.08 V, or a fast die at 85 C, where the range, the
       function and S11 fail.
     - serious
     - Open. Listed under phase_range, function and s11 in ``signoff/pending``.
     - none in CI

Where findings 23 to 35 stand in run B of the README:

- 25: done. Each bench run's folder holds its own trim deck and log (``trim.sp``, ``trim.log``), and
  nothing under build/ is read by another run.
- 26: partly done. The tone transients run at V_VAR 0 and 1.2 V, the trim searches outside the trim
  bench, and no bench run took over 15 minutes (the longest, a ring run, 9.3 minutes in run B), but
  the macro's signoff run took 40.5 minutes in run B, and ``.ci/run`` on clean clones 34.6 and 36.6
  minutes (runs C and D), then 33.0 and 34.2 minutes after the second and third attempts
  (runs G and H), above 30 (open item ci_length). The operating point is the floor: about 350 Newton
  iterations of gmin stepping, 3 to 4 s, in each of about 2,500 a run; a gain DAC without its
  decoder saved 12% an iteration and took more iterations (design notes, Benches).
- 32 and 35: done in the trim. With both codes held, trim_coverage reads 6.08 degrees at tt, 0.69 at
  ff_cold and 22.0 at ss_hot and ss_cold, and phase_sigma 28.2 degrees over 30 samples; the sp bench's
  own phase at V_VAR 0.6 V at tt, 78.72 degrees, equals the trim's held-code phase. The 6.7 degree
  step budget waits for the load.

Run J of the README, a clean-clone ``.ci/run`` after the load's redesign was tried, prints the rows
that the findings ask for at every corner:

- 23, 30 and 33: open after three recorded attempts (design notes, section Load pole). One OTA lags
  15.8 degrees at 2.44 GHz at tt and 17.6 at ss_hot (ai_ota); the inductor alone at the held codes
  reads 3.30 times wL and peaks at 4.27 GHz at tt (sp); the load pole is 3.14 GHz at tt and 2.77 at
  ss_cold at the held codes (sp) and 1.83 GHz at phase code 0 at ss_cold (ai_load). The attempts took
  the lag to 0.4 to 4 degrees but showed that a flat 5 nH inductor does not fit 2.6 mA of tails at
  1.08 V with plain differential-pair OTAs on this kit.
- 24: s31 stays printed and unmet. R at the held codes prints at every corner (load_resistance):
  +11.1 to +15.5 ohm at tt, up to +168.6 ohm at ss_hot and down to -15.7 ohm at ff_cold.
- 28: open after three recorded attempts. The circulator alone reads -8.14 dB at tt and -7.37 at
  ss_hot from 2.40 to 2.48 GHz (circulator_sp); turning the bottom plates away from the ports moved
  it by 0.05 dB, and the best attempt, 0.5 dB lower, left the admittance deck at ss_cold without an
  operating point.
- 29 and 31: open. A varactor network without a fixed capacitor, with taps below V_VAR and 9.6 pF
  blocks, is drawn but waits for the flat inductor it is sized for; the macro's oxide still reaches
  1.345 V at ss_cold (ring).
- 27 and 34: open; they are the model's split.

