"""Model bench of comshift: block characterisation, the real-number model, and the transistors at the held codes."""

import cmath
from concurrent.futures import ThreadPoolExecutor
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import comshift_bench  # noqa: E402
from benches.comshift_bench import Bench, emit  # noqa: E402
from benches import measure  # noqa: E402
from trim import model  # noqa: E402
from trim import production_trim as trim  # noqa: E402
from trim import spice  # noqa: E402

FREQUENCY = comshift_bench.FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
Z0 = 50.0
VVAR_POINTS = comshift_bench.VVAR_POINTS
CODES = list(range(32))
REPORTED_VVAR = (0.0, 0.6, 1.2)
COMMAND = "signoff sim signoff/comshift.toml model --corner {corner}"
SINGLE = f"{FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}"

# At most three ngspice processes at once, one thread each.
WORKERS = 3


class ModelBenchError(RuntimeError):
    pass


def control(lines):
    return "\n.control\n" + "\n".join(lines) + "\n"


def code_bits(prefix, value, vdd):
    return [f"alter {prefix}{bit} dc={vdd * ((value >> bit) & 1):g}" for bit in range(5)]


def one_point(table, key, value):
    if key in table:
        raise ModelBenchError(f"point {key} reported twice")
    table[key] = value


def transistor_sweep(bench, held):
    """Phase and |S31| of the macro at 2.44 GHz over V_VAR at the held codes."""
    lines = []
    for vvar in VVAR_POINTS:
        lines += [f"alter vvarsource dc={vvar}", f"sp lin 3 {SINGLE}",
                  "let phase = 180/pi*ph(S_2_1[1])", "let level = db(S_2_1[1])",
                  f'echo "macropoint {vvar} $&phase $&level"', "destroy all"]
    text = bench.deck("model_macro", "sp_testbench.cir", control(lines),
                      {"code": held.code, "gain": held.gain, "vvar": 0.6})
    table = {}
    for vvar, phase, level in spice.records(text, "macropoint", 3):
        one_point(table, round(vvar, 3), (phase, level))
    return table


def circulator_terms(bench, held):
    """S31 (leakage), S21, S32 and S22 of the circulator alone at 2.44 GHz, complex."""
    names = ["S_3_1", "S_2_1", "S_3_2", "S_2_2"]
    lines = [f"sp lin 3 {SINGLE}"]
    for name in names:
        lines += [f"let re{name} = real({name}[1])", f"let im{name} = imag({name}[1])"]
    lines.append('echo "circulatorpoint ' + " ".join(f"$&re{name} $&im{name}" for name in names) + '"')
    lines.append("destroy all")
    text = bench.deck("model_circulator", "model_circulator.cir", control(lines),
                      {"code": held.code, "gain": held.gain, "vvar": 0.6})
    rows = spice.records(text, "circulatorpoint", 8)
    if len(rows) != 1:
        raise ModelBenchError("no circulator terms")
    values = rows[0]
    return {key: complex(values[2 * k], values[2 * k + 1]) for k, key in enumerate(("s31", "s21", "s32", "s22"))}


def load_point_lines(tag, key):
    return [f"ac lin 3 {SINGLE}", "let zre = real(v(p2)[1])", "let zim = imag(v(p2)[1])",
            f'echo "{tag} {key} $&zre $&zim"', "destroy all"]


def load_sweep(bench, held, swept):
    """ZL seen from port 2 at 2.44 GHz: over V_VAR at the held codes, over phase codes at gain 16,
    or over gain codes at the held phase code, with V_VAR at 0.6 V for the code sweeps."""
    params = {"code": held.code, "gain": held.gain, "vvar": 0.6, "inp2": 1, "inx": 0}
    lines = []
    if swept == "vvar":
        for vvar in VVAR_POINTS:
            lines += [f"alter vvarsource dc={vvar}"] + load_point_lines("loadpoint", vvar)
    elif swept == "code":
        params["gain"] = trim.MID_CODE
        for code in CODES:
            lines += code_bits("vbit", code, bench.vdd) + load_point_lines("loadpoint", code)
    else:
        for gain in CODES:
            lines += code_bits("vgbit", gain, bench.vdd) + load_point_lines("loadpoint", gain)
    text = bench.deck(f"model_load_{swept}", "load_testbench.cir", control(lines), params)
    table = {}
    for key, resistance, reactance in spice.records(text, "loadpoint", 3):
        one_point(table, round(key, 3), complex(resistance, reactance))
    return table


def varactor_sweep(bench):
    """The varactor branch alone, x grounded: its own impedance at 2.44 GHz over V_VAR."""
    lines = []
    for vvar in VVAR_POINTS:
        lines += [f"alter vvarsource dc={vvar}"] + load_point_lines("varactorpoint", vvar)
    text = bench.deck("model_varactor", "model_varactor.cir", control(lines), {"code": 16, "gain": 16, "vvar": 0.6})
    table = {}
    for key, resistance, reactance in spice.records(text, "varactorpoint", 3):
        one_point(table, round(key, 3), complex(resistance, reactance))
    return table


def complete(table, keys, what):
    missing = [key for key in keys if round(key, 3) not in table]
    if missing:
        raise ModelBenchError(f"no {what} at {missing}")


def split(held, load_vvar, load_code, load_gain, varactor):
    """L over phase codes, dL and R over gain codes, and C and R over V_VAR, from the one-ports.

    The varactor branch alone fixes C at V_VAR 0.6 V, and L takes the rest of the load's reactance
    there. Over V_VAR, C is the series capacitance that the load's reactance at the held codes needs
    with that L, so it also carries the coupling through the outer nodes' junctions, which a pure
    series split leaves out. The plain varactor figure is kept beside it as the series split.
    """
    anchor = -varactor[0.6].imag
    if anchor <= 0.0:
        raise ModelBenchError("the varactor branch is not capacitive at V_VAR 0.6 V")
    inductance = {code: (load_code[code].imag + anchor) / OMEGA for code in CODES}
    gain_step = {gain: (load_gain[gain].imag - load_gain[trim.MID_CODE].imag) / OMEGA for gain in CODES}
    held_reactance = OMEGA * (inductance[held.code] + gain_step[held.gain])
    effective, series = {}, {}
    for vvar in VVAR_POINTS:
        effective[vvar] = 1.0 / (OMEGA * (held_reactance - load_vvar[vvar].imag))
        series[vvar] = -1.0 / (OMEGA * varactor[vvar].imag)
    for table, what in ((effective, "capacitance"), (series, "varactor capacitance")):
        bad = [key for key, value in table.items() if not value > 0.0]
        if bad:
            raise ModelBenchError(f"the split gives no positive {what} at {bad}")
    return inductance, gain_step, effective, series


def write_parameters(path, corner, held, terms, capacitance, load_vvar, inductance, load_code, gain_step, load_gain,
                     transistors, note):
    lines = [f"# comshift model parameters, written by python3 benches/model_bench.py through "
             f"'{COMMAND.format(corner=corner)}'",
             f"# {note}",
             "# transistor phase and |S31| at the held codes: vvar phase_deg s31_db"]
    lines += [f"# transistor {vvar:g} {transistors[vvar][0]:.6f} {transistors[vvar][1]:.6f}" for vvar in VVAR_POINTS]
    lines += [f"frequency {FREQUENCY:.9g}", f"z0 {Z0:g}"]
    for key in ("s31", "s21", "s32", "s22"):
        lines.append(f"{key} {terms[key].real:.9e} {terms[key].imag:.9e}")
    lines.append(f"held {held.code} {held.gain}")
    lines.append("# vvar V C_F R_ohm, at the held codes")
    lines += [f"vvar {vvar:g} {capacitance[vvar]:.9e} {load_vvar[vvar].real:.9e}" for vvar in VVAR_POINTS]
    lines.append("# code K L_H R_ohm, gain code 16, V_VAR 0.6 V")
    lines += [f"code {code} {inductance[code]:.9e} {load_code[code].real:.9e}" for code in CODES]
    lines.append("# gain K dL_H R_ohm, held phase code, V_VAR 0.6 V")
    lines += [f"gain {gain} {gain_step[gain]:.9e} {load_gain[gain].real:.9e}" for gain in CODES]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def worst_error(model_phases, transistors):
    return max(abs(trim.wrap_deg(phase - transistors[vvar][0])) for vvar, phase in zip(VVAR_POINTS, model_phases))


def main():
    bench = Bench()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        held = bench.held_trim()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {"code": pool.submit(load_sweep, bench, held, "code"),
                    "gain": pool.submit(load_sweep, bench, held, "gain"),
                    "macro": pool.submit(transistor_sweep, bench, held),
                    "vvar": pool.submit(load_sweep, bench, held, "vvar"),
                    "circulator": pool.submit(circulator_terms, bench, held),
                    "varactor": pool.submit(varactor_sweep, bench)}
            results = {name: job.result() for name, job in jobs.items()}
        transistors, terms = results["macro"], results["circulator"]
        load_vvar, load_code, load_gain, varactor = (results[key] for key in ("vvar", "code", "gain", "varactor"))
        complete(transistors, VVAR_POINTS, "transistor phase")
        complete(load_vvar, VVAR_POINTS, "load impedance")
        complete(varactor, VVAR_POINTS, "varactor impedance")
        complete(load_code, CODES, "load impedance")
        complete(load_gain, CODES, "load impedance")

        inductance, gain_step, effective, series = split(held, load_vvar, load_code, load_gain, varactor)
        parameters = bench.folder / "model.params"
        write_parameters(parameters, corner, held, terms, effective, load_vvar, inductance, load_code, gain_step,
                         load_gain, transistors, "C over V_VAR is the effective series capacitance at the held codes")
        plain = bench.folder / "model_series.params"
        write_parameters(plain, corner, held, terms, series, load_vvar, inductance, load_code, gain_step, load_gain,
                         transistors, "series split: C over V_VAR is the varactor branch alone")

        points = [(vvar, held.code, held.gain) for vvar in VVAR_POINTS]
        model_rows = model.run_points(parameters, points, bench.folder / "model_run")
        series_rows = model.run_points(plain, points, bench.folder / "model_series_run")
        backend = model.ModelBackend(parameters, bench.folder / "model_trim")
        model_trim = trim.run_trim(backend)
    except (spice.SpiceError, trim.TrimError, measure.MeasureError, ModelBenchError, OSError) as error:
        raise SystemExit(f"bench model: {error}")

    model_phases = [phase for phase, _ in model_rows]
    for vvar, (phase, level) in zip(VVAR_POINTS, model_rows):
        emit(f"model_phase_vvar{vvar}_deg", phase)
        emit(f"transistor_phase_vvar{vvar}_deg", transistors[vvar][0])
        emit(f"model_s31_vvar{vvar}_db", level)
        emit(f"transistor_s31_vvar{vvar}_db", transistors[vvar][1])
    emit("phase_error_series_deg", worst_error([phase for phase, _ in series_rows], transistors))
    emit("s31_error_db", max(abs(level - transistors[vvar][1]) for vvar, (_, level) in zip(VVAR_POINTS, model_rows)))

    emit("l_negative_codes", sum(1 for code in CODES if inductance[code] <= 0.0))
    emit("l_held_nh", (inductance[held.code] + gain_step[held.gain]) * 1e9)
    for vvar in REPORTED_VVAR:
        tag = str(vvar).replace(".", "")
        emit(f"r_vvar{tag}_ohm", load_vvar[vvar].real)
        emit(f"x_vvar{tag}_ohm", load_vvar[vvar].imag)
        emit(f"c_vvar{tag}_ff", effective[vvar] * 1e15)
        emit(f"c_varactor_vvar{tag}_ff", series[vvar] * 1e15)
    emit("s22_db", measure.db20(terms["s22"]))
    emit("s21_circulator_db", measure.db20(terms["s21"]))
    emit("s32_circulator_db", measure.db20(terms["s32"]))
    emit("s31_circulator_db", measure.db20(terms["s31"]))
    emit("held_code", held.code)
    emit("held_gain", held.gain)
    emit("model_code", model_trim.code)
    emit("model_gain", model_trim.gain)
    emit("phase_error_deg", worst_error(model_phases, transistors))


if __name__ == "__main__":
    main()
