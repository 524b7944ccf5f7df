"""Logic bench: the Icarus testbench of trim_ctrl and the model, printed as failures = N."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "trim_ctrl_tb"
SOURCES = [
    ROOT / "rtl" / "trim_ctrl.sv",
    ROOT / "model" / "comshift_model.sv",
    ROOT / "tests" / "logic" / "trim_ctrl_tb.sv",
]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.params"


def give_up(reason):
    # No figure is printed, so the row fails rather than reading as zero failures.
    print(f"logic bench did not run: {reason}", file=sys.stderr)
    sys.exit(1)


def run(command, log, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    for path in SOURCES + [PARAMETERS]:
        if not path.is_file():
            give_up(f"{path.relative_to(ROOT)} is missing")

    # compile
    image = work / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(
        ["iverilog", "-g2012", "-o", str(image), "-s", TOP, f'-DMODEL_PARAMETERS="{PARAMETERS}"']
        + [str(path) for path in SOURCES],
        work / "compile.log",
        work,
    )
    if compiled.returncode != 0 or not image.is_file():
        give_up(f"iverilog exited with {compiled.returncode}, see {work / 'compile.log'}")

    # simulate
    simulated = run(["vvp", "-n", str(image)], work / "simulation.log", work)
    output = simulated.stdout + simulated.stderr
    if simulated.returncode != 0:
        give_up(f"vvp exited with {simulated.returncode}, see {work / 'simulation.log'}")

    counts = re.findall(r"^failures = (\d+)$", simulated.stdout, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", simulated.stdout, re.MULTILINE)
    if len(counts) != 1 or len(checks) != 1:
        give_up("the testbench printed no final count")
    if int(checks[0]) == 0:
        give_up("the testbench ran no check")

    # An $error from the model or the register counts as one more failed check.
    errors = len(re.findall(r"^ERROR:", output, re.MULTILINE))
    failures = int(counts[0]) + errors
    for line in output.splitlines():
        if line.startswith(("FAIL", "ERROR:")):
            print(line)
    print(f"checks = {checks[0]}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
