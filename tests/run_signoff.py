"""Run the sign-off command for the tests, and read what signoff sim prints.

signoff resolves every path in a configuration from the directory it is
started in, so each run starts in the project's root.
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases"
CONFIG = Path("signoff") / "taffeta.toml"

# A schematic run of a small bench takes a few seconds; this only stops a
# hung simulator from holding the suite.
TIMEOUT_S = 300


def signoff(*args):
    """Run signoff in the root; returns (exit code, stdout and stderr)."""
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH: the tests need the sign-off command"
    proc = subprocess.run(
        [exe, *map(str, args)],
        cwd=ROOT,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        timeout=TIMEOUT_S,
    )
    return proc.returncode, proc.stdout


def bench_figures(output, bench):
    """The runs of BENCH that printed figures, as [(where, {figure: value})].

    signoff sim prints one line a run,
        BENCH CORNER [NAME=VALUE ...]: fig=value, fig=value, ...
    and a run that gave no value prints its error there instead; such a
    line is left out.
    """
    runs = []
    for line in output.splitlines():
        m = re.match(rf"^{re.escape(bench)} ([^:]+): (.*)$", line)
        if not m:
            continue
        figs = {}
        for item in m.group(2).split(", "):
            name, sep, value = item.partition("=")
            try:
                figs[name.strip()] = float(value) if sep else None
            except ValueError:
                figs[name.strip()] = None
        if figs and None not in figs.values():
            runs.append((m.group(1), figs))
    return runs
