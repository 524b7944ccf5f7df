"""Production trim of one comshift channel: keep the code whose phase is nearest the reference."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import spice  # noqa: E402

# Phase of S31 at 2.44 GHz, V_VAR 0.6 V, code 16, typical schematic at 27 C and nominal supplies.
# Fixed once after the first cut; never recompute it from a later circuit.
REFERENCE_DEG = -146.6

FREQUENCY = 2.44e9
TRIM_VVAR = 0.6
TRIM_TEMP = 27
NOMINAL_VDD = 1.2
NOMINAL_VDDHV = 3.3
CODES = tuple(range(32))
MID_CODE = 16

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

    def steps_deg(self):
        """Phase step between neighbouring codes, wrapped."""
        codes = sorted(self.phases)
        return {code: wrap_deg(self.phases[code] - self.phases[previous])
                for previous, code in zip(codes, codes[1:])}


def nearest_code(phases, reference):
    """Code whose phase is nearest the reference; a tie keeps the code nearer the middle, then the lower."""
    if reference is None:
        raise TrimError("no reference phase is set")
    if not phases:
        raise TrimError("no phases to choose from")
    for code, phase in phases.items():
        if not isinstance(phase, (int, float)) or math.isnan(phase) or math.isinf(phase):
            raise TrimError(f"code {code}: phase {phase!r} is not a number")
    return min(phases, key=lambda code: (distance_deg(phases[code], reference), abs(code - MID_CODE), code))


def run_trim(backend, reference=REFERENCE_DEG, codes=CODES):
    phases = backend.phases(codes)
    missing = [code for code in codes if code not in phases]
    if missing:
        raise TrimError(f"no phase for codes {missing}")
    code = nearest_code(phases, reference)
    return TrimResult(code, distance_deg(phases[code], reference), phases)


class NgspiceBackend:
    """Transistor-level trim: the macro's S31 phase at every code, in one ngspice run."""

    def __init__(self, header_path, netlist_path, folder):
        self.header = spice.read_header(header_path)
        self.netlist = Path(netlist_path)
        self.folder = Path(folder)

    def deck(self, codes):
        header = spice.at_conditions(self.header, temp=TRIM_TEMP, vdd=NOMINAL_VDD, vddhv=NOMINAL_VDDHV)
        body = (BENCH / "sp_testbench.cir").read_text()
        loop = " ".join(str(code) for code in codes)
        control = f"""
.control
foreach code {loop}
  alterparam code=$code
  reset
  sp lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g}
  let phase = 180/pi*ph(S_2_1[1])
  let gain = db(S_2_1[1])
  echo "trimpoint $code $&phase $&gain"
end
echo "{spice.DONE}"
.endc
"""
        return spice.compose("comshift production trim", header, self.netlist, body + control,
                             params={"code": MID_CODE, "vvar": TRIM_VVAR})

    def phases(self, codes):
        text = spice.run(self.deck(codes), self.folder, "trim")
        rows = spice.records(text, "trimpoint", 3)
        phases = {}
        for code, phase, _gain in rows:
            if int(code) in phases:
                raise TrimError(f"code {int(code)} reported twice")
            phases[int(code)] = phase
        return phases


class ModelBackend:
    """Trim on the real-number SystemVerilog model."""

    def phases(self, codes):
        raise TrimError("the SystemVerilog model backend is not built yet")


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
    print(f"trim_residual_deg = {result.residual_deg:.3f}")


if __name__ == "__main__":
    main()
