# ----------------------------------------------------------------------------
# loop.py   Edge-by-edge model of the charge-pump loop
# ----------------------------------------------------------------------------
import math

import numpy as np

CHUNK = 0.5e-9          # longest stretch over which the ring gain is held


# ------------------------------------------------------------------ filter ---

class Stretch:
    """Filter state and the area under vctrl over one stretch of constant current.

    Without the calibration gate the total charge rises as I t and the
    difference d = vctrl - v1 relaxes with tau = R C1 C2 / (C1 + C2). With the
    gates, vctrl and the C1 node each see vcal through cal_resistance, and
    the two-pole solution is written with the matrix exponential of the
    2 x 2 network.
    """

    def __init__(self, params, v1, v2, current, vcal=None):
        self.v1, self.v2, self.current, self.vcal = v1, v2, current, vcal
        r, c1, c2 = params.r, params.c1, params.c2
        if vcal is None:
            self.total = c1 + c2
            self.tau = r * c1 * c2 / self.total
            self.charge = c1 * v1 + c2 * v2
            self.d_end = current * r * c1 / self.total
            self.d_start = v2 - v1
            self.c1 = c1
            return
        g = 1 / params.cal_resistance
        self.m = (-(1 / r + g) / c1, 1 / (r * c1), 1 / (r * c2), -(1 / r + g) / c2)
        m11, m12, m21, m22 = self.m
        trace, det = m11 + m22, m11 * m22 - m12 * m21
        root = math.sqrt(trace * trace / 4 - det)
        self.l1, self.l2 = trace / 2 + root, trace / 2 - root

        # rest point: the pump current leaves vctrl through both gates
        share = current / (g * (2 + g * r))
        self.final1, self.final2 = vcal + share, vcal + share * (1 + g * r)
        self.x1, self.x2 = v1 - self.final1, v2 - self.final2
        self.y1 = m11 * self.x1 + m12 * self.x2
        self.y2 = m21 * self.x1 + m22 * self.x2

    def at(self, s):
        """v1, vctrl and the integral of vctrl, s after the start."""
        if self.vcal is None:
            decay = math.exp(-s / self.tau)
            d = self.d_end + (self.d_start - self.d_end) * decay
            v1 = (self.charge + self.current * s - (self.total - self.c1) * d) / self.total
            area_d = self.d_end * s + (self.d_start - self.d_end) * self.tau * -math.expm1(-s / self.tau)
            area = (self.charge * s + self.current * s * s / 2 + self.c1 * area_d) / self.total
            return v1, v1 + d, area

        # exp(M s) = a0 I + a1 M and its integral b0 I + b1 M, for the two
        # real roots of the RC network
        l1, l2 = self.l1, self.l2
        e1, e2 = math.exp(l1 * s), math.exp(l2 * s)
        i1, i2 = math.expm1(l1 * s) / l1, math.expm1(l2 * s) / l2
        a0, a1 = (l1 * e2 - l2 * e1) / (l1 - l2), (e1 - e2) / (l1 - l2)
        b0, b1 = (l1 * i2 - l2 * i1) / (l1 - l2), (i1 - i2) / (l1 - l2)
        v1 = self.final1 + a0 * self.x1 + a1 * self.y1
        v2 = self.final2 + a0 * self.x2 + a1 * self.y2
        return v1, v2, self.final2 * s + b0 * self.x2 + b1 * self.y2


# -------------------------------------------------------------------- loop ---

class Loop:
    """The PLL, one reference period at a time.

    Attributes written by the caller take effect at the next reference edge.
    """

    def __init__(self, params, seed=1, vctrl=0.0):
        self.params = params
        self.rng = np.random.default_rng(seed)

        self.n, self.band, self.trim = 28, 0, 16
        self.cal_en, self.cal_sel, self.pfd_en = 0, 0, 0
        self.freq_offset = 0.0
        self.ref_period = 1 / params.fref

        self.time = 0.0
        self.vctrl = float(vctrl)
        self.v1 = float(vctrl)
        self.phase_error = 0.0
        self.errors = []

        self._phase = 0.0
        self._n = self._n_next = int(self.n)
        self._target = float(self.n)
        self._up = self._dn = False
        self._reset_at = None
        self._pump_up = self._pump_dn = False
        self._switches = []
        self._fb_pending = []

        # Each reference edge sits at its nominal time plus its own draw of
        # white jitter, so jitter never accumulates on the reference.
        self._nominal = 0.0
        self._jitter = self._ref_noise()
        self.time = self._nominal + self._jitter

    def align(self, offset=0.0):
        """Place the next fb edge offset after the current reference edge, as in lock."""
        self._band = int(self.band)
        self._freq_offset = float(self.freq_offset)
        self._n = self._n_next = int(self.n)
        frequency, _ = self._frequency(self.vctrl)
        self._phase = frequency * (self.params.divider_delay - offset)
        self._target = float(self._n)
        self._fb_pending = [self.time + offset]

    def _ref_noise(self):
        sigma = self.params.ref_jitter
        return float(self.rng.normal(0.0, sigma)) if sigma > 0 else 0.0

    def _ring_noise(self, frequency):
        """Extra ring cycles for the next fb period, from white period jitter."""
        sigma = self.params.ring_jitter
        if sigma <= 0:
            return 0.0
        return float(self.rng.normal(0.0, sigma * math.sqrt(self._n))) * frequency

    # ------------------------------------------------------------ state ---

    def _current(self):
        p = self.params
        current = p.leak
        if self._pump_up and self.vctrl < p.vdd:
            current += p.icp_up[self._trim]
        if self._pump_dn and self.vctrl > 0.0:
            current -= p.icp_dn[self._trim]
        return current

    def _settle_at(self, stretch, span):
        """Filter state at span into a stretch, held inside the rails.

        A pump source has no headroom at the rail, so its current is dropped
        there and vctrl is clipped to 0 to vdd.
        """
        v1, v2, _ = stretch.at(span)
        self.v1 = min(max(v1, 0.0), self.params.vdd)
        self.vctrl = min(max(v2, 0.0), self.params.vdd)

    def _vcal(self):
        if not self._cal_en:
            return None
        p = self.params
        return {0: p.vmid, 1: p.vlo, 2: p.vhi, 3: p.vmid}[self._cal_sel]

    def _frequency(self, vctrl):
        value, slope = self.params.frequency(self._band, vctrl)
        scale = 1 + self._freq_offset
        return value * scale, slope * scale

    def _advance(self, stop):
        """Move filter and ring towards stop. Returns early at a divider wrap."""
        while self._now < stop:
            stretch = Stretch(self.params, self.v1, self.vctrl, self._current(), self._vcal())
            f0, slope = self._frequency(self.vctrl)
            v0 = self.vctrl

            # The ring gain is held over a stretch, so a stretch ends early
            # where vctrl moves by more than a millivolt.
            span = stop - self._now
            if span > CHUNK and abs(stretch.at(span)[1] - v0) > 1e-3:
                span = CHUNK

            def phase(s):
                _, v2, area = stretch.at(s)
                return (f0 - slope * v0) * s + slope * area, f0 + slope * (v2 - v0)

            need = self._target - self._phase
            reached, _ = phase(span)
            if reached < need:
                self._settle_at(stretch, span)
                self._phase += reached
                self._now += span
                continue

            # Newton from the constant-frequency guess, bracketed by span
            low, high = 0.0, span
            guess = min(need / f0, span)
            for _ in range(60):
                value, rate = phase(guess)
                if abs(value - need) < 1e-10 or high - low < 1e-17:
                    break
                if value < need:
                    low = guess
                else:
                    high = guess
                step = guess + (need - value) / rate if rate > 0 else low
                guess = step if low <= step <= high else (low + high) / 2
            self._settle_at(stretch, guess)
            self._now += guess
            self._wrap()
            return

    def _wrap(self):
        frequency, _ = self._frequency(self.vctrl)
        self._phase = 0.0
        self._n = self._n_next
        self._target = self._n + self._ring_noise(frequency)
        self._fb_pending.append(self._now + self.params.divider_delay)

    # -------------------------------------------------------------- pfd ---

    def _pfd_set(self, side):
        if not self._pfd_en:
            return
        if side == "up":
            if self._up:
                return
            self._up = True
        else:
            if self._dn:
                return
            self._dn = True
        self._switches.append((self._now + self.params.turn_on / 2, side, True))
        if self._up and self._dn and self._reset_at is None:
            self._reset_at = self._now + self.params.pfd_reset

    def _pfd_clear(self):
        for side, state in (("up", self._up), ("dn", self._dn)):
            if state:
                self._switches.append((self._now + self.params.turn_on / 2, side, False))
        self._up = self._dn = False
        self._reset_at = None

    # ------------------------------------------------------------ cycle ---

    def cycle(self, ref_edge=True):
        """One reference period from the current edge. Returns fb edge times after it.

        With ref_edge false the edge that opens the period is missing, as in
        a reference outage, so the PFD sees fb edges alone.
        """
        self._n_next = int(self.n)
        self._band = int(self.band)
        self._trim = int(self.trim)
        self._cal_en = int(self.cal_en)
        self._cal_sel = int(self.cal_sel)
        self._pfd_en = int(self.pfd_en)
        self._freq_offset = float(self.freq_offset)
        if not (0 <= self._band < 64 and 0 <= self._trim < 32 and 0 <= self._cal_sel < 4):
            raise ValueError(f"band {self._band}, trim {self._trim} or cal_sel {self._cal_sel} out of range")

        start = self.time
        self._nominal += self.ref_period
        self._jitter = self._ref_noise()
        end = self._nominal + self._jitter
        self._now = start
        edges = []
        self.errors = []

        if not self._pfd_en:
            self._pfd_clear()
        elif ref_edge:
            self._pfd_set("up")

        while True:
            self._advance(min([end] + self._pending()))
            if any(when <= self._now for when in self._pending()):
                self._fire(start, end, edges)
            elif self._now >= end:
                break

        self.time = end
        return edges

    def _pending(self):
        times = [when for when, _, _ in self._switches] + self._fb_pending
        if self._reset_at is not None:
            times.append(self._reset_at)
        return times

    def _fire(self, start, end, edges):
        """Handle every event now due, in the order pump, fb, reset."""
        when = self._now
        due = sorted(item for item in self._switches if item[0] <= when)
        self._switches = [item for item in self._switches if item[0] > when]
        for _, side, state in due:
            if side == "up":
                self._pump_up = state
            else:
                self._pump_dn = state

        while self._fb_pending and self._fb_pending[0] <= when:
            edge = self._fb_pending.pop(0)
            edges.append(edge - start)
            nearest = start if edge - start <= end - edge else end
            self.phase_error = edge - nearest
            self.errors.append(self.phase_error)
            self._pfd_set("dn")

        if self._reset_at is not None and self._reset_at <= when:
            self._pfd_clear()
