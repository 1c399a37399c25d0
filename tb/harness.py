# ---------------------------------------------------------------------------
# harness.py : pll_ctrl closed around the loop model
# ---------------------------------------------------------------------------

import pathlib
import sys

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import LoopModel  # noqa: E402

CONTROLS = ("band", "trim", "pfd_en", "int_hold", "int_preset", "cal_up", "cal_dn")
FLAGS = ("lock", "lol", "cal_fail", "drift")


class HarnessError(Exception):
    """The logic drove an unknown level into the loop."""


class LoopHarness:
    """Drives clk and fb_div2 from LoopModel and feeds the logic's controls
    back into it once a reference period."""

    def __init__(self, dut, params, phase=0.0, vctl_i=None, vctl_p=None):
        self.dut = dut
        self.params = params
        self.model = LoopModel(params, band=4, trim=16, vctl_i=vctl_i, vctl_p=vctl_p,
                               phase=phase)
        self.period_ps = round(1e12 / params["f_ref"])
        self.hooks = []
        self.events = []
        self.periods = 0
        self.fb_edges = 0
        self.last_edge = 0.0
        self.drop_edges = 0
        self.extra_edges = 0
        self.delivered = 0
        self.delivered_at = []
        self.start_ps = None
        self.task = None
        self._last = None

    # Levels the logic drives
    def read_outputs(self):
        levels = {}
        for name in CONTROLS + FLAGS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise HarnessError(f"{name} is {value} at {self.time_us():.3f} us")
            levels[name] = int(value)
        return levels

    def time_us(self):
        return (get_sim_time("ps") - (self.start_ps or 0)) * 1e-6

    def start(self):
        self.dut.clk.value = 0
        self.dut.fb_div2.value = 0
        self.dut.vi_low.value = 0
        self.dut.vi_high.value = 0
        self.start_ps = get_sim_time("ps")
        self.task = cocotb.start_soon(self._run())
        return self.task

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def _wait_until(self, target_ps):
        delay = target_ps - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, unit="ps")

    async def _run(self):
        clock = 0
        fb_level = 0
        while True:
            levels = self.read_outputs()
            if levels != self._last:
                self.events.append((self.model.time, levels))
                self._last = levels
            model = self.model
            model.band = levels["band"]
            model.trim = levels["trim"]
            model.pfd_en = bool(levels["pfd_en"])
            model.int_hold = bool(levels["int_hold"])
            model.int_preset = bool(levels["int_preset"])
            model.cal_up = bool(levels["cal_up"])
            model.cal_dn = bool(levels["cal_dn"])
            for hook in self.hooks:
                hook(self)

            for edge in model.step():
                self.fb_edges += 1
                self.last_edge = edge
                if self.drop_edges > 0:
                    self.drop_edges -= 1
                    continue
                await self._wait_until(self.start_ps + round(edge * 1e12))
                fb_level ^= 1
                self.dut.fb_div2.value = fb_level
                self.delivered += 1
                if self.extra_edges > 0:
                    self.extra_edges -= 1
                    await Timer(1, unit="ns")
                    fb_level ^= 1
                    self.dut.fb_div2.value = fb_level
                    self.delivered += 1

            # Edges on fb_div2 before each clk toggle, by toggle number
            self.delivered_at.append(self.delivered)
            self.periods += 1
            await self._wait_until(self.start_ps + self.periods * self.period_ps)
            clock ^= 1
            self.dut.clk.value = clock
            self.dut.vi_low.value = int(model.vi_low)
            self.dut.vi_high.value = int(model.vi_high)


# ---------------------------------------------------------------------------
# Reset, registers and waits
# ---------------------------------------------------------------------------

async def reset(dut, params, phase=0.0, vctl_i=None, vctl_p=None, cycles=5):
    """Fresh model and logic held in reset for a few clk cycles."""
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await Timer(1, unit="ns")
    harness = LoopHarness(dut, params, phase=phase, vctl_i=vctl_i, vctl_p=vctl_p)
    harness.start()
    for _ in range(cycles):
        await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    harness.release_us = harness.model.time * 1e6
    return harness


async def write_register(dut, address, data):
    await Timer(2, unit="ns")
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.reg_we.value = 0


async def read_register(dut, address):
    await Timer(2, unit="ns")
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


async def run_until(dut, condition, cycles):
    """Wait up to cycles clk edges for condition(); True if it held."""
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        if condition():
            return True
    return False


def signal(dut, name):
    return int(getattr(dut, name).value)
