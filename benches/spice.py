"""Decks and ngspice runs of the command benches"""

import os
import re
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "gunlek.spice")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|failed to load|meas.* failed!", re.M)

# The drawn core, which the benches must simulate as extracted
DRAWN = ("leak_dac", "mirror", "bias")


class RunError(measure.MeasureError):
    """ngspice exited non-zero or logged an error."""

    def __init__(self, name, code, lines):
        super().__init__(f"{name}.sp failed (exit {code}):\n" + "\n".join(lines)[-2000:])
        self.name, self.code, self.lines = name, code, lines


def deck(title, body, top=False, params=None):
    """A whole deck: the corner's header and cells, the analog top if asked for,
    the parameters and a body."""
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if top:
        lines.append(f'.include "{TOP}"')
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", ROOT) + "\n.end\n"


def run(folder, name, text, bench):
    """Run one deck with ngspice in the run folder and return its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{bench}: running {name}.sp", flush=True)

    # ROOT lets ngspice resolve $ROOT in the includes of included files
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": ROOT})
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)

    # Fail on the exit code or on any error line
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise RunError(name, result.returncode, errors)
    return log


def missing_extractions(netlist):
    """Drawn cells that the corner's netlist holds as schematics or not at all."""
    with open(netlist) as handle:
        text = handle.read()
    return [cell for cell in DRAWN if not re.search(rf"^\* {cell}, extracted by .*\n(\*.*\n)*\.subckt {cell} ", text, re.M)]


def core_problem(bench, netlist):
    """Why the corner's netlist cannot serve a bench of the drawn core, or None."""
    try:
        missing = missing_extractions(netlist)
    except OSError as error:
        return f"{bench}: cannot read the netlist: {error}"
    if missing:
        return (f"{bench}: the extracted netlist of {', '.join(missing)} is missing from {netlist}; "
                "run make extract, and keep the layout and extracted keys in signoff/gunlek.toml")
    return None
