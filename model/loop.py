# ---------------------------------------------------------------------------
# loop.py : sampled time-domain model of the dilcpll loop
# ---------------------------------------------------------------------------

import bisect
import math

from model import params as parameter_set

SUBSTEPS    = 40          # integration steps a reference period while a node moves
SETTLED     = 1e-7        # vctl_p within this of its final value counts as still (V)
GAIN_RANGE  = 50e-12      # offset over which the measured PFD gain applies (s)


class LoopModel:
    """Charge-pump loop advanced one reference period a step.

    Reference rising edges reach the PFD at k / f_ref for k = 1, 2, ...
    and step() ends on one. phase is the part of one fb period that has
    already passed at t = 0, so the first fb edge reaches the PFD after
    (1 - phase) fb periods; a negative phase delays it past one period.
    """

    def __init__(self, params, band=0, trim=16, vctl_i=None, vctl_p=None, phase=0.0):
        self.params = parameter_set.check(params)
        if not phase < 1.0:
            raise ValueError(f"phase must be below 1, got {phase}")
        self.band = band
        self.trim = trim
        self.pfd_en = False
        self.int_hold = False
        self.int_preset = False
        self.cal_up = False
        self.cal_dn = False
        self.frequency_shift = 0.0

        self.period = 1.0 / params["f_ref"]
        self.divide = params["divide"]
        self.delay = params["delay"]["fb_path"]
        self.overlap = params["pfd"]["overlap"]
        self.gain = params["pfd"]["gain"]
        transfer = params["pfd"].get("transfer")
        self._transfer = None if transfer is None else (
            [0.0] + [float(size) for size in transfer["offset"]],
            [0.0] + [float(width) for width in transfer["width"]])
        self.even_charge_p = float(params["pfd"].get("even_charge_p", 0.0))
        self.even_charge_i = float(params["pfd"].get("even_charge_i", 0.0))
        self.r_total = params["r_p"] + params["r_tap"]
        self.c_p = params["c_vctl_p"]
        self.c_i = params["c_vctl_i"]

        self._oscillator = parameter_set.Oscillator(params)
        self._compliance = parameter_set.Compliance(params)
        self._time = 0.0
        self._reference_index = 1
        self._vctl_i = params["vpre"] if vctl_i is None else float(vctl_i)
        self._vctl_p = params["vmid"] if vctl_p is None else float(vctl_p)

        # phase detector state: flip-flops, their reset times, first edge
        self._up = False
        self._dn = False
        self._up_end = None
        self._dn_end = None
        self._first_edge = None

        # The divider phase is kept at the VCO, one path delay ahead of the
        # PFD, so an edge already in the path at t = 0 is scheduled here.
        f_fb = self.vco_frequency / self.divide
        self._phase = phase + self.delay * f_fb
        self._pending = []
        while self._phase >= 1.0:
            self._phase -= 1.0
            self._pending.append(self.delay - self._phase / f_fb)
        self._pending.sort()

    # -----------------------------------------------------------------------
    # Read-only state
    # -----------------------------------------------------------------------

    @property
    def time(self):
        return self._time

    @property
    def vctl_i(self):
        return self._vctl_i

    @property
    def vctl_p(self):
        return self._vctl_p

    @property
    def vi_low(self):
        return self._vctl_i < self.params["vwin_lo"]

    @property
    def vi_high(self):
        return self._vctl_i > self.params["vwin_hi"]

    @property
    def vco_frequency(self):
        return self._frequency(self._vctl_i, self._vctl_p)

    # -----------------------------------------------------------------------
    # Blocks
    # -----------------------------------------------------------------------

    def _frequency(self, vctl_i, vctl_p):
        return self._oscillator(self.band, vctl_i, vctl_p) + self.frequency_shift

    def _tap(self):
        if self.cal_up and not self.cal_dn:
            return self.params["vtap_hi"]
        if self.cal_dn and not self.cal_up:
            return self.params["vtap_lo"]
        return self.params["vmid"]

    def _pump_currents(self):
        """Net current into vctl_p and vctl_i. Both pumps discharge their
        node on up and charge it on dn, each scaled by its compliance at the
        node's voltage at the start of the span."""
        prop_up, prop_dn, int_up, int_dn = parameter_set.pump_currents(self.params, self.trim)
        up = self._up and self.pfd_en
        dn = self._dn and self.pfd_en
        share = self._compliance
        prop = 0.0
        if dn:
            prop += prop_dn * share("prop_dn", self._vctl_p)
        if up:
            prop -= prop_up * share("prop_up", self._vctl_p)
        integral = 0.0
        if not self.int_hold:
            if dn:
                integral += int_dn * share("int_dn", self._vctl_i)
            if up:
                integral -= int_up * share("int_up", self._vctl_i)
        return prop, integral

    def _nodes(self, span):
        """vctl_p and vctl_i after span seconds and their means over it."""
        prop, integral = self._pump_currents()
        tau = self.r_total * self.c_p
        final = self._tap() + prop * self.r_total
        rise = -math.expm1(-span / tau)
        vctl_p = final + (self._vctl_p - final) * (1.0 - rise)
        mean_p = final + (self._vctl_p - final) * tau * rise / span

        if self.int_preset:
            tau_i = self.params["r_preset"] * self.c_i
            final_i = self.params["vpre"] + integral * self.params["r_preset"]
            rise_i = -math.expm1(-span / tau_i)
            vctl_i = final_i + (self._vctl_i - final_i) * (1.0 - rise_i)
            mean_i = final_i + (self._vctl_i - final_i) * tau_i * rise_i / span
        else:
            vctl_i = self._vctl_i + integral * span / self.c_i
            mean_i = 0.5 * (self._vctl_i + vctl_i)

        top = self.params["vdd"]
        return (min(max(vctl_p, 0.0), top), min(max(vctl_i, 0.0), top),
                min(max(mean_p, 0.0), top), min(max(mean_i, 0.0), top))

    def _still(self):
        prop, integral = self._pump_currents()
        final = self._tap() + prop * self.r_total
        return (abs(self._vctl_p - final) < SETTLED and integral == 0.0
                and not self.int_preset)

    # -----------------------------------------------------------------------
    # Phase detector
    # -----------------------------------------------------------------------

    def _reset_pending(self):
        return self._up_end is not None or self._dn_end is not None

    def _reference_edge(self):
        if not self.pfd_en or self._reset_pending() or self._up:
            return
        self._up = True
        self._flip_flop_set(up_first=False)

    def _feedback_edge(self):
        if not self.pfd_en or self._reset_pending() or self._dn:
            return
        self._dn = True
        self._flip_flop_set(up_first=True)

    def _flip_flop_set(self, up_first):
        if not (self._up and self._dn):
            self._first_edge = self._time
            return

        # Each pump leaves its charge at zero offset on its node once a
        # cycle, as a step at the moment both flip-flops are set.
        self._vctl_p += self.even_charge_p / self.c_p
        if not self.int_hold:
            self._vctl_i += self.even_charge_i / self.c_i

        # Both set: reset after the overlap. The leading pulse is lengthened
        # so that the pulses differ by the measured width at this offset,
        # or by the gain near zero where no transfer was measured.
        offset = self._time - self._first_edge
        extra = self._width(offset) - offset
        leading = self._time + max(self.overlap + extra, 0.0)
        lagging = self._time + self.overlap
        self._up_end = leading if up_first else lagging
        self._dn_end = lagging if up_first else leading

    def _width(self, offset):
        """Equivalent up-minus-dn width of the pump charge at an offset."""
        if self._transfer is None:
            return offset + (self.gain - 1.0) * min(offset, GAIN_RANGE)
        sizes, widths = self._transfer
        if offset >= sizes[-1]:
            return widths[-1] + offset - sizes[-1]
        index = bisect.bisect_right(sizes, offset) - 1
        fraction = (offset - sizes[index]) / (sizes[index + 1] - sizes[index])
        return widths[index] + fraction * (widths[index + 1] - widths[index])

    # -----------------------------------------------------------------------
    # Time advance
    # -----------------------------------------------------------------------

    def _next_event(self, limit):
        times = [limit]
        if self._pending:
            times.append(self._pending[0])
        if self._up_end is not None:
            times.append(self._up_end)
        if self._dn_end is not None:
            times.append(self._dn_end)
        return min(times)

    def _integrate(self, stop):
        """Advance the nodes and the divider phase to stop, or to the first
        divider crossing before it, which is then scheduled at the PFD."""
        f_fb = self.vco_frequency / self.divide
        if self._still():
            span = stop - self._time
            if f_fb > 0.0 and self._phase + f_fb * span >= 1.0:
                span = (1.0 - self._phase) / f_fb
                self._cross(span)
            else:
                self._phase += f_fb * span
                self._time = stop
            return
        while self._time < stop:
            span = min(stop - self._time, self.period / SUBSTEPS)
            vctl_p, vctl_i, mean_p, mean_i = self._nodes(span)
            f_fb = self._frequency(mean_i, mean_p) / self.divide
            if f_fb > 0.0 and self._phase + f_fb * span >= 1.0:
                span = (1.0 - self._phase) / f_fb
                self._cross(span)
                return
            self._phase += f_fb * span
            self._vctl_p, self._vctl_i = vctl_p, vctl_i
            self._time += span

    def _cross(self, span):
        if span > 0.0:
            self._vctl_p, self._vctl_i, _, _ = self._nodes(span)
        self._time += span
        self._phase = 0.0
        self._pending.append(self._time + self.delay)
        self._pending.sort()

    def step(self):
        """Advance one reference period; return the fb edge times at the
        PFD that fell inside it."""
        stop = self._reference_index * self.period
        fb_edges = []
        while True:
            target = self._next_event(stop)
            if target > self._time:
                self._integrate(target)
                if self._time < target:
                    continue
            now = self._time

            # resets first, then edges in time order
            if self._up_end is not None and self._up_end <= now:
                self._up, self._up_end = False, None
            if self._dn_end is not None and self._dn_end <= now:
                self._dn, self._dn_end = False, None
            if not self.pfd_en:
                self._up = self._dn = False
                self._up_end = self._dn_end = None
            while self._pending and self._pending[0] <= now:
                fb_edges.append(self._pending.pop(0))
                self._feedback_edge()
            if now >= stop:
                self._reference_edge()
                self._reference_index += 1
                return fb_edges
