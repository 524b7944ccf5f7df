"""Generates the datasheet's curves (doc/curve_*.png) from the sp bench folders of one signoff run."""

import argparse
import cmath
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.comshift_bench import FREQUENCY, VVAR_POINTS, at_frequency, sparameters  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
SIZE = (6.0, 3.4)
DPI = 110


def sweeps(run, corner):
    folder = run / "spec" / "sp" / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no sp folder for {corner} in {run}")
    return {vvar: sparameters(folder / f"sp_{vvar}.dat") for vvar in VVAR_POINTS}


def save(figure, name, source):
    figure.text(0.99, 0.01, f"extracted core, {source}", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


def phase_and_s31(data, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, runs in data.items():
        points = [at_frequency(runs[vvar], FREQUENCY) for vvar in VVAR_POINTS]
        phases = measure.unwrap_deg([math.degrees(cmath.phase(point[3])) for point in points])
        left.plot(VVAR_POINTS, [phase - phases[0] for phase in phases], marker=".", label=corner)
        right.plot(VVAR_POINTS, [measure.db20(point[3]) for point in points], marker=".", label=corner)
    left.set(xlabel="V_VAR (V)", ylabel="phase of S31 from V_VAR 0 (deg)", title="Phase at 2.44 GHz")
    right.axhspan(-5, -1, color="green", alpha=0.1)
    right.set(xlabel="V_VAR (V)", ylabel="|S31| (dB)", title="S31 at 2.44 GHz")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    left.legend(fontsize=7)
    save(figure, "curve_phase_s31.png", source)


def s11_band(data, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for vvar in (0.0, 0.6, 1.2):
        rows = data["tt"][vvar]
        axes.plot([row[0] / 1e9 for row in rows], [measure.db20(row[1]) for row in rows], label=f"V_VAR {vvar} V")
    axes.axvspan(2.40, 2.48, color="green", alpha=0.15)
    axes.axhline(-7, color="red", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="|S11| (dB)", title="Input match at tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "curve_s11.png", source)


def stability(data, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, runs in data.items():
        rows = runs[0.6]
        axes.plot([row[0] / 1e9 for row in rows], [measure.rollett(*row[1:])[0] for row in rows], label=corner)
    axes.axhline(1, color="red", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="Rollett K", title="Stability at V_VAR 0.6 V", yscale="log")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "curve_k.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "comshift"),
                        help="folder of a signoff run of signoff/comshift.toml")
    parser.add_argument("--source", required=True, help="run named on each plot, for example 'signoff run at 86e3dda'")
    args = parser.parse_args(argv)
    run = Path(args.run)
    data = {corner: sweeps(run, corner) for corner in CORNERS}
    phase_and_s31(data, args.source)
    s11_band(data, args.source)
    stability(data, args.source)


if __name__ == "__main__":
    main()
