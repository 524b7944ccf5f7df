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
```

`.ci/run` installs what it uses, builds the trim register for ngspice, draws the core, runs
`make test`, then `signoff run` on each configuration in `signoff/` (comshift.toml for the macro,
core.toml for DRC, LVS and one row on the drawn cells alone), and prints `signoff/pending`.

The trim register takes ten bits on SDI, MSB first, the phase code and then the gain code, and
copies both into their latches on a rising SCLK edge while SUPD is high. RST_N sets both codes to 16.

## Results at typical

Schematic figures (S). The whole-run table of every corner is left in
`build/signoff/comshift/spec/table.md` by `make signoff`. The held trim code at typical is 15. Nothing is drawn yet, so no figure is extracted, although the
specification asks for extracted figures on the RF rows.

| Figure | Typical | Worst corner | Limit | Run |
|---|---|---|---|---|
| Phase tuning range at 2.44 GHz, V_VAR 0 to 1.2 V | 131.5 deg | 23.9 deg (ss_cold) | at least 90 deg | sp |
| S31 over the tuning range | -15.0 to -11.5 dB | -32.3 dB (ss_hot) | -5 to -1 dB | sp |
| Largest S11, 2.40 to 2.48 GHz | -8.3 dB | -8.1 dB (ss_cold) | at most -7 dB | sp |
| Least Rollett K, 1 to 5 GHz | 3.88 | 3.67 (ff_cold) | above 1 | sp |
| Largest \|delta\|, 1 to 5 GHz | 0.28 | 0.31 (ss_hot) | below 1 | sp |
| Trim residual at 27 C | 1.0 deg (code 15) | 7.0 deg (ff_cold) | at most 5 deg | sp |
| Phase sigma after trim, 30 samples | 2.73 deg | | at most 3 deg | trim |
| Phase sigma before trim, 30 samples | 27.5 deg | | printed | trim |
| Largest step between codes, 30 samples | 24.4 deg | | project row, 10 deg | trim |
| Phase span in the whole-circuit transient | 143.6 deg | 20.2 deg (ss_cold) | at least 90 deg | tran |
| Ringing after a kick, ports terminated | 0.0006 mV | 0.002 mV (ff_cold) | at most 1 mV | ring |
| Start-up after supply ramps | 332 ns | 507 ns (ss_hot) | at most 1000 ns | ring |
| Largest thin-oxide voltage during ramps | 1.02 V | 1.08 V (ss_cold) | 1.32 V | ring |
| Gyrator ring-down, late over early window | 0.002 | 0.014 (ff_cold) | at most 0.5 | ai |
| Power from both supplies | 34.5 mW | | at most 40 mW | power |
| Input P1dB (stretch) | -31.8 dBm | | at least -10 dBm | p1db |
| Noise figure from .noise (stretch) | 29.7 dB | | at most 20 dB | noise |

Every figure is from `signoff run signoff/comshift.toml` on 2026-12-22 (the first cut), except the
P1dB, which is from `signoff sim signoff/comshift.toml p1db --corner tt` after its sweep was moved
down to start at -50 dBm. The noise figure takes the input-referred density of ngspice's .noise; we
have not checked that the kit's poly resistors make noise in it. The model agreement,
logic bench and flow rows are not built yet. Every unmet row stands in `signoff/pending` with its figure.

Block figures at typical, from `signoff sim signoff/comshift.toml BENCH --corner tt`:

| Block | Figure | Value | Bench |
|---|---|---|---|
| circulator | S21, S32 at 2.44 GHz | -5.87, -5.86 dB | circulator_sp |
| circulator | S31 (isolation), worst S13 over 1 to 5 GHz | -29.2, -11.5 dB | circulator_sp |
| circulator | S11, S22, S33 | -10.2, -15.1, -9.9 dB | circulator_sp |
| circulator | current from 3.3 V | 10.2 mA | circulator_sp |
| LC load | L at code 16 | 8.40 nH | ai_load |
| LC load | reactance at V_VAR 0, 0.6, 1.2 V | -36.3, +1.9, +36.4 ohm | ai_load |
| LC load | least Re(Z) at port 2, 1 to 5 GHz, codes 0, 16, 31 | 4.9, 2.5, 2.2 ohm | ai_load |
| trim DAC | tail current at codes 0, 16, 31 | 76.1, 111.9, 145.3 uA | dac_codes |
| trim DAC | DNL | 0.0013 LSB | dac_codes |
| bias | tail current at code 16 at -40, 27, 85 C | 79.1, 111.9, 146.8 uA | bias_temp |
The LC load is simulated with ideal tail currents of 76, 100 and 145 uA in its bench, so its code
labels are nominal. The DAC and bias benches load the tail output with a diode-connected nMOS
stand-in, not the inductor.

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits/ | one subcircuit a file: circulator, varactor, ota, active_inductor, negative_conductance, trim_dac, bias, and the top comshift |
| layout/ | the klayout.db script that draws the core's leaf cells, and the script that draws doc/layout_core.png |
| rtl/ | trim_ctrl, the serial trim register |
| benches/ | block decks, the command benches (`comshift_bench.py`) and their testbench circuits in `decks/` |
| trim/ | the production trim script and its ngspice deck handling |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design review table, design notes and the layout picture |
