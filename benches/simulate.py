# ---------------------------------------------------------------------------
# simulate.py : batch ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import subprocess

from measure import MeasureError, ngspice_failed

# Same start-up settings as signoff gives its own decks, so that devices split
# with nf= carry the same current in command benches as in deck benches.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""


def run_ngspice(deck, log, workdir):
    """Run one batch deck in workdir; return its log text and CPU seconds.
    The CPU time is the child's own, so decks that run side by side on
    other threads are not counted twice."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", deck], stdout=handle,
                                 stderr=subprocess.STDOUT, cwd=workdir,
                                 env=dict(os.environ, HOME=workdir))
        _, wait_status, usage = os.wait4(child.pid, 0)
    status = os.waitstatus_to_exitcode(wait_status)
    cpu = usage.ru_utime + usage.ru_stime

    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0 or ngspice_failed(text):
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    return text, cpu
