"""Production trim of one comshift channel: the phase code nearest the reference, then the gain code nearest -3 dB."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import spice  # noqa: E402

# Phase of S31 at 2.44 GHz, V_VAR 0.6 V, phase and gain codes 16, typical schematic at 27 C and
# nominal supplies. Fixed again from the revised load before the core was drawn (it was -146.6 on the
# first cut); never recompute it from a later circuit.
REFERENCE_DEG = 84.8

# Target of the gain step: |S31| at 2.44 GHz and V_VAR 0.6 V, the middle of the -5 to -1 dB window.
GAIN_TARGET_DB = -3.0

FREQUENCY = 2.44e9
TRIM_VVAR = 0.6
TRIM_TEMP = 27
NOMINAL_VDD = 1.2
NOMINAL_VDDHV = 3.3
CODES = tuple(range(32))
MID_CODE = 16

# coarse-then-fine search
# Every fourth code first, then each code within three of the best coarse one. With steps of at
# most 10 degrees a code, the nearest code is found as long as the law is monotonic over 4 codes.
COARSE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FINE_REACH = 3

BENCH = Path(__file__).resolve().parent.parent / "benches" / "decks"


class TrimError(RuntimeError):
    pass


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def distance_deg(a, b):
    return abs(wrap_deg(a - b))


@dataclass
class TrimResult:
    code: int
    residual_deg: float
    phases: dict = field(default_factory=dict)
    gain: int = MID_CODE
    gain_error_db: float = 0.0
    levels: dict = field(default_factory=dict)

    def record(self):
        return {"code": self.code, "residual_deg": self.residual_deg, "phases": self.phases, "gain": self.gain,
                "gain_error_db": self.gain_error_db, "levels": self.levels}

    @classmethod
    def from_record(cls, record):
        return cls(record["code"], record["residual_deg"], {int(k): v for k, v in record["phases"].items()},
                   record["gain"], record["gain_error_db"], {int(k): v for k, v in record["levels"].items()})

    def steps_deg(self):
        """Phase step between neighbouring codes, wrapped."""
        codes = sorted(self.phases)
        return {code: wrap_deg(self.phases[code] - self.phases[previous])
                for previous, code in zip(codes, codes[1:])}


def check_numbers(values, what):
    if not values:
        raise TrimError(f"no {what} to choose from")
    for code, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise TrimError(f"code {code}: {what} {value!r} is not a number")


def nearest_code(phases, reference):
    """Code whose phase is nearest the reference; a tie keeps the code nearer the middle, then the lower."""
    if reference is None:
        raise TrimError("no reference phase is set")
    check_numbers(phases, "phase")
    return min(phases, key=lambda code: (distance_deg(phases[code], reference), abs(code - MID_CODE), code))


def nearest_gain(levels, target=GAIN_TARGET_DB):
    """Gain code whose |S31| in dB is nearest the target; ties as for the phase code."""
    if target is None:
        raise TrimError("no gain target is set")
    check_numbers(levels, "level")
    return min(levels, key=lambda code: (abs(levels[code] - target), abs(code - MID_CODE), code))


def complete(values, codes, what):
    missing = [code for code in codes if code not in values]
    if missing:
        raise TrimError(f"no {what} for codes {missing}")


def search(query, error, codes, what):
    """Coarse codes, then the codes around the best of them; returns every value read."""
    coarse = [code for code in COARSE_CODES if code in codes]
    values = query(coarse)
    complete(values, coarse, what)
    check_numbers(values, what)
    best = min(coarse, key=lambda code: (error(values[code]), abs(code - MID_CODE), code))
    fine = [code for code in codes if abs(code - best) <= FINE_REACH and code not in values]
    if fine:
        more = query(fine)
        complete(more, fine, what)
        values.update(more)
    return values


def run_trim(backend, reference=REFERENCE_DEG, codes=CODES, target=GAIN_TARGET_DB, full_sweep=False):
    """Phase code first with the gain code at its middle, then the gain code with the phase code held.

    full_sweep reads the phase at every code, for the table of steps between codes.
    """
    if reference is None:
        raise TrimError("no reference phase is set")
    if target is None:
        raise TrimError("no gain target is set")
    if full_sweep:
        phases = backend.phases(codes)
        complete(phases, codes, "phase")
    else:
        phases = search(backend.phases, lambda phase: distance_deg(phase, reference), codes, "phase")
    code = nearest_code(phases, reference)
    levels = search(lambda gains: backend.levels(code, gains), lambda level: abs(level - target), codes, "level")
    gain = nearest_gain(levels, target)
    return TrimResult(code, distance_deg(phases[code], reference), phases, gain, levels[gain] - target, levels)


class NgspiceBackend:
    """Transistor-level trim: the macro's S31 at the codes asked for, one ngspice run a call."""

    def __init__(self, header_path, netlist_path, folder):
        self.header = spice.read_header(header_path)
        self.netlist = Path(netlist_path)
        self.folder = Path(folder)
        self.runs = 0

    def deck(self, codes, swept="code", held=None):
        """One sp point at every code of the swept parameter; the other code is held."""
        header = spice.at_conditions(self.header, temp=TRIM_TEMP, vdd=NOMINAL_VDD, vddhv=NOMINAL_VDDHV)
        body = (BENCH / "sp_testbench.cir").read_text()
        params = {"code": MID_CODE, "gain": MID_CODE, "vvar": TRIM_VVAR}
        if held is not None:
            params["code" if swept == "gain" else "gain"] = held
        # The code bits are stepped with alter, not alterparam and reset, which skips the reload of
        # the circuit at each point: the phase sweep at tt took 1m42 instead of 2m48, same phases.
        prefix = "vbit" if swept == "code" else "vgbit"
        lines = [".control"]
        for step in codes:
            lines += [f"alter {prefix}{bit} dc={NOMINAL_VDD * ((step >> bit) & 1):g}" for bit in range(5)]
            lines += [f"sp lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}",
                      "let phase = 180/pi*ph(S_2_1[1])",
                      "let level = db(S_2_1[1])",
                      f'echo "trimpoint {step} $&phase $&level"',
                      # ngspice keeps every plot, about 100 MB a point on this circuit
                      "destroy all"]
        lines += [f'echo "{spice.DONE}"', ".endc", ""]
        control = "\n" + "\n".join(lines)
        return spice.compose("comshift production trim", header, self.netlist, body + control, params=params,
                             options=spice.FAST_OPTIONS)

    def sweep(self, codes, swept, held, name):
        self.runs += 1
        text = spice.run(self.deck(codes, swept, held), self.folder, f"{name}_{self.runs}")
        table = {}
        for code, phase, level in spice.records(text, "trimpoint", 3):
            if int(code) in table:
                raise TrimError(f"code {int(code)} reported twice")
            table[int(code)] = (phase, level)
        return table

    def phases(self, codes):
        return {code: phase for code, (phase, _) in self.sweep(codes, "code", None, "trim").items()}

    def levels(self, code, codes):
        return {gain: level for gain, (_, level) in self.sweep(codes, "gain", code, "trim_gain").items()}


from trim.model import ModelBackend  # noqa: E402,F401


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--backend", choices=("ngspice", "model"), default="ngspice")
    parser.add_argument("--reference", type=float, default=REFERENCE_DEG)
    args = parser.parse_args(argv)
    if args.backend == "ngspice":
        try:
            backend = NgspiceBackend(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     os.environ.get("SIGNOFF_DIR", "."))
        except KeyError as missing:
            raise SystemExit(f"trim: {missing} is not set")
    else:
        backend = ModelBackend()
    try:
        result = run_trim(backend, args.reference)
    except (TrimError, spice.SpiceError) as error:
        raise SystemExit(f"trim: {error}")
    for code, step in result.steps_deg().items():
        print(f"step_code{code}_deg = {step:.3f}")
    print(f"held_code = {result.code}")
    print(f"held_gain = {result.gain}")
    print(f"trim_residual_deg = {result.residual_deg:.3f}")
    print(f"gain_error_db = {result.gain_error_db:.3f}")


if __name__ == "__main__":
    main()
