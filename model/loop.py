import math

import numpy as np

# gauss-legendre nodes for the ring phase over one interval
NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)


def ring_cycles(frequency, time):
    """Ring cycles over the next `time` seconds, `frequency` being a function of the time from now."""
    if time <= 0:
        return 0.0
    return float(time / 2 * np.dot(WEIGHTS, frequency(time / 2 * (NODES + 1))))


def edge_time(frequency, remaining, span, now):
    """Time from now until the ring has run `remaining` cycles, if within `span`, else None."""
    if ring_cycles(frequency, span) < remaining:
        return None
    guess = min(span, max(remaining, 0.0) / float(frequency(0.0)))
    for _ in range(60):
        step = (ring_cycles(frequency, guess) - remaining) / float(frequency(guess))
        guess = min(max(guess - step, 0.0), span)
        if abs(step) < 1e-18:
            return guess
    raise RuntimeError(f"divider edge did not converge near {now * 1e9:.3f} ns")


class Loop:
    """Edge-by-edge loop: reference edges, divider edges from the ring phase, charge per edge pair.

    Time starts at a divider release with the filter settled at vctrl, and the
    first reference edge is placed `error` before the point where a divider at
    the mean ratio would give its first edge, so a modulator started from
    release runs on its settled pattern. The period that starts at a divider
    edge uses the modulus that the modulator presented before that edge, and
    the modulator is then clocked by the edge.
    """

    def __init__(self, ring, band, pump, code, filter, mash, reference_hz, vctrl, error=0.0, leakage=0.0):
        self.ring = ring
        self.band = band
        self.pump = pump
        self.code = code
        self.filter = filter
        self.mash = mash
        self.period = 1 / reference_hz
        self.leakage = leakage

        self.filter.settle(vctrl)
        self.time = 0.0
        self.phase = 0.0
        self.modulus = mash.modulus
        mash.clock()
        self.next_reference = mash.ratio / ring.frequency(band, vctrl) - error

        self.state = 0
        self.pulse_start = 0.0
        self.boost = 1
        self.gear_cycles = 0
        self.errors = []
        self.divider_edges = []
        self.moduli = []
        self.reference_edges = []
        self.slips = 0

    @property
    def current(self):
        code = self.code * self.boost
        if self.state > 0:
            return self.pump.up(code)
        if self.state < 0:
            return -self.pump.down(code)
        return 0.0

    def frequency(self, time):
        vctrl, _ = self.filter.solve(self.current, time)
        return self.ring.frequency(self.band, vctrl)

    def cycles(self, time):
        """Ring cycles over the next `time` seconds at the present pump current."""
        return ring_cycles(self.frequency, time)

    def crossing(self, time):
        """Time to the next divider edge if it comes within `time`, else None."""
        return edge_time(self.frequency, self.modulus - self.phase, time, self.time)

    def evolve(self, time):
        self.phase += self.cycles(time)
        self.filter.advance(self.current, time)
        self.time += time

    def advance(self, until):
        while True:
            time = until - self.time
            edge = self.crossing(time)
            if edge is None:
                self.evolve(time)
                return
            self.evolve(edge)
            self.divider_edge()

    def end_pulse(self, error):
        # the pulse ran at the ideal current, the table's difference lands at reset
        code = self.code * self.boost
        self.filter.inject(self.pump.charge(error, code) - self.pump.ideal(error, code))
        self.errors.append(error)
        self.state = 0

    def reference_edge(self):
        self.reference_edges.append(self.time)
        if self.state < 0:
            self.end_pulse(self.pulse_start - self.time)
        elif self.state == 0:
            self.state, self.pulse_start = 1, self.time
        else:
            self.slips += 1

        if self.gear_cycles:
            self.gear_cycles -= 1
            if not self.gear_cycles:
                self.boost, self.filter.gear = 1, False

    def divider_edge(self):
        self.divider_edges.append(self.time)
        self.moduli.append(self.modulus)
        self.phase -= self.modulus
        self.modulus = self.mash.modulus
        self.mash.clock()

        if self.state > 0:
            self.end_pulse(self.time - self.pulse_start)
        elif self.state == 0:
            self.state, self.pulse_start = -1, self.time
        else:
            self.slips += 1

    def run(self, cycles):
        for _ in range(cycles):
            self.advance(self.next_reference)
            self.reference_edge()
            self.next_reference += self.period
        return self.errors

    def phase_step(self, error):
        """Move every later reference edge earlier by `error`, so the divider reads that much later."""
        self.next_reference -= error

    def standby(self, duration):
        """Hold raised, PFD and divider reset, ring stopped: only the leakage moves vctrl."""
        self.state = 0
        self.filter.advance(-self.leakage, duration)
        self.time += duration

    def restart_modulator(self, mash):
        """Divider and modulator start again together, as after the loop's own start."""
        self.mash = mash
        self.modulus = mash.modulus
        mash.clock()

    def wake(self, latency_cycles, frequency, gear_cycles=64, first_period=None):
        """Restart the ring and the divider at the point where a divider edge `latency_cycles` ring
        cycles after release would meet a reference edge at the given frequency, so with the mean
        ratio as the latency the release falls on a reference edge, as in the logic. The first period
        lasts `first_period` ring cycles, the divider's own after a release; None stands for a
        divider whose first period is the modulus presented at release."""
        latency = latency_cycles / frequency
        edges = math.ceil((self.time + latency - self.next_reference) / self.period)
        self.next_reference += max(edges, 0) * self.period
        release = self.next_reference - latency
        self.filter.advance(-self.leakage, release - self.time)
        self.time = release
        if first_period is not None and not 0 < first_period < self.modulus + 32:
            raise ValueError(f"first period {first_period!r} ring cycles for modulus {self.modulus}")
        self.phase = 0.0 if first_period is None else self.modulus - first_period

        # wake gear shift, four times the pump and half the resistor
        self.gear_cycles = gear_cycles
        if gear_cycles:
            self.boost, self.filter.gear = 4, True


def step_response(build, step, cycles, warm=16):
    """Error at each reference edge after a phase step, less the error of the same loop without it.

    The difference removes the modulator's own pattern. `build` returns a new
    loop each call, and both loops must see the same sequence of moduli.
    """
    base, stepped = build(), build()
    base.run(warm + cycles + 1)
    stepped.run(warm)
    stepped.phase_step(step)
    stepped.run(cycles + 1)
    if base.slips or stepped.slips or min(len(base.errors), len(stepped.errors)) < warm + cycles:
        raise RuntimeError("the loop slipped a cycle during the step")
    return np.array(stepped.errors[warm:warm + cycles]) - np.array(base.errors[warm:warm + cycles])
