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
CI. Its benches took 456 CPU minutes in the run on commit 5bd9985, about an hour on 8 cores, most
of it the 30 trimmed mismatch samples, the supply ramps and kicks, and the tone transients, and the
compression bench runs last.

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
climbs past +120 ohm. S31 stays below its window at every corner, because the gain cell that is
stable at ff_cold with its code at the top cannot bring R below zero at tt. Every unmet row stands
in `signoff/pending` with its figure.

| Figure | Typical | Worst corner | Limit | Run |
|---|---|---|---|---|
| Phase tuning range at 2.44 GHz, V_VAR 0 to 1.2 V (E) | 39.4 deg | 2.1 deg (ss_hot) | at least 90 deg | sp |
| Same, schematic (S) | 139.7 deg | | | sp, schematic |
| S31 over the tuning range (E) | -22.5 to -19.0 dB | -22.5 dB (tt) | -5 to -1 dB | sp |
| Largest S11, 2.40 to 2.48 GHz (E) | -7.37 dB | -6.10 dB (ss_hot) | at most -7 dB | sp |
| Least Rollett K, 1 to 5 GHz (E) | 3.85 | 3.61 (ff_cold) | above 1 | sp |
| Largest \|delta\|, 1 to 5 GHz (E) | 0.42 | 0.45 (ss_hot) | below 1 | sp |
| Trim residual at 27 C (E) | 96.8 deg | 116.6 deg (ss_hot, ss_cold) | at most 5 deg | sp |
| Largest phase slope over the mean slope (E) | 3.03 | 6.63 (ff_cold) | project row, 2 at tt | sp |
| Phase sigma after trim, 30 samples (E) | 10.8 deg | | at most 3 deg | trim |
| Largest step between codes, 30 samples (E) | 25.6 deg | | project row, 10 deg | trim |
| Output phase span in the whole-circuit transient (E) | 39.2 deg | 1.9 deg (ss_hot) | at least 90 deg | tran |
| Closed-loop Re(Y) at x, least (E) | 1.57 mS | 1.18 mS (ff_cold) | project row, above 0 | ai_load |
| Closed-loop Re(Y) at y, least (E) | -0.116 mS | -0.227 mS (ff_cold) | project row, above 0 | ai_load |
| Gyrator ring-down, late over early window (E) | 0.0003 | 0.0016 (ff_cold) | at most 0.5 | ai |
| Ringing after a kick (E) | 0.0006 mV | 0.0016 mV (ss_hot) | at most 1 mV | ring |
| Start-up after supply ramps (E) | 427 ns | 741 ns (ss_cold) | at most 1000 ns | ring |
| Largest thin-oxide voltage during ramps (E) | 1.288 V | 1.324 V (ss_cold) | 1.32 V | ring |
| Power from both supplies, held codes (E) | 35.1 mW | | at most 40 mW | power |
| Noise figure at 2.44 GHz (E) | 31.6 dB | | stretch, 20 dB | noise |
| Input 1 dB compression (E) | none up to +3 dBm; the gain expands from -20.9 to -14.8 dB | | stretch, at least -10 dBm | p1db |
| Worst S13 of the circulator alone, 1 to 5 GHz (E) | -11.6 dB | -10.8 dB (ss_cold) | project row, -10 dB | circulator_sp |
| Core area from LVS, four drawn cells | 63,095 um2 | | reported | core |
| Model phase against the transistors over V_VAR, held codes (M against E) | 0.25 deg | | at most 5 deg | model |
| Failed checks of the logic bench, reset test included | 0 of 10,504 | | at most 0 | logic |
| Worst slack of the routed trim register, slow and fast corners, 5% derate | 0.354 ns, 0.115 ns (hold) | | at least 0 | flow |
| Routing and placement violations of the trim register | 0 | | at most 0 | flow |
| Extracted circulator alone, S21 at 2.44 GHz | -5.95 dB | -6.34 dB (ss_hot) | project row, at least -8 dB | core |

The figures are from `signoff run signoff/comshift.toml` on 2026-12-23 (commit 5bd9985, the same
circuit as this tree), except the transient spans, which are from the run of `.ci/run` on a clean
clone at commit 86e3dda after the bench's step grid was corrected (the first run's tt and ss_hot
transients had failed their own step check). The schematic range is from `signoff sim
signoff/comshift.toml sp --corner tt` on the same load circuits, before the drawn cells were entered
and with the first cut's trim reference (-146.6 degrees, held code 20). The core rows are from
`signoff run signoff/core.toml`. The compression figure is from `signoff sim signoff/comshift.toml
p1db --corner tt` with the bench's levels split into three runs (in the signoff run the bench ran
past its time-out).

The model, logic and flow rows were added after that run. Their figures are from the run of
`.ci/run` on a clean clone at commit 3a42d9a, with nothing beside it, which also gave the same RF,
trim and power figures as above. The model trim picks the same codes as the transistor trim at tt
(phase 26, gain 0). At the held codes the model's load is the one-port's own impedance, so the model
row checks the cascade with the circulator, not the split of the load into L and C.

Block figures at typical, from `signoff sim signoff/comshift.toml BENCH --corner tt`:

| Block | Figure | Value | Bench |
|---|---|---|---|
| circulator, extracted | S21, S32 at 2.44 GHz | -5.95, -5.99 dB | circulator_sp |
| circulator, extracted | S11, S22, S33 | -8.21, -12.75, -8.33 dB | circulator_sp |
| circulator, extracted | S31 (isolation), worst S13 over 1 to 5 GHz | -28.4, -11.6 dB | circulator_sp |
| circulator | current from 3.3 V | 10.2 mA | circulator_sp |
| LC load at the held codes, schematic | R at V_VAR 0, 0.6, 1.2 V | 17.5, 21.0, 23.4 ohm | sp |
| LC load at the held codes, schematic | X at V_VAR 0, 0.6, 1.2 V | -58.2, -19.6, +2.6 ohm | sp |
| LC load at the held codes, schematic | self-resonance of node x | 3.35 GHz | sp |

The load figures come from the sp bench's load deck at the codes that the trim held with the first
cut's reference, before the reference was fixed again.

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
