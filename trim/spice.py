"""Deck assembly and ngspice runs for the trim and the benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "active_inductor.spice", ROOT / "circuits" / "comshift.spice"]
DONE = "comshift deck done"

# Every operating point of the macro starts on a singular matrix at a PSP noise node and falls to
# dynamic gmin stepping. A gmin factor of 1.5 in place of 10 took 245 to 490 Newton iterations
# instead of 577 to 809 at phase codes 0, 4, 8, 24 and 31 (tt, extracted core); 1.2, 1.3, 1.7, 2
# and 3 took more than 1.5. noopiter starts gmin stepping at once, without the direct Newton
# attempt that fails: 490 iterations instead of 591 for phase codes 0, 19 and 31 at gain code 31
# with a reset before each point, with the same phase and level to every printed digit. In a trim,
# where alter sets the codes with no reset, eight points took 2,587 iterations instead of 2,813 and
# the same 28 s. A gshunt, which would shorten the stepping,
# moves the answer: 1e-9 S moved the phase at code 19 by 2.5 degrees and 1e-10 S by 0.25.
OP_OPTIONS = ".option gminfactor=1.5 noopiter"
# KLU solves these decks about 30% faster than the default sparse solver, with the same result.
# It breaks .noise, so the noise deck goes without it.
FAST_OPTIONS = ".option klu gminfactor=1.5 noopiter"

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


class Session:
    """One ngspice process in pipe mode: the circuit is read once, then asked one batch of commands at
    a time. Its whole output goes to the log; an error line, a crash or a lost end marker fails."""

    def __init__(self, deck_text, folder, name):
        if "SPICE_USERINIT_DIR" not in os.environ:
            raise SpiceError("SPICE_USERINIT_DIR is not set, so ngspice would run without the kit's OSDI models")
        folder = Path(folder)
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = open(folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        # the first marker comes once the circuit is read
        try:
            self.ask([])
        except SpiceError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def ask(self, commands):
        """Run the commands; returns their output."""
        self.count += 1
        mark = f"{DONE} {self.count}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f'echo "{mark}"']) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"{self.deck}: ngspice stopped ({error})") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SpiceError(f"{self.deck}: ngspice ended before the end marker, exit code {self.process.wait()}")
        self.log.flush()
        text = "".join(lines)
        bad = [line.strip() for line in lines if _ERROR.search(line)]
        if bad:
            raise SpiceError(f"{self.deck}: {'; '.join(bad[:5])}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            code = self.process.wait()
        else:
            code = self.process.returncode
        self.log.close()
        if code != 0:
            raise SpiceError(f"{self.deck}: exit code {code}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False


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
