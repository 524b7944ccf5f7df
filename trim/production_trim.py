"""Production trim of one comshift channel: phase code, gain code, then the phase code again with the gain held."""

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
# Every fourth phase code first, every eighth gain code (|S31| grows with the negative conductance
# and does not wrap), then halving the interval between the best coarse code and a coarse neighbour
# on the other side of the target. The nearest code is found as long as the law is monotonic
# between two coarse codes.
COARSE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
GAIN_COARSE_CODES = (0, 8, 16, 24, 31)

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
    held_phases: dict = field(default_factory=dict)

    @property
    def phase_deg(self):
        """Phase at V_VAR 0.6 V with both held codes, from the last step."""
        return self.held_phases[self.code]

    def steps_deg(self):
        """Phase step between neighbouring codes of the first step's table, wrapped."""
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


def ask(query, codes, values, what):
    codes = [code for code in codes if code not in values]
    if codes:
        more = query(codes)
        complete(more, codes, what)
        check_numbers(more, what)
        values.update(more)
    return values


def search(query, offset, codes, what, coarse=COARSE_CODES):
    """Coarse codes, then the interval between the best of them and a coarse neighbour across the
    target, halved until its ends are neighbours.

    offset(value) is the signed distance from the target. Where no neighbour lies across it, the
    codes beside the best are read until the best has both neighbours read. Returns every value read.
    """
    coarse = [code for code in coarse if code in codes]
    values = ask(query, coarse, {}, what)
    best = min(coarse, key=lambda code: (abs(offset(values[code])), abs(code - MID_CODE), code))
    place = coarse.index(best)
    across = [neighbour for neighbour in coarse[max(place - 1, 0):place + 2]
              if neighbour != best and offset(values[neighbour]) * offset(values[best]) < 0]
    if not across:
        return local_search(query, lambda value: abs(offset(value)), codes, best, what, values)
    for neighbour in across:
        low, high = sorted((best, neighbour))
        while high - low > 1:
            middle = (low + high) // 2
            ask(query, [middle], values, what)
            if offset(values[middle]) * offset(values[low]) > 0:
                low = middle
            else:
                high = middle
    return values


def local_search(query, error, codes, start, what, known=None):
    """The start code and its neighbours, widened until every code beside the best has been read."""
    values = ask(query, [code for code in codes if abs(code - start) <= 1], dict(known or {}), what)
    while True:
        best = min(values, key=lambda code: (error(values[code]), abs(code - MID_CODE), code))
        beside = [code for code in codes if abs(code - best) <= 1 and code not in values]
        if not beside:
            return values
        ask(query, beside, values, what)


def run_trim(backend, reference=REFERENCE_DEG, codes=CODES, target=GAIN_TARGET_DB, full_sweep=False):
    """Phase code with the gain code at its middle, gain code with that phase code held, then the phase
    code once more with the gain code held.

    The last step moves the phase code only as far as the gain step moved the phase, so it reads the
    neighbours of the first pick. The residual is read with both held codes. full_sweep reads the
    first step at every code, for the table of steps between codes.
    """
    if reference is None:
        raise TrimError("no reference phase is set")
    if target is None:
        raise TrimError("no gain target is set")

    # phase step
    def phases_at(gain):
        return lambda asked: backend.phases(asked, gain)

    if full_sweep:
        phases = ask(phases_at(MID_CODE), codes, {}, "phase")
    else:
        phases = search(phases_at(MID_CODE), lambda phase: wrap_deg(phase - reference), codes, "phase")
    first = nearest_code(phases, reference)

    # gain step
    levels = search(lambda gains: backend.levels(first, gains), lambda level: level - target, codes, "level",
                    GAIN_COARSE_CODES)
    gain = nearest_gain(levels, target)

    # phase step again, gain held
    held_phases = local_search(phases_at(gain), lambda phase: distance_deg(phase, reference), codes, first, "phase",
                               phases if gain == MID_CODE else None)
    code = nearest_code(held_phases, reference)
    return TrimResult(code, distance_deg(held_phases[code], reference), phases, gain, levels[gain] - target, levels,
                      held_phases)


class NgspiceBackend:
    """Transistor-level trim: the macro's S31 at the codes asked for, all in one ngspice process.

    The circuit is read once and each point sets both codes with alter, which keeps the mismatch
    draw and skips the reload that a run a step cost (about 5 s a run at tt). A pair of codes that
    this trim has read already is not simulated again.
    """

    def __init__(self, header_path, netlist_path, folder):
        self.header = spice.read_header(header_path)
        self.netlist = Path(netlist_path)
        self.folder = Path(folder)
        self.session = None
        self.read = {}

    def deck(self):
        """The sp testbench at 27 C and nominal supplies, both codes at the middle, V_VAR at 0.6 V."""
        header = spice.at_conditions(self.header, temp=TRIM_TEMP, vdd=NOMINAL_VDD, vddhv=NOMINAL_VDDHV)
        body = (BENCH / "sp_testbench.cir").read_text()
        params = {"code": MID_CODE, "gain": MID_CODE, "vvar": TRIM_VVAR}
        return spice.compose("comshift production trim", header, self.netlist, body, params=params,
                             options=spice.FAST_OPTIONS)

    @staticmethod
    def point(code, gain):
        """Commands for one point: both codes on their bit sources, then S31 at 2.44 GHz."""
        lines = [f"alter vbit{bit} dc={NOMINAL_VDD * ((code >> bit) & 1):g}" for bit in range(5)]
        lines += [f"alter vgbit{bit} dc={NOMINAL_VDD * ((gain >> bit) & 1):g}" for bit in range(5)]
        return lines + [f"sp lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}",
                        "let phase = 180/pi*ph(S_2_1[1])",
                        "let level = db(S_2_1[1])",
                        f'echo "trimpoint {code} {gain} $&phase $&level"',
                        # ngspice keeps every plot, about 100 MB a point on this circuit
                        "destroy all"]

    def sweep(self, points):
        new = [point for point in dict.fromkeys(points) if point not in self.read]
        if new:
            if self.session is None:
                self.session = spice.Session(self.deck(), self.folder, "trim")
            text = self.session.ask([line for code, gain in new for line in self.point(code, gain)])
            table = {}
            for code, gain, phase, level in spice.records(text, "trimpoint", 4):
                key = (int(code), int(gain))
                if key in table or key in self.read:
                    raise TrimError(f"codes {key[0]} and {key[1]} reported twice")
                table[key] = (phase, level)
            self.read.update(table)
        return {point: self.read[point] for point in points if point in self.read}

    def phases(self, codes, gain=MID_CODE):
        table = self.sweep([(code, gain) for code in codes])
        return {code: table[(code, gain)][0] for code in codes if (code, gain) in table}

    def levels(self, code, codes):
        table = self.sweep([(code, gain) for gain in codes])
        return {gain: table[(code, gain)][1] for gain in codes if (code, gain) in table}

    def close(self):
        if self.session is not None:
            session, self.session = self.session, None
            session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        elif self.session is not None:
            self.session.__exit__(kind, value, trace)
        return False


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
        with backend:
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
