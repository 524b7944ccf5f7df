"""Command benches of comshift: each runs the production trim on its own sample, holds the code, and measures."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import cmath
import math
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from trim import production_trim as trim  # noqa: E402
from trim import spice  # noqa: E402

DECKS = ROOT / "benches" / "decks"
LOGIC_IMAGE = ROOT / "build" / "rtl" / "trim_ctrl"
LOGIC_COPY = "trim_ctrl.vvp"
FREQUENCY = 2.44e9
VVAR_POINTS = [round(0.1 * step, 1) for step in range(13)]
SCLK_PERIOD = 20e-9
EDGE = 100e-12
# Trapezoidal at 4 ps: Gear at 12 ps put the phase near resonance 14 degrees off the S-parameter
# sweep, 6 ps moved it by 0.6 degree against 3 ps, and halving 4 ps (tran_halved) moved it by 0.26
# degree at most (tt, extracted core).
TRAN_STEP = 4e-12
TRAN_METHOD = "trap"
TRAN_VVAR = [0.0, 1.2]
# Outside the tone windows the step may grow to 200 ps, where only the bias and the logic move. At tt
# the phase read 178.353 and 30.388 degrees at V_VAR 0 and 1.2 V with 200 ps as with 100 ps, in
# 11,425 time points instead of 14,013.
TRAN_MAX_STEP = 200e-12
GRID_SPACING = 1.8
# The tone starts 8 ns ahead of its window, and the window holds 10 periods. In the 4 ps run at tt
# the phase in such a window agreed within 0.05 degree with a 20-period window 10 ns after the
# tone's start, and a window 4 ns after the start was 0.4 degree short.
TONE_LEAD = 8e-9
TONE_WINDOW = 10 / FREQUENCY
# The compression bench reads amplitudes alone, which trapezoidal integration keeps at 6 ps, and its
# 126 ns of stepped levels took an hour at 3 ps.
P1DB_STEP = 6e-12
LOAD_VVAR = [0.0, 0.6, 1.2]
BOLTZMANN = 1.380649e-23

RAMP_WINDOW = 3e-6
# Largest step of every ramp run, the slow ramp's print step: the settling it measures is judged
# against 1000 ns. The fast ramp's window took 6,000 steps at ramp/200 and about 1,500 at 2 ns.
RAMP_MAX_STEP = 10e-9
KICK_AT = 2e-9
KICK_PLACES = ["x", "p2", "rf"]
# Trapezoidal at 20 ps, 5 points in a period of a 10 GHz mode. Trapezoidal integration maps a
# growing mode to a growing one and adds no damping of its own at any step, where Gear at 2 ps takes
# roughly a quarter off such a mode every 10 ns. At the worst cases of the rows (ff_cold) 20 ps reads
# more than 10 ps, never less: ringing 0.519 and 0.528 mV against 0.482 and 0.471 (V_VAR 0, kicks
# at x and rf), ring-down 0.114 to 0.162 against 0.1075 to 0.158 (phase code 0, gain code 31, V_VAR 0);
# halving 10 ps had moved a ring-down from 0.0371 to 0.0362.
KICK_METHOD = "trap"
KICK_STEP = 20e-12
AI_GAINS = [31]
# Phase and gain codes of the admittance bench, both ends of each DAC, and its two nodes
ADMITTANCE_CODES = [0, 31]
ADMITTANCE_NODES = ["x", "y"]
# Load pole over every phase code, port 2 open, at one gain code and V_VAR point
POLE_GAIN = 16
POLE_VVAR = 0.6
# Inductor alone: inductance at 0.3 GHz, reactance at 2.44 GHz, |Z| peak from 1 to 40 GHz
INDUCTOR_LOW = 0.3e9
INDUCTOR_SWEEP = (1e9, 40e9)
# The sp sweep and the trim's last step read the same point in two decks of one draw.
HELD_PHASE_TOLERANCE = 0.05

# Bias nodes that must settle to their healthy operating point after a ramp.
SETTLE_NODES = ["xdut.vbu", "xdut.itail", "xdut.vcm", "xdut.ild"]

# Thin-oxide nodes probed in the ring bench: the two sides of each oxide inside the macro.
OXIDE_PAIRS = [
    ("xdut.centre1", "xdut.xvaractor.outa"),
    ("xdut.centre1", "xdut.xvaractor.outb"),
    ("xdut.centre2", "xdut.xvaractor.outa"),
    ("xdut.centre2", "xdut.xvaractor.outb"),
    ("xdut.centre3", "xdut.xvaractor.outa"),
    ("xdut.centre3", "xdut.xvaractor.outb"),
    ("xdut.x", "xdut.xinductor.xota1.tail"),
    ("xdut.vcm", "xdut.xinductor.xota1.tail"),
    ("xdut.vcm", "xdut.xinductor.xota2.tail"),
    ("xdut.y", "xdut.xinductor.xota2.tail"),
]


class Bench:
    def __init__(self):
        try:
            self.header_path = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddhv = float(os.environ["SIGNOFF_VDDHV"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"bench: {missing} is not set; run it through signoff")
        self.header = spice.read_header(self.header_path)

    def at_trim_conditions(self):
        return (self.temp, self.vdd, self.vddhv) == (trim.TRIM_TEMP, trim.NOMINAL_VDD, trim.NOMINAL_VDDHV)

    def held_trim(self, full_sweep=False):
        """The production trim of this run's own circuit and sample, at 27 C and nominal supplies."""
        with trim.NgspiceBackend(self.header_path, self.netlist, self.folder) as backend:
            return trim.run_trim(backend, full_sweep=full_sweep)

    def deck(self, name, testbench, control, params, substitutions=None, options=spice.FAST_OPTIONS):
        body = (DECKS / testbench).read_text()
        for key, value in (substitutions or {}).items():
            body = body.replace(f"@{key}@", value)
        if "@" in body.split(".control")[0]:
            raise SystemExit(f"bench: unfilled placeholder in {testbench}")
        text = spice.compose(f"comshift {name}", self.header, self.netlist,
                             body + control + f'\necho "{spice.DONE}"\n.endc\n', params, options=options)
        return spice.run(text, self.folder, name)


def emit(name, value, digits=4):
    if value is None or (isinstance(value, float) and (math.isnan(value) or math.isinf(value))):
        raise SystemExit(f"bench: figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def sparameters(path):
    """Frequency and the four two-port S-parameters from a wrdata file of S_1_1 S_1_2 S_2_1 S_2_2."""
    rows = measure.read_columns(path, 9, header=True)
    out = []
    for row in rows:
        s = [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(4)]
        out.append((row[0],) + tuple(s))
    return out


def at_frequency(rows, frequency):
    best = min(rows, key=lambda row: abs(row[0] - frequency))
    if abs(best[0] - frequency) > 1e6:
        raise SystemExit(f"bench: no sweep point at {frequency:g} Hz")
    return best


def run_sp(bench):
    held = bench.held_trim()
    # V_VAR is stepped with alter, which skips the circuit reload that a reset costs.
    control = "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    for vvar in VVAR_POINTS:
        control += (f"alter vvarsource dc={vvar}\nsp lin 201 1e9 5e9\n"
                    f"wrdata sp_{vvar}.dat S_1_1 S_1_2 S_2_1 S_2_2\ndestroy all\n")
    bench.deck("sp", "sp_testbench.cir", control, {"code": held.code, "gain": held.gain, "vvar": 0.6})
    phases = []
    for vvar in VVAR_POINTS:
        rows = sparameters(bench.folder / f"sp_{vvar}.dat")
        _, s11, s12, s21, s22 = at_frequency(rows, FREQUENCY)
        phases.append(math.degrees(cmath.phase(s21)))
        emit("s31_db", measure.db20(s21))
        band = [row for row in rows if 2.40e9 - 1e6 <= row[0] <= 2.48e9 + 1e6]
        emit("s11_db", max(measure.db20(row[1]) for row in band))
        stability = [measure.rollett(row[1], row[2], row[3], row[4]) for row in rows]
        emit("k", min(k for k, _ in stability))
        emit("delta_mag", max(delta for _, delta in stability))
        emit(f"phase_vvar{vvar}_deg", phases[-1])
        emit(f"s13_worst_vvar{vvar}_db", max(measure.db20(row[2]) for row in rows))
    emit("phase_range_deg", measure.phase_span_deg(phases))
    emit("phase_slope_ratio", measure.slope_ratio(phases))
    # residual from the trim's last step, which reads the phase with both held codes
    emit("trim_phase_deg", held.phase_deg)
    emit("trim_residual_deg", held.residual_deg)
    emit("trim_gain_error_db", held.gain_error_db)
    if bench.at_trim_conditions():
        own = phases[VVAR_POINTS.index(trim.TRIM_VVAR)]
        if trim.distance_deg(own, held.phase_deg) > HELD_PHASE_TOLERANCE:
            raise SystemExit(f"bench: the trim read {held.phase_deg:.3f} deg with the held codes, the sweep {own:.3f}")
    emit("held_code", held.code)
    emit("held_gain", held.gain)
    load_at_held_codes(bench, held)
    inductor_at_held_codes(bench, held)


def load_at_held_codes(bench, held):
    """The LC load alone at the held codes: R and X at 2.44 GHz, and the self-resonance of node x."""
    control = "\n.control\nset wr_singlescale\n"
    for vvar in LOAD_VVAR:
        control += (f"alter vvarsource dc={vvar}\nac lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}\n"
                    f"let zload = v(p2)\nwrdata load_{vvar}.dat real(zload) imag(zload)\ndestroy all\n")
    control += ("alterparam vvar=0.6\nalterparam inp2=0\nalterparam inx=1\nreset\nac lin 381 0.5e9 10e9\n"
                "wrdata load_x.dat real(v(x)) imag(v(x))\n")
    bench.deck("load", "load_testbench.cir", control,
               {"code": held.code, "gain": held.gain, "vvar": 0.6, "inp2": 1, "inx": 0})
    for vvar in LOAD_VVAR:
        rows = measure.read_columns(bench.folder / f"load_{vvar}.dat", 3)
        middle = rows[len(rows) // 2]
        if abs(middle[0] - FREQUENCY) > 1e6:
            raise SystemExit("bench: load sweep missed 2.44 GHz")
        tag = str(vvar).replace(".", "")
        emit(f"load_r_vvar{tag}_ohm", middle[1])
        emit(f"load_x_vvar{tag}_ohm", middle[2])
        emit("load_r_ohm", middle[1])
    rows = measure.read_columns(bench.folder / "load_x.dat", 3)
    emit("load_pole_ghz", measure.first_fall_through_zero([row[0] for row in rows],
                                                          [row[2] for row in rows]) / 1e9)


def inductor_at_held_codes(bench, held):
    """The gyrator and its gain cell alone at the held codes, x driven by a unit AC current."""
    low, high = INDUCTOR_SWEEP
    control = ("\n.control\nset wr_singlescale\n"
               f"ac lin 1 {INDUCTOR_LOW:g} {INDUCTOR_LOW:g}\nwrdata inductor_low.dat real(v(x)) imag(v(x))\ndestroy all\n"
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nwrdata inductor_band.dat real(v(x)) imag(v(x))\ndestroy all\n"
               f"ac dec 200 {low:g} {high:g}\nwrdata inductor_sweep.dat mag(v(x))\n")
    # Sparse, not KLU: at ss_cold with both codes at 31 the KLU operating point of this deck failed
    # (trouble at itail), where Sparse converges and gives the other corners' figures to four digits.
    bench.deck("inductor", "inductor_testbench.cir", control, {"code": held.code, "gain": held.gain},
               options=spice.OP_OPTIONS)
    lowest = measure.read_columns(bench.folder / "inductor_low.dat", 3)
    band = measure.read_columns(bench.folder / "inductor_band.dat", 3)
    if len(lowest) != 1 or len(band) != 1:
        raise SystemExit("bench: the inductor deck wrote no single point")
    inductance = lowest[0][2] / (2 * math.pi * INDUCTOR_LOW)
    if inductance <= 0:
        raise SystemExit(f"bench: the inductor is not inductive at {INDUCTOR_LOW / 1e9:g} GHz")
    emit("inductor_l_nh", inductance * 1e9)
    emit("inductor_x_ohm", band[0][2])
    emit("inductor_r_ohm", band[0][1])
    emit("inductor_ratio", band[0][2] / (2 * math.pi * FREQUENCY * inductance))
    rows = measure.read_columns(bench.folder / "inductor_sweep.dat", 2)
    peak = max(range(len(rows)), key=lambda index: rows[index][1])
    if peak == len(rows) - 1:
        # no peak inside the sweep: its top is a lower bound of the peak
        print(f"inductor: |Z| still rising at {high / 1e9:g} GHz", file=sys.stderr)
    emit("inductor_peak_ghz", rows[peak][0] / 1e9)


def run_trim(bench):
    # every code, for the steps between codes
    held = bench.held_trim(full_sweep=True)
    reference = trim.REFERENCE_DEG
    emit("phase_deg", reference + trim.wrap_deg(held.phase_deg - reference))
    emit("phase_untrimmed_deg", reference + trim.wrap_deg(held.phases[trim.MID_CODE] - reference))

    # ends of the tuning range with the held codes, for an array that shares one phase code
    control = "\n.control\n"
    for vvar in (0.0, 1.2):
        control += (f"alter vvarsource dc={vvar}\nsp lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}\n"
                    f"let phase = 180/pi*ph(S_2_1[1])\necho \"endpoint {vvar} $&phase\"\ndestroy all\n")
    text = bench.deck("trim_ends", "sp_testbench.cir", control, {"code": held.code, "gain": held.gain, "vvar": 0.6})
    ends = dict(spice.records(text, "endpoint", 2))
    if sorted(ends) != [0.0, 1.2]:
        raise SystemExit("bench: missing phase at an end of the tuning range")
    emit("phase_vvar0_deg", reference + trim.wrap_deg(ends[0.0] - reference))
    emit("phase_vvar12_deg", reference + trim.wrap_deg(ends[1.2] - reference))
    emit("held_code", held.code)
    emit("held_gain", held.gain)
    steps = held.steps_deg()
    emit("step_max_deg", max(abs(step) for step in steps.values()))
    emit("step_min_deg", min(abs(step) for step in steps.values()))
    for code, step in steps.items():
        emit(f"step_code{code}_deg", step)


def serial_load(code, gain, start=20e-9, vdd=1.2):
    """PWL strings for a reset, ten SDI bits (phase code, then gain code, MSB first) and an update strobe."""
    def pwl(points):
        text, level = [], None
        for time, value in points:
            if level is not None and value != level:
                text.append(f"{time:.4g} {level:g}")
                text.append(f"{time + EDGE:.4g} {value:g}")
            elif level is None:
                text.append(f"0 {value:g}")
            level = value
        return " ".join(text)

    rstn = [(0.0, vdd), (2e-9, 0.0), (12e-9, vdd)]
    sclk, sdi, supd = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    bits = [(value >> shift) & 1 for value in (code, gain) for shift in (4, 3, 2, 1, 0)]
    for index in range(len(bits) + 1):
        rise = start + index * SCLK_PERIOD + SCLK_PERIOD / 2
        if index < len(bits):
            sdi.append((rise - SCLK_PERIOD / 2, vdd * bits[index]))
        else:
            supd.append((rise - SCLK_PERIOD / 2, vdd))
        sclk.append((rise, vdd))
        sclk.append((rise + SCLK_PERIOD / 2, 0.0))
    end = start + (len(bits) + 1) * SCLK_PERIOD
    supd.append((end, 0.0))
    return {"sclk_pwl": pwl(sclk), "sdi_pwl": pwl(sdi), "supd_pwl": pwl(supd), "rstn_pwl": pwl(rstn)}, end


def copy_logic_image(folder):
    """Copy the trim register's Icarus image into the run folder, where the decks run.

    ngspice lowercases the deck, d_cosim's file name among it, so an absolute path with a capital
    letter in it is not found; the decks name the copy by its lowercase name instead.
    """
    if not LOGIC_IMAGE.exists():
        raise SystemExit(f"bench: {LOGIC_IMAGE} is missing; run make rtl")
    shutil.copyfile(LOGIC_IMAGE, Path(folder) / LOGIC_COPY)


def logic_waves(bench, held):
    waves, loaded = serial_load(held.code, held.gain, vdd=bench.vdd)
    waves["logic_image"] = LOGIC_COPY
    waves["logic_threshold"] = f"{bench.vdd / 2:g}"
    waves["logic_high"] = f"{bench.vdd:g}"
    return waves, loaded


def step_grid(intervals, step):
    """PWL of a dummy source with a corner every 1.8 steps inside the intervals.

    After each corner ngspice restarts at no more than a tenth of the spacing and at most doubles
    the step, so no step between two corners exceeds 0.55 of their spacing. largest_step checks it
    on every run.
    """
    spacing = GRID_SPACING * step
    times = [0.0]
    for start, stop in intervals:
        count = int(math.ceil((stop - start) / spacing))
        times += [start + k * spacing for k in range(count + 1) if start + k * spacing > times[-1]]
    return " ".join(f"{time:.12g} 0" for time in times)


def largest_step(rows, start, stop):
    times = [row[0] for row in rows if start <= row[0] <= stop]
    if len(times) < 2:
        raise SystemExit("bench: no time points in a fine window")
    return max(b - a for a, b in zip(times, times[1:]))


def tran_runs(bench, held, vvar_points, stops, name, saved, amplitudes, fines, step=None):
    """One transient a V_VAR point, each from its own operating point, with the logic loading the code.

    Each point is its own ngspice run of the same circuit text and seed, because the Icarus process
    behind d_cosim cannot restart at time zero after a reset. The runs go side by side, one thread each.
    stops, amplitudes and fines hold one entry a run. The step is at most bench.step (or step) inside
    a run's fine intervals, where a tone is measured, and bench.coarse elsewhere.
    """
    step = step or bench.step

    def one(index):
        waves, _ = logic_waves(bench, held)
        waves["amplitude_pwl"] = amplitudes[index]
        waves["vvar_pwl"] = "0 {vvar}"
        waves["grid_pwl"] = step_grid(fines[index], step)
        control = (f"\n.control\nset wr_singlescale\nsave {' '.join(saved)}\n"
                   f"option method={bench.method}\ntran {step:g} {stops[index]:.4g} 0 {bench.coarse:g}\nwrdata {name}_{index}.dat {' '.join(saved)}\n")
        bench.deck(f"{name}_{index}", "tran_testbench.cir", control,
                   {"code": held.code, "gain": held.gain, "vvar": vvar_points[index]}, waves)
        return measure.read_columns(bench.folder / f"{name}_{index}.dat", 1 + len(saved))

    copy_logic_image(bench.folder)
    with ThreadPoolExecutor(max_workers=len(vvar_points)) as pool:
        runs = list(pool.map(one, range(len(vvar_points))))
    for rows, intervals in zip(runs, fines):
        for start, end in intervals:
            longest = largest_step(rows, start, end)
            if longest > 1.01 * step:
                raise SystemExit(f"bench: a step of {longest:.3g} s inside a fine window")
    return runs


def run_tran(bench):
    held = bench.held_trim()
    _, loaded = serial_load(held.code, held.gain, vdd=bench.vdd)
    window = (loaded + 290e-9 + TONE_LEAD, loaded + 290e-9 + TONE_LEAD + TONE_WINDOW)
    # 2 mV of EMF is -50 dBm available into 50 ohm. The reflection gain puts more current through
    # the gyrator for each incident volt, so -40 dBm would sit only about 4 dB below compression.
    # The tone and the fine step start TONE_LEAD ahead of the window, 290 ns after the codes load.
    start = window[0] - TONE_LEAD
    count = len(TRAN_VVAR)
    runs = tran_runs(bench, held, TRAN_VVAR, [window[1] + 1e-9] * count, "tran",
                     ["v(tone)", "v(rfout)"] + [f"v({bit}{k})" for bit in "tg" for k in range(5)],
                     [f"0 0 {start:.6g} 0 {start + 0.1e-9:.6g} 0.002"] * count, [[(start, window[1] + 1e-9)]] * count)
    phases = []
    for vvar, rows in zip(TRAN_VVAR, runs):
        times = [row[0] for row in rows]
        phase = measure.relative_phase_deg(times, [row[1] for row in rows], [row[2] for row in rows],
                                           FREQUENCY, *window)
        loaded_code = sum(1 << k for k in range(5) if rows[-1][3 + k] > bench.vdd / 2)
        loaded_gain = sum(1 << k for k in range(5) if rows[-1][8 + k] > bench.vdd / 2)
        if (loaded_code, loaded_gain) != (held.code, held.gain):
            raise SystemExit(f"bench: logic loaded codes {loaded_code}/{loaded_gain}, trim held {held.code}/{held.gain}")
        emit(f"phase_vvar{vvar}_deg", phase)
        phases.append(phase)
    emit("phase_span_deg", measure.phase_span_deg(phases))
    emit("loaded_code", held.code)
    emit("loaded_gain", held.gain)


def ramp_cases():
    """Slow and fast ramps in both supply orders: (name, vdd start, vddhv start, ramp)."""
    # The slow ramp is 2 us: on a 10 us ramp the last 10% alone takes 1 us, longer than the
    # start-up limit, and every supply-dependent current moves by more than 2% over it.
    cases = []
    for speed, ramp in (("slow", 2e-6), ("fast", 100e-9)):
        cases.append((f"{speed}_vdd_first", 0.0, ramp, ramp))
        cases.append((f"{speed}_vddhv_first", ramp, 0.0, ramp))
    return cases


def run_ring(bench):
    held = bench.held_trim()
    vvar = float(os.environ["SIGNOFF_VVAR"])
    probes = ["i(vsupply)", "i(vsupplyhv)"] + [f"v({node})" for node in SETTLE_NODES]
    oxide = sorted({node for pair in OXIDE_PAIRS for node in pair})
    saved = probes + [f"v({node})" for node in oxide]
    params = {"code": held.code, "gain": held.gain, "vvar": vvar, "start_vdd": 0, "start_hv": 0, "ramp": 1e-9, "kick_at": 1,
              "powered": 1}
    control = "\n.control\nset wr_singlescale\n"
    control += f"op\nwrdata ring_op.dat {' '.join(saved)}\nalterparam powered=0\n"
    for name, start_vdd, start_hv, ramp in ramp_cases():
        end = max(start_vdd, start_hv) + ramp + RAMP_WINDOW
        control += (f"alterparam start_vdd={start_vdd:g}\nalterparam start_hv={start_hv:g}\nalterparam ramp={ramp:g}\n"
                    f"reset\nsave {' '.join(saved)}\ntran {ramp / 200:g} {end:g} 0 {RAMP_MAX_STEP:g} uic\n"
                    f"wrdata ring_{name}.dat {' '.join(saved)}\n")
    control += ("alterparam powered=1\nalterparam start_vdd=0\nalterparam start_hv=0\nalterparam ramp=1e-9\n"
                f"alterparam kick_at={KICK_AT:g}\n")
    for place in KICK_PLACES:
        flags = "".join(f"alterparam kick{other}={int(other == place)}\n" for other in KICK_PLACES)
        control += (f"{flags}reset\noption method={KICK_METHOD}\nsave v(rfout) v(xdut.x)\n"
                    f"tran {bench.kick_step:g} {KICK_AT + 30e-9:g} 0 {bench.kick_step:g}\nwrdata ring_kick_{place}.dat v(rfout) v(xdut.x)\n")
    params.update({f"kick{place}": 0 for place in KICK_PLACES})
    bench.deck("ring", "ring_testbench.cir", control, params)

    healthy = measure.read_columns(bench.folder / "ring_op.dat", 1 + len(saved))[0][1:]
    worst_time, worst_error, worst_oxide = 0.0, 0.0, 0.0
    for name, start_vdd, start_hv, ramp in ramp_cases():
        case_time = 0.0
        rows = measure.read_columns(bench.folder / f"ring_{name}.dat", 1 + len(saved))
        times = [row[0] for row in rows]
        powered_at = max(start_vdd, start_hv) + 0.9 * ramp
        for index in range(len(probes)):
            values = [row[1 + index] for row in rows]
            target = healthy[index]
            if target == 0.0:
                raise SystemExit(f"bench: healthy value of {probes[index]} is zero")
            error = abs(values[-1] - target) / abs(target) * 100.0
            worst_error = max(worst_error, error)
            try:
                settle = measure.settling_time(times, values, target, 0.02, powered_at)
            except measure.MeasureError:
                # never inside the band: the whole window after power-up is reported, which fails the row
                settle = times[-1] - powered_at
            case_time = max(case_time, settle)
            print(f"settling of {probes[index]} after {name}: {settle * 1e9:.4g} ns", file=sys.stderr)
        worst_time = max(worst_time, case_time)
        for gate, channel in OXIDE_PAIRS:
            g, c = 1 + len(probes) + oxide.index(gate), 1 + len(probes) + oxide.index(channel)
            worst_oxide = max(worst_oxide, max(abs(row[g] - row[c]) for row in rows))
        emit(f"startup_{name}_ns", case_time * 1e9)
    emit("startup_ns", worst_time * 1e9)
    emit("startup_error_pct", worst_error)
    emit("oxide_max_v", worst_oxide)

    late = (KICK_AT + 20e-9, KICK_AT + 30e-9)
    for place in KICK_PLACES:
        rows = measure.read_columns(bench.folder / f"ring_kick_{place}.dat", 3)
        times = [row[0] for row in rows]
        ring = max(measure.peak_to_peak(times, [row[column] for row in rows], *late) for column in (1, 2))
        print(f"ringing after a kick at {place}: {ring * 1e3:.4g} mV", file=sys.stderr)
        emit("ring_mv", ring * 1e3)
    emit("held_code", held.code)
    emit("held_gain", held.gain)


def run_ai(bench):
    code = int(float(os.environ["SIGNOFF_CODE"]))
    vvar = float(os.environ["SIGNOFF_VVAR"])
    # The kicks run at gain code 31 alone, the strongest negative conductance; the admittance rows
    # take both ends.
    control = "\n.control\nset wr_singlescale\n"
    for gain in AI_GAINS:
        for place in KICK_PLACES:
            flags = " ".join(f"alterparam kick{other}={int(other == place)}\n" for other in KICK_PLACES)
            control += (f"alterparam gain={gain}\n{flags}reset\noption method={KICK_METHOD}\nsave v(xdut.x)\n"
                        f"tran {bench.kick_step:g} {KICK_AT + 12e-9:g} 0 {bench.kick_step:g}\nwrdata ai_{gain}_{place}.dat v(xdut.x)\n")
    params = {"code": code, "gain": 0, "vvar": vvar, "kick_at": KICK_AT}
    params.update({f"kick{place}": 0 for place in KICK_PLACES})
    bench.deck("ai", "ai_testbench.cir", control, params)
    for gain in AI_GAINS:
        for place in KICK_PLACES:
            rows = measure.read_columns(bench.folder / f"ai_{gain}_{place}.dat", 2)
            times = [row[0] for row in rows]
            ratio = measure.decay_ratio(times, [row[1] for row in rows], (KICK_AT + 0.2e-9, KICK_AT + 2.2e-9),
                                        (KICK_AT + 8e-9, KICK_AT + 10e-9))
            print(f"decay of x after a kick at {place}, gain code {gain}: {ratio:.4g}", file=sys.stderr)
            emit("decay_ratio", ratio)


def run_ai_load(bench):
    """Least Re(Y) at x and at y, 0.5 to 10 GHz, phase and gain codes 0 and 31, V_VAR 0, 0.6, 1.2 V.

    Each case is two AC sweeps, injecting at x and then at y, and each sweep takes its own operating
    point; only the reset between them is saved. The two phase codes run side by side, one ngspice process each, so the bench, the last of a signoff run, holds
    its end for half as long. KLU: at ss_cold with phase code 0 and gain code 31 the Sparse solver
    failed gmin, source and transient stepping to the operating point (NaN at the circulator).
    """
    def one(code):
        control = "\n.control\n"
        for gain in ADMITTANCE_CODES:
            for vvar in LOAD_VVAR:
                control += (f"alterparam code={code}\nalterparam gain={gain}\nalterparam vvar={vvar}\n"
                            "alterparam inx=1\nalterparam iny=0\nreset\n")
                for node in ("x", "y"):
                    if node == "y":
                        # same codes and V_VAR: the injection moves without a reset, and ac takes
                        # its own operating point again
                        control += "alter iinjectx acmag=0\nalter iinjecty acmag=1\n"
                    control += (f"ac dec 200 0.5e9 10e9\nlet yreal = real(1/v(xdut.{node}))*1e3\n"
                                "meas ac ymin min yreal\nmeas ac fmin min_at yreal\n"
                                f"echo \"admittance {ADMITTANCE_NODES.index(node)} {code} {gain} {vvar} $&ymin $&fmin\"\n"
                                "destroy all\n")
        text = bench.deck(f"ai_load_{code}", "ai_load_testbench.cir", control,
                          {"code": code, "gain": 0, "vvar": 0.6, "inx": 1, "iny": 0})
        return spice.records(text, "admittance", 6)

    def poles():
        # every phase code in one process, set by alter as the trim does
        control = "\n.control\nset wr_singlescale\n"
        for code in trim.CODES:
            control += "".join(f"alter vbit{bit} dc={bench.vdd * ((code >> bit) & 1):g}\n" for bit in range(5))
            control += f"ac lin 96 0.5e9 10e9\nwrdata pole_{code}.dat real(v(x)) imag(v(x))\ndestroy all\n"
        bench.deck("load_poles", "load_testbench.cir", control,
                   {"code": 0, "gain": POLE_GAIN, "vvar": POLE_VVAR, "inp2": 0, "inx": 1})
        found = {}
        for code in trim.CODES:
            rows = measure.read_columns(bench.folder / f"pole_{code}.dat", 3)
            found[code] = measure.first_fall_through_zero([row[0] for row in rows], [row[2] for row in rows])
        return found

    with ThreadPoolExecutor(max_workers=len(ADMITTANCE_CODES) + 1) as pool:
        pending = pool.submit(poles)
        runs = list(pool.map(one, ADMITTANCE_CODES))
        pole = pending.result()
    for code, frequency in pole.items():
        print(f"load pole at phase code {code}: {frequency / 1e9:.4g} GHz", file=sys.stderr)
    least = min(pole, key=pole.get)
    emit("load_pole_least_ghz", pole[least] / 1e9)
    emit("load_pole_least_code", least)
    rows = [row for run in runs for row in run]
    if len(rows) != len(ADMITTANCE_NODES) * len(ADMITTANCE_CODES) ** 2 * len(LOAD_VVAR):
        raise SystemExit(f"bench: {len(rows)} admittance cases read")
    for index, code, gain, vvar, least, frequency in rows:
        node = ADMITTANCE_NODES[int(index)]
        print(f"case {node} code {code:g} gain {gain:g} vvar {vvar:g}: least Re(Y) {least:.6g} mS "
              f"at {frequency / 1e9:.6g} GHz", file=sys.stderr)
        emit(f"admittance_{node}_ms", least, 6)


def run_power(bench):
    held = bench.held_trim()
    _, loaded = serial_load(held.code, held.gain, vdd=bench.vdd)
    start, stop = loaded + 150e-9, loaded + 170e-9
    rows = tran_runs(bench, held, [0.6], [stop], "power", ["i(vsupply)", "i(vsupplyhv)"], ["0 0"], [[]])[0]
    window = [row for row in rows if start <= row[0] <= stop]
    if len(window) < 10:
        raise SystemExit("bench: too few samples in the power window")
    core = -sum(row[1] for row in window) / len(window) * bench.vdd
    high = -sum(row[2] for row in window) / len(window) * bench.vddhv
    emit("power_vdd_mw", core * 1e3)
    emit("power_vddhv_mw", high * 1e3)
    emit("power_mw", (core + high) * 1e3)
    emit("held_code", held.code)
    emit("held_gain", held.gain)


def run_noise(bench):
    held = bench.held_trim()
    control = ("\n.control\noption sparse\nnoise v(rfout) vsource lin 2 2.44e9 2.45e9\n"
               "setplot noise1\nlet density = inoise_spectrum[0]\necho \"noisepoint $&density\"\n")
    text = bench.deck("noise", "noise_testbench.cir", control, {"code": held.code, "gain": held.gain, "vvar": 0.6},
                      options=spice.OP_OPTIONS)
    rows = spice.records(text, "noisepoint", 1)
    if len(rows) != 1:
        raise SystemExit("bench: no input-referred noise density")
    density = rows[0][0]
    source = 4.0 * BOLTZMANN * (bench.temp + 273.15) * 50.0
    emit("nf_db", 10.0 * math.log10(density ** 2 / source))
    emit("held_code", held.code)
    emit("held_gain", held.gain)


def run_p1db(bench):
    held = bench.held_trim()
    _, loaded = serial_load(held.code, held.gain, vdd=bench.vdd)
    # The lowest level sets the small-signal gain, so it sits well below the inductor's compression.
    levels = [-50.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -6.0, -3.0, 0.0, 3.0]
    # Three runs of four levels side by side, each stepping up from no tone, so the bench does not
    # hold the end of CI for the length of all twelve.
    groups = [levels[k:k + 4] for k in range(0, len(levels), 4)]
    begin = loaded + 150e-9
    amplitudes, stops, fines, marks = [], [], [], []
    for group in groups:
        time = begin
        steps = ["0 0"]
        for level in group:
            # EMF amplitude for the available power of a 50 ohm source
            amplitude = math.sqrt(8.0 * 50.0 * 1e-3 * 10 ** (level / 10.0))
            steps.append(f"{time:.6g} {amplitude:.5g}")
            marks.append((len(stops), time + 6e-9, time + 10.1e-9))
            time += 10.5e-9
            steps.append(f"{time - 0.1e-9:.6g} {amplitude:.5g}")
        amplitudes.append(" ".join(steps))
        stops.append(time)
        fines.append([(begin, time)])
    runs = tran_runs(bench, held, [0.6] * len(groups), stops, "p1db", ["v(tone)", "v(rfout)"], amplitudes,
                     fines, bench.p1db_step)
    pout = []
    for index, start, stop in marks:
        times = [row[0] for row in runs[index]]
        out = [row[2] for row in runs[index]]
        amplitude = abs(measure.tone_phasor(times, out, FREQUENCY, start, stop))
        pout.append(10.0 * math.log10(amplitude ** 2 / (2.0 * 50.0) / 1e-3))
    emit("gain_small_db", pout[0] - levels[0])
    emit("p1db_dbm", measure.compression_point(levels, pout))
    emit("held_code", held.code)
    emit("held_gain", held.gain)


def main(argv=None):
    benches = {"sp": run_sp, "trim": run_trim, "tran": run_tran, "ring": run_ring, "ai": run_ai, "ai_load": run_ai_load,
               "power": run_power, "noise": run_noise, "p1db": run_p1db}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--step", type=float, default=TRAN_STEP, help="largest time step where a tone is measured")
    parser.add_argument("--p1db-step", type=float, default=P1DB_STEP, help="largest time step of the compression levels")
    parser.add_argument("--coarse", type=float, default=TRAN_MAX_STEP, help="largest time step outside the tone windows")
    parser.add_argument("--method", choices=("gear", "trap"), default=TRAN_METHOD)
    parser.add_argument("--kick-step", type=float, default=KICK_STEP, help="time step of the kick transients")
    parser.add_argument("--halved", action="store_true", help="halve the fine and the coarse step of the tone transients")
    args = parser.parse_args(argv)
    bench = Bench()
    bench.step, bench.coarse, bench.method, bench.p1db_step = args.step, args.coarse, args.method, args.p1db_step
    bench.kick_step = args.kick_step
    if args.halved:
        bench.step, bench.coarse = bench.step / 2, bench.coarse / 2
    try:
        benches[args.bench](bench)
    except (spice.SpiceError, trim.TrimError, measure.MeasureError) as error:
        raise SystemExit(f"bench {args.bench}: {error}")


if __name__ == "__main__":
    main()
