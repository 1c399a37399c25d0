# ---------------------------------------------------------------------------
# simulate.py : batch ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import resource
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
    """Run one batch deck in workdir; return its log text and CPU seconds."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=workdir,
                                env=dict(os.environ, HOME=workdir)).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0 or ngspice_failed(text):
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    return text, cpu
