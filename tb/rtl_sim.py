# ---------------------------------------------------------------------------
# rtl_sim.py : build and run pll_ctrl in Icarus through cocotb
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


class SimulationError(Exception):
    """The RTL could not be built or simulated."""


def run_cocotb(test_module, workdir, extra_env=None, testcase=None):
    """Build pll_ctrl in workdir and run one cocotb test module on it."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as failure:
        raise SimulationError(f"cocotb is not installed: {failure}") from failure
    if not SOURCES:
        raise SimulationError("no RTL sources in rtl/")

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="pll_ctrl", build_dir=workdir / "sim_build",
                     build_args=["-g2012"], always=True, log_file=workdir / "build.log")
        results = runner.test(hdl_toplevel="pll_ctrl", test_module=test_module,
                              testcase=testcase, build_dir=workdir / "sim_build",
                              test_dir=workdir, extra_env=dict(extra_env or {}),
                              log_file=workdir / f"{test_module}.log")
    except (SystemExit, subprocess.CalledProcessError) as failure:
        raise SimulationError(f"{test_module}: simulation failed ({failure})") from failure
    if not pathlib.Path(results).is_file():
        raise SimulationError(f"{test_module}: no results file")
    return pathlib.Path(results)


def run_reset_test(workdir):
    """Compile and run the Icarus reset test; return its log text."""
    sources = [str(path) for path in SOURCES] + [str(TB / "reset_tb.sv")]
    return _run_icarus(workdir, "reset_tb", sources)


def run_crossing_test(workdir):
    """Compile and run the count crossing test, with the synchroniser model
    in place of rtl/sync2.sv; return its log text."""
    sources = ([str(path) for path in SOURCES if path.name != "sync2.sv"]
               + [str(TB / "sync2_cdc.sv"), str(TB / "cdc_tb.sv")])
    if len(sources) != len(SOURCES) + 1:
        raise SimulationError("rtl/sync2.sv not found for the crossing test")
    return _run_icarus(workdir, "cdc_tb", sources)


def _run_icarus(workdir, name, sources):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{name}.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                       check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(image)], check=True,
                             capture_output=True, text=True)
    except FileNotFoundError as failure:
        raise SimulationError(f"Icarus is not installed: {failure}") from failure
    except subprocess.CalledProcessError as failure:
        raise SimulationError(f"{name} failed: {failure.stderr or failure.stdout}") from failure
    (workdir / f"{name}.log").write_text(run.stdout)
    return run.stdout
