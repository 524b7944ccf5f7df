"""The real-number SystemVerilog model run in Icarus, and the production trim's backend on it."""

import os
import subprocess
import tempfile
from pathlib import Path

from trim import spice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "comshift_model.sv"

# Drives the model through a list of points and prints one line a point. It lives here, not in the
# model's file, so that the model stays a single module for chip-level benches.
DRIVER = """`timescale 1ns / 1ps
module comshift_model_driver;
    real vvar, phase_deg, s31_db;
    logic [4:0] trim, gain;
    comshift_model model (.vvar(vvar), .trim(trim), .gain(gain), .phase_deg(phase_deg), .s31_db(s31_db));
    initial begin
        string points, line;
        int fd, count, code, level;
        real v;
        if (!$value$plusargs("points=%s", points)) $fatal(1, "driver: no +points file");
        fd = $fopen(points, "r");
        if (fd == 0) $fatal(1, "driver: cannot open %s", points);
        #1;
        while ($fgets(line, fd)) begin
            count = $sscanf(line, "%f %d %d", v, code, level);
            if (count != 3) $fatal(1, "driver: garbled point '%s'", line);
            vvar = v;
            trim = code;
            gain = level;
            #1 $display("modelpoint %0.6f %0d %0d %0.9e %0.9e", vvar, trim, gain, phase_deg, s31_db);
        end
        $display("model run done");
        $finish;
    end
endmodule
"""


# A failed model run is a failed simulation, so the trim's command line reports it as one.
class ModelError(spice.SpiceError):
    pass


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "comshift_model_driver.sv"
    driver.write_text(DRIVER)
    image = folder / "comshift_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(driver)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stdout.strip()}")
    return image


def run_points(parameters, points, folder=None):
    """(phase in degrees, |S31| in dB) of the model at each (V_VAR, phase code, gain code)."""
    parameters = Path(parameters)
    if not parameters.exists():
        raise ModelError(f"{parameters}: no such parameter file")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder) if folder else Path(scratch)
        image = compile_model(folder)
        listing = folder / "model_points.txt"
        listing.write_text("".join(f"{vvar:.6f} {int(code)} {int(gain)}\n" for vvar, code, gain in points))
        result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters.resolve()}",
                                 f"+points={listing.resolve()}"],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    text = result.stdout
    if result.returncode != 0 or "model run done" not in text or "FATAL" in text.upper():
        raise ModelError(f"model run failed: {text.strip()[-500:]}")
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "modelpoint":
            continue
        if len(parts) != 6:
            raise ModelError(f"garbled model line {line!r}")
        try:
            rows.append((float(parts[4]), float(parts[5])))
        except ValueError:
            raise ModelError(f"garbled model line {line!r}") from None
    if len(rows) != len(points):
        raise ModelError(f"model gave {len(rows)} points for {len(points)} asked")
    return rows


class ModelBackend:
    """Trim on the model: phase at V_VAR 0.6 V over phase codes at a held gain code, and |S31| over gain codes."""

    def __init__(self, parameters=None, folder=None):
        # default: the file named by COMSHIFT_MODEL_PARAMETERS, else the committed typical corner
        if parameters is None:
            parameters = os.environ.get("COMSHIFT_MODEL_PARAMETERS", ROOT / "tests" / "cases" / "model_tt.params")
        self.parameters = Path(parameters)
        self.folder = folder
        self.runs = 0

    def sweep(self, points):
        self.runs += 1
        return run_points(self.parameters, points, self.folder)

    def phases(self, codes, gain=16):
        # imported here because production_trim imports this backend
        from trim import production_trim as trim
        codes = list(codes)
        rows = self.sweep([(trim.TRIM_VVAR, code, gain) for code in codes])
        return {code: phase for code, (phase, _) in zip(codes, rows)}

    def levels(self, code, codes):
        from trim import production_trim as trim
        codes = list(codes)
        rows = self.sweep([(trim.TRIM_VVAR, code, gain) for gain in codes])
        return {gain: level for gain, (_, level) in zip(codes, rows)}

    # each sweep is its own Icarus run, so there is nothing to close
    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return False
