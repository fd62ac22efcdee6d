from dataclasses import dataclass, field

import numpy as np

from model.loop import edge_time, ring_cycles

# force switch and the bias ladder's taps on the filter, slowest corner (hold bench, ladder_settle_ns)
FORCE_TAU = 1.5e-6
FORCE_LEVELS = {1: 0.40, 2: 0.50, 3: 0.60}
SETTLED = 1e-9


@dataclass
class Controls:
    band: int = 0
    pump_code: int = 0
    force: int = 0
    hold: int = 1
    ring_en: int = 0
    div_rst: int = 1
    boost: int = 0
    gear: int = 0
    modulus: int = 16


@dataclass
class Record:
    reference_edges: list = field(default_factory=list)
    divider_edges: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    error_times: list = field(default_factory=list)
    periods: list = field(default_factory=list)


class Plant:
    """Ring, divider, PFD, pump, hold and filter around the control logic, driven by its outputs.

    Time is absolute. Between two events the controls and the PFD state are constant, so the
    filter has its closed form and the ring phase is a Gauss-Legendre integral along vctrl.
    """

    def __init__(self, ring, pump, filter, vdd, leakage=0.0, vctrl=0.35, force_tau=FORCE_TAU, first_periods=None):
        self.ring = ring
        # the divider's first period after a release for each modulus presented then, in ring cycles; None
        # stands for a divider whose first period is that modulus. The logic's own cases also release at
        # moduli outside the divider deck's, and those take the offset from the modulus of the nearest
        # measured one, since the cells leave reset from the same state at every modulus.
        self.first_periods = first_periods
        self.pump = pump
        self.filter = filter
        self.vdd = vdd
        self.leakage = leakage
        self.force_tau = force_tau
        self.filter.settle(vctrl)

        # each band's curve in powers of vctrl, and its value and slope at both ends of the fitted span
        self.span = (float(ring.vctrl[0]), float(ring.vctrl[-1]))
        self.curves = [(curve.convert().coef, tuple(float(value) for value in
                                                    (ring.frequency(band, self.span[0]), ring.gain(band, self.span[0]),
                                                     ring.frequency(band, self.span[1]), ring.gain(band, self.span[1]))))
                       for band, curve in enumerate(ring.curves)]

        self.time = 0.0
        self.controls = Controls()
        self.phase = 0.0
        self.period_modulus = None
        self.state = 0
        self.pulse_start = 0.0
        self.detune = 1.0
        self.stuck = False
        self.record = Record()

    # ring curve, extended as a straight line past the fitted span
    def band_frequency(self, band, vctrl):
        vctrl = np.asarray(vctrl, float)
        low, high = self.span
        coefficients, (low_frequency, low_gain, high_frequency, high_gain) = self.curves[band]
        inside = np.clip(vctrl, low, high)
        frequency = coefficients[-1]
        for coefficient in coefficients[-2::-1]:
            frequency = frequency * inside + coefficient
        if vctrl.min() < low:
            frequency = np.where(vctrl < low, low_frequency + (vctrl - low) * low_gain, frequency)
        if vctrl.max() > high:
            frequency = np.where(vctrl > high, high_frequency + (vctrl - high) * high_gain, frequency)
        return np.maximum(frequency, 1e8)

    @property
    def current(self):
        controls = self.controls
        if controls.hold:
            return -self.leakage
        code = controls.pump_code * (4 if controls.boost else 1)
        if self.state > 0:
            return self.pump.up(code) if code else 0.0
        if self.state < 0:
            return -self.pump.down(code) if code else 0.0
        return 0.0

    @property
    def vctrl(self):
        return self.filter.vctrl

    def vctrl_after(self, time):
        time = np.asarray(time, float)
        if self.stuck:
            return np.full_like(time, self.filter.vctrl)
        if self.controls.force:
            target = FORCE_LEVELS[self.controls.force] * self.vdd
            return target + (self.filter.vctrl - target) * np.exp(-time / self.force_tau)
        return self.filter.solve(self.current, time)[0]

    def frequency(self, time):
        if not self.controls.ring_en:
            return np.zeros_like(np.asarray(time, float))
        return self.detune * self.band_frequency(self.controls.band, self.vctrl_after(time))

    def steady_frequency(self):
        """The ring frequency while vctrl cannot move (stuck, or forced and settled), else None."""
        controls = self.controls
        steady = self.stuck or controls.force and self.filter.vctrl == FORCE_LEVELS[controls.force] * self.vdd
        if not steady:
            return None
        return self.detune * float(self.band_frequency(controls.band, self.filter.vctrl))

    def cycles(self, time):
        steady = self.steady_frequency()
        return steady * time if steady is not None else ring_cycles(self.frequency, time)

    def next_divider_edge(self, until):
        """Absolute time of the next divider edge if it comes before `until`, else None."""
        if self.controls.div_rst or not self.controls.ring_en or self.period_modulus is None:
            return None
        span = until - self.time
        if span <= 0:
            return None
        steady = self.steady_frequency()
        if steady is not None:
            edge = (self.period_modulus - self.phase) / steady
            return self.time + max(edge, 0.0) if edge <= span else None
        edge = edge_time(self.frequency, self.period_modulus - self.phase, span, self.time)
        return None if edge is None else self.time + edge

    def advance(self, until):
        span = until - self.time
        if span < 0:
            raise ValueError(f"time runs backwards from {self.time!r} to {until!r}")
        if span == 0:
            return
        if self.controls.ring_en and not self.controls.div_rst:
            self.phase += self.cycles(span)
        if not self.stuck:
            if self.controls.force:
                # within a nanovolt of the tap the force counts as settled, which lets the ring run at a
                # steady frequency; the nanovolt moves a count over 4096 cycles by under 1e-5
                target = FORCE_LEVELS[self.controls.force] * self.vdd
                vctrl = float(self.vctrl_after(span))
                self.filter.settle(target if abs(vctrl - target) < SETTLED else vctrl)
            else:
                self.filter.advance(self.current, span)
        self.time = until

    def set_controls(self, **values):
        """New logic outputs, taking effect at the present time."""
        before = self.controls
        after = Controls(**{**before.__dict__, **values})
        if after.div_rst and not before.div_rst:
            self.phase, self.period_modulus, self.state = 0.0, None, 0
        if before.div_rst and not after.div_rst:
            # the divider counts its first period from release, for the modulus presented then
            first = after.modulus
            if self.first_periods:
                nearest = min(self.first_periods, key=lambda measured: (abs(measured - after.modulus), measured))
                first = after.modulus + self.first_periods[nearest] - nearest
            self.phase, self.period_modulus = after.modulus - first, after.modulus
        self.filter.gear = bool(after.gear)
        self.controls = after

    def end_pulse(self, error):
        code = self.controls.pump_code * (4 if self.controls.boost else 1)
        if code and not self.controls.hold and not self.stuck:
            self.filter.inject(self.pump.charge(error, code) - self.pump.ideal(error, code))
        self.record.errors.append(error)
        self.record.error_times.append(self.time)
        self.state = 0

    def reference_edge(self):
        self.record.reference_edges.append(self.time)
        if self.controls.div_rst:
            return
        if self.state < 0:
            self.end_pulse(self.pulse_start - self.time)
        elif self.state == 0:
            self.state, self.pulse_start = 1, self.time

    def divider_edge(self, modulus):
        """A divider edge now; `modulus` is what the logic presents before it, for the next period."""
        self.record.divider_edges.append(self.time)
        self.record.periods.append(self.period_modulus)
        self.phase -= self.period_modulus
        self.period_modulus = modulus
        if self.state > 0:
            self.end_pulse(self.time - self.pulse_start)
        elif self.state == 0:
            self.state, self.pulse_start = -1, self.time


def count(plant, band, vctrl, cycles, ratio, reference_hz):
    """Divider edges in `cycles` reference periods with the ring held at one control voltage."""
    return cycles * float(plant.band_frequency(band, vctrl)) / (ratio * reference_hz)


def lock_error(errors, limit=20e-12):
    """Index of the first error after which every error stays within `limit`, or None."""
    errors = np.abs(np.asarray(errors, float))
    if errors.size == 0:
        return None
    outside = np.flatnonzero(errors >= limit)
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    return last if last < errors.size else None

