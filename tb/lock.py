# ---------------------------------------------------------------------------
# lock.py : lock time from reset, logic against the loop model
# ---------------------------------------------------------------------------

import json
import pathlib
import sys

TB = pathlib.Path(__file__).resolve().parent
for path in (str(TB), str(TB.parent)):
    if path not in sys.path:
        sys.path.insert(0, path)

from model import params as parameter_set  # noqa: E402
from rtl_sim import SimulationError, run_cocotb  # noqa: E402


class LockError(Exception):
    """The logic did not lock the model from reset."""


def lock_time_us(params, workdir, seed=1):
    """Run pll_ctrl in Icarus against LoopModel(params) from reset to lock.

    seed sets the starting phase of the divider. Returns lock_us with the
    band, trim code, D and counts that the logic chose."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "lock_params.json"
    result_path = workdir / "lock_result.json"
    parameter_set.save(params, params_path)
    if result_path.exists():
        result_path.unlink()

    run_cocotb("lock_case", workdir, extra_env={"LOCK_PARAMS": str(params_path),
                                                "LOCK_RESULT": str(result_path),
                                                "LOCK_SEED": str(int(seed))})
    if not result_path.is_file():
        raise SimulationError(f"lock run wrote no result, see {workdir / 'lock_case.log'}")
    with open(result_path) as handle:
        result = json.load(handle)
    if result["cal_fail"]:
        raise LockError(f"cal_fail set at band {result['band']}, counts {result['counts']}")
    if result["lock_us"] is None:
        raise LockError(f"no lock within the run, counts {result['counts']}")
    return result
