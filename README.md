# comshift

comshift is a trimmed, all-active reflective-type variable phase shifter hard macro for one receive
channel of a 2.4 GHz MIMO beamforming radio, on IHP SG13G2. A wave entering port 1 of a three-nMOS
active circulator leaves at the internal port 2, reflects off a series LC load and returns through
the circulator to port 3. The load is three MOS varactor pairs tuned by V_VAR in series with a
gyrator active inductor of two OTAs, so the reflection is (ZL - Z0)/(ZL + Z0) with
ZL = R + j(wL - 1/(wC)), whose phase is pi - 2 atan((wL - 1/(wC))/Z0) when R is zero. A trimmed
negative conductance at the gyrator's inner node y sets R. Two 5-bit DACs set the OTA tail currents
(phase code TRIM) and the negative conductance's current (gain code GAIN), and a production trim at
27 C puts every die on one phase at V_VAR = 0.6 V and then on one gain. The technique follows Zheng
and Saavedra, "An Ultra-Compact CMOS Variable Phase Shifter for 2.4-GHz ISM Applications", IEEE
Transactions on Microwave Theory and Techniques, 2008, Section II.

```
                 VDDHV 3.3 V                        VDD 1.2 V
 RFIN --Cb1--+-----------------+ P2  Cc1 +----------+ Cc2  X +-------------------+
  (port 1)   |   circulator    |---||----| varactor |--||----| active inductor   |
 RFOUT --Cb3-+ M1 M2 M3 ring   |         | pair     |        | OTA1, OTA2        |
  (port 3)   +--------^--------+         +----^-----+        | gain cell at Y    |
                      | load bias             | VVAR         +---------^---------+
 IREF ------------> bias mirrors <---- trim DACs <--- TRIM, GAIN <-- trim_ctrl  | tails, gain current
                                                          SCLK SDI SUPD RST_N -> SDO
```

## Set-up and the main commands

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project
needs and does not contain. Only the last line `SIGNOFF PASS` of `signoff run` counts as signed
off; `SIGNOFF OPEN` means every failure is on the list in `signoff/pending`.

```
make layout  # draw the core's leaf cells into build/gds (needs $PYTHON_EXE with the klayout module)
make sp      # typical S-parameter sweep: trim, then phase and S31 against V_VAR
make test    # the tests that CI runs
make flow    # stock OpenROAD flow on the trim register, in build/flow
make plots RUN=FOLDER SOURCE='signoff run at COMMIT'  # datasheet curves (needs matplotlib)
```

`.ci/run` installs what it uses, builds the trim register for ngspice, draws the core, runs
`make test`, then `signoff run` on each configuration in `signoff/` (comshift.toml for the macro,
core.toml for DRC, LVS and one row on the drawn cells alone), and prints `signoff/pending`.

Every command bench trims its own circuit first. The runs of one process corner and seed share
that trim through `build/trim/`, keyed by a hash of the conditions, models, seed, cells and trim
code. Deleting the folder forces a new trim. The signoff run of the macro is the long part of
CI. In run A (below) `.ci/run` took 77 minutes on 8 cores, and the spec group of the macro's
signoff run reported 4277 s of it, most of that the 30 trimmed mismatch samples, the supply ramps
and kicks, the tone transients and the compression bench, which runs last.

The trim register takes ten bits on SDI, MSB first, the phase code and then the gain code, and
copies both into their latches on a rising SCLK edge while SUPD is high. RST_N sets both codes to 16.

## Results

The macro's RF and trim rows are judged on the extracted core: the circulator, the varactor, the
OTAs and the gain cell are drawn by `layout/core.py`, pass DRC and LVS (`signoff run
signoff/core.toml`, SIGNOFF PASS), and their capacitance-only extractions replace their schematics
in every bench of `signoff/comshift.toml`. The varactor pairs are pMOS devices whose source, drain
and well sit on each pair's centre, which keeps their junctions off node x, and the top level hangs
an estimate of each well's junction on the centres, because neither the kit's pMOS model nor the
extraction carries it. On this core the load tunes and trims at tt and ff_cold, while the slow
corners are far off: the ss die trims to the end of the phase DAC at 27 C, and at 1.08 V its loss
climbs past +120 ohm. S31 stays below its window at tt and at the slow corners, because the gain
cell that is stable at ff_cold with its code at the top cannot bring R below zero at tt. Every
unmet row stands in `signoff/pending` with its figure.

Run A is the run of `.ci/run` on a clean clone at commit 1ea5a9a on 2026-12-23, with ../shared
beside it and an empty HOME; every figure below is from its `signoff run` of the two
configurations unless the Run column names another.

| Figure | Typical | Worst corner | Limit | Status | Run |
|---|---|---|---|---|---|
| Phase tuning range at 2.44 GHz, V_VAR 0 to 1.2 V (E) | 165.4 deg | 3.9 deg (ss_hot) | at least 90 deg | unmet at ss_hot, ss_cold | A, sp |
| S31 over the tuning range (E) | -18.3 to -11.4 dB | -18.3 dB (tt) | -5 to -1 dB | unmet | A, sp |
| Largest S11, 2.40 to 2.48 GHz (E) | -7.53 dB | -6.40 dB (ss_hot) | at most -7 dB | unmet at ss_hot, ss_cold | A, sp |
| Least Rollett K, 1 to 5 GHz (E) | 3.83 | 2.30 (ff_cold) | above 1 | met | A, sp |
| Largest \|delta\|, 1 to 5 GHz (E) | 0.425 | 0.456 (ss_hot) | below 1 | met | A, sp |
| Trim residual at 27 C (E) | 0.41 deg | 26.3 deg (ss_hot, ss_cold) | at most 5 deg | unmet at ss_hot, ss_cold | A, sp |
| Largest phase slope over the mean slope (E) | 3.41 | 3.41 (ss_cold) | project row, 2 at tt | unmet | A, sp |
| Phase sigma after trim, 30 samples (E) | 29.4 deg | | at most 3 deg | unmet | A, trim |
| Phase sigma before trim, 30 samples (E) | 103.6 deg | | printed only | | A, trim |
| Phase sigma at V_VAR 0 and 1.2 V with the held code, 30 samples (E) | 83.5, 16.7 deg | | printed only | | A, trim |
| Largest step between codes, 30 samples (E) | 122.8 deg | | project row, 10 deg | unmet | A, trim |
| Output phase span in the whole-circuit transient (E) | 163.2 deg | 3.84 deg (ss_hot) | at least 90 deg | unmet at ss_hot, ss_cold | A, tran |
| Closed-loop Re(Y) at x, least (E) | 0.688 mS | 0.211 mS (ff_cold) | project row, above 0 | met | A, ai_load |
| Closed-loop Re(Y) at y, least (E) | -0.181 mS | -0.351 mS (ff_cold) | project row, above 0 | unmet | A, ai_load |
| Gyrator ring-down, late over early window (E) | 0.0101 | 0.157 (ff_cold) | at most 0.5 | met | A, ai |
| Ringing after a kick (E) | 0.00064 mV | 0.437 mV (ff_cold) | at most 1 mV | met | A, ring |
| Start-up after supply ramps (E) | 427 ns | 741 ns (ss_cold) | at most 1000 ns | met | A, ring |
| Distance from the healthy operating point after ramps (E) | 2.9e-6 % | 6.4e-6 % (ff_cold) | project row, 2 % | met | A, ring |
| Largest thin-oxide voltage during ramps (E) | 1.305 V | 1.345 V (ss_cold) | at most 1.32 V | unmet at ss_cold | A, ring |
| Power from both supplies, held codes (E) | 35.0 mW | | at most 40 mW | met | A, power |
| Noise figure at 2.44 GHz (E) | 31.1 dB | | stretch, 20 dB | unmet | A, noise |
| Input 1 dB compression (E) | none up to +3 dBm; small-signal gain -14.2 dB | | stretch, at least -10 dBm | no figure | A, p1db |
| Worst S13 of the circulator alone, 1 to 5 GHz (E) | -11.6 dB | -10.8 dB (ss_cold) | project row, -10 dB | met | A, circulator_sp |
| Model phase against the transistors over V_VAR, held codes (M against E) | 0.45 deg | | at most 5 deg | met | A, model |
| Failed checks of the logic bench, reset test included | 0 of 10,504 | | at most 0 | met | A, logic |
| Worst slack of the routed trim register, slow and fast corners, 5% derate | 0.354 ns, 0.115 ns (hold) | | at least 0 | met | A, flow |
| Routing and placement violations of the trim register | 0 | | at most 0 | met | A, flow |
| Extracted circulator alone, S21 at 2.44 GHz | -5.95 dB | -6.34 dB (ss_hot) | project row, at least -8 dB | met | A, core |
| Core area from LVS, the four drawn cells | 63,845 um2 | | reported | | A, core |

The compression bench steps the tone from -50 to +3 dBm and finds no compression inside that
sweep, so its stretch row has no figure and the bench says so. The model row compares the model
with the transistors at the held codes, where the model's load is the one-port's own impedance, so
it checks the cascade with the circulator, not the split of the load into L and C. The model trim
picks the same codes as the transistor trim at tt (phase 20, gain 31, model bench of run A).

Block figures at typical, from run A:

| Block | Figure | Value | Bench |
|---|---|---|---|
| circulator, extracted | S21, S32 at 2.44 GHz | -5.95, -5.99 dB | circulator_sp |
| circulator, extracted | S11, S22, S33 | -8.21, -12.75, -8.33 dB | circulator_sp |
| circulator, extracted | S31 (isolation), worst S13 over 1 to 5 GHz | -28.4, -11.6 dB | circulator_sp |
| circulator | current from 3.3 V | 10.2 mA | circulator_sp |
| LC load at the held codes (phase 20, gain 31), extracted | R at V_VAR 0, 0.6, 1.2 V | +10.6, +12.3, +14.5 ohm | sp |
| LC load at the held codes, extracted | X at V_VAR 0, 0.6, 1.2 V | -21.5, +18.1, +57.4 ohm | sp |
| LC load at the held codes, extracted | self-resonance of node x | 3.19 GHz | sp |

At the other corners the sp bench of run A gives R at V_VAR 0.6 V of -12.7 ohm at ff_cold (phase
code 6), +146 ohm at ss_hot and +125 ohm at ss_cold (phase code 31), and node x resonates at 3.12,
2.87 and 2.77 GHz.

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits/ | one subcircuit a file: circulator, varactor, ota, active_inductor, negative_conductance, trim_dac, bias, and the top comshift |
| layout/ | the klayout.db script that draws the core's leaf cells, and the script that draws doc/layout_core.png |
| rtl/ | trim_ctrl, the serial trim register |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | settings, constraints and the run script of the stock OpenROAD flow on trim_ctrl |
| benches/ | block decks, the command benches (`comshift_bench.py`, `model_bench.py`, `logic_bench.py`, `flow_bench.py`) and their testbench circuits in `decks/` |
| trim/ | the production trim script, its ngspice deck handling and its model backend |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench in `tests/logic/`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet with its curves and their script, design review table, design notes, layout picture |
