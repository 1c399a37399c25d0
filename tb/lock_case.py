# ---------------------------------------------------------------------------
# lock_case.py : one cocotb run from reset to lock
# ---------------------------------------------------------------------------

import json
import os
import random

import cocotb

from harness import reset, run_until, signal
from logic_results import lock_time_us

from model import params as parameter_set

LIMIT_US = 40
CYCLES_PER_US = 100


@cocotb.test()
async def lock_from_reset(dut):
    params = parameter_set.load(os.environ["LOCK_PARAMS"])
    phase = random.Random(int(os.environ.get("LOCK_SEED", "1"))).random()

    # C_int starts discharged, the worst case for the preset
    harness = await reset(dut, params, phase=phase, vctl_i=0.0)
    await run_until(dut, lambda: signal(dut, "lock") or signal(dut, "cal_fail"),
                    LIMIT_US * CYCLES_PER_US)
    events = harness.events + [(harness.model.time, harness.read_outputs())]
    locked = signal(dut, "lock") == 1
    logic = dut.u_seq
    result = {
        "lock_us": lock_time_us(events, harness.release_us * 1e-6) if locked else None,
        "band": signal(dut, "band"),
        "trim": signal(dut, "trim"),
        "d_count": int(logic.d_count.value.to_signed()),
        "cal_fail": signal(dut, "cal_fail"),
        "phase": phase,
        "counts": {"band": int(logic.band_count.value), "hi": int(logic.count_hi.value),
                   "lo": int(logic.count_lo.value)},
    }
    harness.stop()
    with open(os.environ["LOCK_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
