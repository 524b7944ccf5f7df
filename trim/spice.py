"""Deck assembly and ngspice runs for the trim and the benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "active_inductor.spice", ROOT / "circuits" / "comshift.spice"]
DONE = "comshift deck done"

# KLU solves these decks about 30% faster than the default sparse solver, with the same result.
# It breaks .noise, so the noise deck goes without it.
FAST_OPTIONS = ".option klu"

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname", re.I)


class SpiceError(RuntimeError):
    pass


def read_header(path):
    text = Path(path).read_text()
    for key in (r"\.temp\s", r"\.param\s+vdd=", r"\.param\s+vddhv="):
        if len(re.findall(rf"(?m)^{key}", text)) != 1:
            raise SpiceError(f"{path}: expected exactly one line matching {key!r}")
    return text


def at_conditions(header, temp=None, vdd=None, vddhv=None):
    """The header with its temperature and supplies replaced; models, seed and options stay as they are."""
    if temp is not None:
        header = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header)
    if vdd is not None:
        header = re.sub(r"(?m)^\.param\s+vdd=.*$", f".param vdd={vdd}", header)
    if vddhv is not None:
        header = re.sub(r"(?m)^\.param\s+vddhv=.*$", f".param vddhv={vddhv}", header)
    return header


def compose(title, header, netlist, body, params=None, parents=PARENTS, options=None):
    # The DUT's kit devices must come in the same order in every deck of a run, so the
    # mismatch draw of the trim deck equals that of the measurement deck.
    lines = [f"* {title}", header.rstrip()]
    if options:
        lines.append(options)
    lines.append(f".include {netlist}")
    lines += [f".include {parent}" for parent in parents]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    lines += [body.rstrip(), ".end", ""]
    return "\n".join(lines)


def run(deck_text, folder, name):
    """Run one deck in batch mode; returns the log. Any error line, a crash or a missing end marker fails."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise SpiceError("SPICE_USERINIT_DIR is not set, so ngspice would run without the kit's OSDI models")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    bad = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if result.returncode != 0 or bad or DONE not in text:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}, end marker {'found' if DONE in text else 'missing'}"
        raise SpiceError(f"{deck}: {detail}")
    return text


def records(text, tag, fields):
    """Lines 'tag v1 v2 ...' echoed by a deck, as tuples of floats; a garbled line fails."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            raise SpiceError(f"garbled {tag} line: {line.strip()!r}")
        try:
            rows.append(tuple(float(part) for part in parts[1:]))
        except ValueError:
            raise SpiceError(f"garbled {tag} line: {line.strip()!r}") from None
    return rows
