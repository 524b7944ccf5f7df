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
make sp      # draw the core, then the typical S-parameter sweep: trim, then phase and S31 against V_VAR
make test    # the tests that CI runs
make layout  # draw the core's leaf cells into build/gds (needs $PYTHON_EXE with the klayout module)
make p1db    # the compression bench of the stretch row p1db at typical, which CI does not run (25 min)
make flow    # stock OpenROAD flow on the trim register, in build/flow
make plots RUN=FOLDER SOURCE='signoff run at COMMIT'  # datasheet curves (needs matplotlib)
```

`make sp` and `make p1db` print the bench's figures and the rows it feeds; `signoff sim` exits
non-zero while one of those rows is missed, so on the macro as it stands (s31 and the trim rows miss
at tt) make ends with an error after printing them. On a fresh clone at commit 305feab `make sp`
drew the core and ran in 2 minutes.

`.ci/run` installs what it uses, builds the trim register for ngspice, draws the core, runs
`make test`, then `signoff run` on signoff/comshift.toml (the macro) and signoff/core.toml (DRC,
LVS and one row on the drawn cells alone), and prints `signoff/pending`. signoff/p1db.toml adds the
compression bench to the macro's configuration for `make p1db`, which CI does not run.

Every command bench run trims its own circuit and mismatch sample first, at 27 C and nominal
supplies, then holds both codes at its corner's supply and temperature. The trim keeps the phase
code, then the gain code, then searches the phase code once more with the gain code held, all in one
ngspice process, and the residual and the trimmed phase are read with both held codes. No bench
reads a file that another bench or run wrote. The macro's signoff run is the long part of CI.
`.ci/run` on a clean clone took 50.2 minutes on 8 cores at commit 0ef5b92 (run L, below), with the
same circuit and benches as run J, which took 36.5 minutes at commit d001c8a, and run K, 36.0
minutes at commit 4db7911, against the 30 minutes asked of it. It had taken 33.0 and 34.2 minutes at
commits c5d5565 and dcb26da (runs G and H) and 34.6 and 36.6 minutes at commit 305feab (runs C and
D). Every point of a trim costs one operating point of 3 to 4 s of gmin stepping, and the 30
mismatch samples of the trim bench with their full phase sweeps, the 12 ring runs and the tone
transients take most of the time. The item stays open in `signoff/pending` (ci_length), after the
three attempts in the design notes (section Benches). In run L the longest bench folder, tran at
ff_cold, spans 11.9 minutes from its first file to its last.

The trim register takes ten bits on SDI, MSB first, the phase code and then the gain code, and
copies both into their latches on a rising SCLK edge while SUPD is high. RST_N sets both codes to 16.

## Results

The macro's RF and trim rows are judged on the extracted core: the circulator, the varactor, the
OTAs and the gain cell are drawn by `layout/core.py`, pass DRC and LVS (`signoff run
signoff/core.toml`, SIGNOFF PASS), and their capacitance-only extractions replace their schematics
in every bench of `signoff/comshift.toml`. The varactor pairs are pMOS devices whose source, drain
and well sit on each pair's centre, which keeps their junctions off node x, and the top level hangs
an estimate of each well's junction on the centres, because neither the kit's pMOS model nor the
extraction carries it. On this core the load tunes over more than 90 degrees at tt and ff_cold,
and with both codes held it trims within 5 degrees at ff_cold only (6.1 degrees at tt). The tuning
range and the whole-circuit function fail at VDD 1.08 V on slow, typical and fast dies, because the
inductor's loss follows VDD (design notes, section Active inductor and varactor). The locked corners
put only the slow die at 1.08 V, where the loss climbs past +120 ohm and the trim also runs to the
end of the phase DAC, so signoff prints no figure for the typical and fast dies there. S11 misses at
the slow corners, and also on a fast die at 85 C, another case that no locked corner holds. S31
stays below its window at every corner, because the gain cell that is stable at ff_cold with its
code at the top cannot bring R below zero at tt. The RF figures are small-signal. The datasheet
gives the input level at which they hold, and the power-down order that keeps the varactor oxide
within its rating. Every unmet row stands in `signoff/pending` with its figure.

One cause lies under the slow corners and the trim rows: the OTAs lag by 14 to 18 degrees at
2.44 GHz, so the inductor alone reads 3.3 times its low-frequency reactance, and the load's pole
(port 2 open) sits at 2.8 to 3.1 GHz at the held codes and down to 1.8 GHz at phase code 0. Three
recorded attempts at a flat inductor, all on the schematic, removed the lag but found that a 5 nH
inductor with a peak above 6.5 GHz does not fit 2.6 mA of tails at 1.08 V with plain
differential-pair OTAs on this kit (design notes, section Load pole). The OTA, the inductor and the
gain cell therefore stay as drawn. A varactor network for the flat inductor, without a fixed
capacitor and with its blocks' bottom plates away from x, is drawn and kept on the branch
load-pole-varactor, and the circulator whose S11 came 0.5 dB lower, on the branch circulator-s11,
because in the macro it left the admittance deck at ss_cold without an operating point.

Run B is `signoff run` of signoff/comshift.toml and of signoff/core.toml at commit 52adc11 on
2026-12-24, in a checkout with ../shared beside it. Run P is `make p1db` at the same commit. Runs C
and D are `.ci/run` on clean clones at commit 305feab on 2026-12-24, with an empty HOME, C with
../shared beside the clone and D with nothing beside it; both ended SIGNOFF OPEN for the macro and
SIGNOFF PASS for the core, and the macro's figures of runs C and D equal run B's in every row. Runs
G and H are `.ci/run` on clean clones in the same way, G at commit c5d5565 with ../shared beside the
clone and H at commit dcb26da with nothing beside it. The kicks run at 20 ps there instead of 10 ps,
which moved the two kick rows (G and H in the Run column); every other figure of runs G and H equals
run B's. Run I is `signoff run` of signoff/comshift.toml at commit e73c597, which added the
load-pole benches; there the inductor deck's operating point failed at ss_cold under KLU, and the
deck now runs on Sparse. Run J is `.ci/run` on a clean clone with an empty HOME at commit d001c8a,
with ../shared beside the clone: exit 0, comshift SIGNOFF OPEN (spec 15 of 32, every failure on the
pending list, faults 3 of 3) and core SIGNOFF PASS. Every figure below is from run B unless the Run
column names another; the circuit is the same in runs B to L, and run J's figures equal run C's in
every row that both print, save the two kick rows of runs G and H. Run K is the same at commit
4db7911 with nothing beside the clone: exit 0 after 36.0 minutes, the same verdicts (the lock not
compared) and the same figures as run J in every row. Run L is `.ci/run` on a clean clone with an
empty HOME at commit 0ef5b92 on 2026-12-25, with ../shared beside the clone: exit 0 after 50.2
minutes, lock PASS, comshift SIGNOFF OPEN (spec 15 of 32, every failure on the pending list, s31
noted as out of reach with its three attempt records, faults 3 of 3) and core SIGNOFF PASS. The
worst figure of every row in run L equals run J's. The commits after 0ef5b92 change only documents
and the text of the pending row ci_length.

| Figure | Typical | Worst corner | Limit | Status | Run |
|---|---|---|---|---|---|
| Phase tuning range at 2.44 GHz, V_VAR 0 to 1.2 V (E) | 150.9 deg | 3.94 deg (ss_hot) | at least 90 deg | unmet at ss_hot, ss_cold, and at VDD 1.08 V on typical and fast dies | B, sp |
| S31 over the tuning range (E) | -18.18 to -11.26 dB | -18.18 dB (tt) | -5 to -1 dB | unmet, out of reach | B, sp |
| Largest S11, 2.40 to 2.48 GHz (E) | -7.80 dB | -6.40 dB (ss_hot) | at most -7 dB | unmet at ss_hot, ss_cold, and on a fast die at 85 C | B, sp |
| Least Rollett K, 1 to 5 GHz (E) | 3.83 | 2.32 (ff_cold) | above 1 | met | B, sp |
| Largest \|delta\|, 1 to 5 GHz (E) | 0.425 | 0.456 (ss_hot) | below 1 | met | B, sp |
| Trim residual at 27 C, both codes held (E) | 6.08 deg | 22.0 deg (ss_hot, ss_cold) | at most 5 deg | unmet at tt, ss_hot, ss_cold | B, sp |
| Largest phase slope over the mean slope (E) | 3.75 | | project row, 2 at tt | unmet | B, sp |
| Phase sigma after trim, both codes held, 30 samples (E) | 28.2 deg | | at most 3 deg | unmet | B, trim |
| Phase sigma before trim, 30 samples (E) | 103.6 deg | | printed only | | B, trim |
| Phase sigma at V_VAR 0 and 1.2 V with the held codes, 30 samples (E) | 74.3, 13.4 deg | | printed only | | B, trim |
| Largest step between codes, 30 samples (E) | 122.8 deg | | project row, 10 deg | unmet | B, trim |
| Output phase span in the whole-circuit transient (E) | 148.0 deg | 3.82 deg (ss_hot) | at least 90 deg | unmet at ss_hot, ss_cold, and at VDD 1.08 V on typical and fast dies | B, tran |
| Closed-loop Re(Y) at x, least (E) | 0.688 mS | 0.211 mS (ff_cold) | project row, above 0 | met | B, ai_load |
| Closed-loop Re(Y) at y, least (E) | -0.181 mS | -0.351 mS (ff_cold) | project row, above 0 | unmet | B, ai_load |
| Gyrator ring-down, late over early window (E) | 0.0108 | 0.162 (ff_cold) | at most 0.5 | met | G and H, ai |
| Ringing after a kick (E) | 0.00064 mV | 0.528 mV (ff_cold) | at most 1 mV | met | G and H, ring |
| Start-up after supply ramps (E) | 433 ns | 748 ns (ss_cold) | at most 1000 ns | met | B, ring |
| Distance from the healthy operating point after ramps (E) | 3.5e-6 % | 5.4e-6 % (ff_cold) | project row, 2 % | met | B, ring |
| Largest thin-oxide voltage while the supplies rise (E) | 1.305 V | 1.345 V (ss_cold) | project row, at most 1.32 V | unmet at ss_cold; a fast fall of the supplies with V_VAR high exceeds the kit's 1.6 V rating | B, ring |
| Power from both supplies, held codes (E) | 35.0 mW | | at most 40 mW | met | B, power |
| Noise figure at 2.44 GHz (E) | 29.9 dB | | stretch, 20 dB | unmet | B, noise |
| Input 1 dB compression (E) | -21.8 dBm; small-signal gain -13.0 dB | | stretch, at least -10 dBm | unmet | P, p1db |
| Worst S13 of the circulator alone, 1 to 5 GHz (E) | -11.6 dB | -10.8 dB (ss_cold) | project row, -10 dB | met | B, circulator_sp |
| Model phase against the transistors over V_VAR, held codes (M against E) | 0.48 deg | | at most 5 deg | met | B, model |
| Failed checks of the logic bench, reset test included | 0 of 10,504 | | at most 0 | met | B, logic |
| Worst slack of the routed trim register, slow and fast corners, 5% derate | 0.354 ns, 0.115 ns (hold) | | at least 0 | met | B, flow |
| Routing and placement violations of the trim register | 0 | | at most 0 | met | B, flow |
| Excess phase of one OTA's transconductance at 2.44 GHz, code 16 tail (E) | 15.8 deg | 17.6 deg (ss_hot) | project row, at most 10 deg | unmet | J, ai_ota |
| Inductor alone at the held codes, reactance at 2.44 GHz over w L(0.3 GHz) (E) | 3.30 | 3.31 (ss_hot) | project row, at most 1.3 | unmet | J, sp |
| Inductor alone at the held codes, \|Z\| peak (E) | 4.27 GHz | 3.85 GHz (ss_cold) | project row, at least 6.5 GHz | unmet | J, sp |
| Load pole at the held codes, port 2 open (E) | 3.14 GHz | 2.77 GHz (ss_cold) | project row, at least 3.8 GHz | unmet | J, sp |
| Least load pole over every phase code (E) | 2.44 GHz | 1.83 GHz (ss_cold) | project row, at least 2.8 GHz | unmet | J, ai_load |
| Load R at 2.44 GHz at the held codes, V_VAR 0 to 1.2 V (E) | +11.1 to +15.5 ohm | +168.6 ohm (ss_hot), -15.7 ohm (ff_cold) | project row, 0 to +20 ohm | unmet at ss_hot, ff_cold, ss_cold | J, sp |
| Circulator alone, largest S11 from 2.40 to 2.48 GHz (E) | -8.14 dB | -7.37 dB (ss_hot) | project row, at most -9 dB | unmet | J, circulator_sp |
| Extracted circulator alone, S21 at 2.44 GHz | -5.95 dB | -6.34 dB (ss_hot) | project row, at least -8 dB | met | B, core |
| Core area from LVS, the four drawn cells | 63,845 um2 | | reported | | B, core |

The trim residual and the phase sigma are read with both held codes after the whole trim. At tt the
last step, with the gain held, keeps phase code 19 at 78.72 degrees against the reference of 84.8.
The output phase span of the tone transient reads the phase at V_VAR 0 and 1.2 V only, so a span
above 180 degrees prints as 360 degrees less the span (at ff_cold, 166.3 degrees against the sp
sweep's 193.9 in run B). The compression bench is not run by CI, so the macro's signoff run prints
its stretch row as not measured; run P, which took 25 minutes, gives -21.8 dBm at the held codes 19
and 31. The model row compares the model with the transistors at the held codes, where the model's
load is the one-port's own impedance, so it checks the cascade with the circulator, not the split of
the load into L and C. The model trim picks the same codes as the transistor trim at tt (phase 19,
gain 31, model bench of run B).

Block figures at typical, from run B:

| Block | Figure | Value | Bench |
|---|---|---|---|
| circulator, extracted | S21, S32 at 2.44 GHz | -5.95, -5.99 dB | circulator_sp |
| circulator, extracted | S11, S22, S33 | -8.21, -12.75, -8.33 dB | circulator_sp |
| circulator, extracted | S31 (isolation), worst S13 over 1 to 5 GHz | -28.4, -11.6 dB | circulator_sp |
| circulator | current from 3.3 V | 10.2 mA | circulator_sp |
| LC load at the held codes (phase 19, gain 31), extracted | R at V_VAR 0, 0.6, 1.2 V | +11.1, +13.1, +15.5 ohm | sp |
| LC load at the held codes, extracted | X at V_VAR 0, 0.6, 1.2 V | -12.0, +29.0, +69.7 ohm | sp |
| LC load at the held codes, extracted | load pole, port 2 open | 3.14 GHz | sp |
| inductor alone at the held codes, extracted | L at 0.3 GHz, X and R at 2.44 GHz | 3.10 nH, 156.7 ohm, +6.1 ohm | sp, run J |

At the other corners the sp bench of run B gives R at V_VAR 0.6 V of -14.4 ohm at ff_cold (phase
code 5), +146 ohm at ss_hot and +125 ohm at ss_cold (phase code 31), and node x resonates at 3.08,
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
