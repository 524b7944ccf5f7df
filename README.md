# comshift

comshift is a trimmed, all-active reflective-type variable phase shifter hard macro for one receive
channel of a 2.4 GHz MIMO beamforming radio, on IHP SG13G2. A wave entering port 1 of a three-nMOS
active circulator leaves at the internal port 2, reflects off a series LC load and returns through
the circulator to port 3. The load is a MOS varactor pair tuned by V_VAR in series with a gyrator
active inductor of two OTAs, so the reflection phase is pi - 2 atan((wL - 1/(wC))/Z0). A 5-bit DAC
sets the OTA tail currents, and a production trim at 27 C puts every die on one phase at
V_VAR = 0.6 V. The technique follows Zheng and Saavedra, "An Ultra-Compact CMOS Variable Phase
Shifter for 2.4-GHz ISM Applications", IEEE Transactions on Microwave Theory and Techniques, 2008,
Section II.

```
                 VDDHV 3.3 V                        VDD 1.2 V
 RFIN --Cb1--+-----------------+ P2  Cc1 +----------+ Cc2  X +-------------------+
  (port 1)   |   circulator    |---||----| varactor |--||----| active inductor   |
 RFOUT --Cb3-+ M1 M2 M3 ring   |         | pair     |        | OTA1, OTA2        |
  (port 3)   +--------^--------+         +----^-----+        +---------^---------+
                      | load bias             | VVAR                   | tails
 IREF ------------> bias mirrors <---- trim DAC <---- TRIM[4:0] <---- trim_ctrl
                                                          SCLK SDI SUPD RST_N -> SDO
```

## Set-up and the two main commands

The machine needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project
needs and does not contain. Only the last line `SIGNOFF PASS` of `signoff run` counts as signed
off; `SIGNOFF OPEN` means every failure is on the list in `signoff/pending`.

```
make sp      # typical S-parameter sweep: trim, then phase and S31 against V_VAR
make test    # the tests that CI runs
```

`.ci/run` installs what it uses, builds the trim register for ngspice, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Results at typical

Schematic figures (S), from `signoff sim signoff/comshift.toml BENCH --corner tt` on the committed
circuits; the whole-run table of every corner is in `build/signoff/comshift/spec/table.md` after
`make signoff`. The held trim code at typical is 15. Nothing is drawn yet, so no figure is extracted.

RESULTS_TABLE

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits/ | one subcircuit a file: circulator, varactor, ota, active_inductor, trim_dac, bias, and the top comshift |
| rtl/ | trim_ctrl, the serial trim register |
| benches/ | block decks, the command benches (`comshift_bench.py`) and their testbench circuits in `decks/` |
| trim/ | the production trim script and its ngspice deck handling |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests; their inputs in `tests/cases/` |
| doc/ | design review table and design notes |
