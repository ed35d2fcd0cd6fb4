"""One bench of a scratch configuration through signoff sim at tt, with the CPU time it took."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice failures in a run log
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"no convergence|iteration limit")


def run(config, text, bench, out):
    """Write the configuration, run the bench at tt into out, and return its one run folder and the user and
    system seconds of signoff sim and the simulations it started. The log goes beside the configuration."""
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)
    log = config.parent / f"{bench}.log"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--out", str(out.relative_to(ROOT))]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status):
        raise RuntimeError(f"{' '.join(command)} failed, see {log}")
    found = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(found) != 1:
        raise RuntimeError(f"expected one run.log under {out / 'spec' / bench}, found {len(found)}")
    return found[0].parent, usage.ru_utime + usage.ru_stime
