import math

import numpy as np


class Linear:
    """Third-order type-II loop in s: pump current, filter impedance, ring gain / s, divider.

    The PFD's sampling is taken as a delay of half a reference period, a plain
    approximation that holds while the bandwidth is well under the reference.
    Gains are in Hz/V and phases in cycles, so 2 pi cancels between the PFD
    (I / 2 pi) and the ring (2 pi K / s).
    """

    def __init__(self, current, gain, ratio, resistance, c1, c2, delay=0.0, reference_hz=None):
        if min(current, gain, ratio, resistance, c1) <= 0 or c2 < 0 or delay < 0:
            raise ValueError("loop parameters must be positive")
        self.current = current
        self.gain = gain
        self.ratio = ratio
        self.resistance = resistance
        self.c1 = c1
        self.c2 = c2
        self.delay = delay + (0.5 / reference_hz if reference_hz else 0.0)

    def impedance(self, s):
        return (1 + s * self.resistance * self.c1) / (s * (self.c1 + self.c2 + s * self.resistance * self.c1 * self.c2))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return self.current * self.impedance(s) * self.gain / (s * self.ratio) * np.exp(-s * self.delay)

    def closed_loop(self, frequency):
        """Reference to output, over N."""
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def crossover(self):
        low, high = 1.0, 1e12
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Highest frequency at which the closed loop is still within 3 dB of its DC gain."""
        grid = np.logspace(3, 11, 4001)
        inside = np.nonzero(np.abs(self.closed_loop(grid)) >= 1 / math.sqrt(2))[0]
        if inside.size == 0 or inside[-1] == grid.size - 1:
            raise ValueError("no -3 dB point between 1 kHz and 100 GHz")
        low, high = grid[inside[-1]], grid[inside[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def polynomials(self):
        """Error to reference-phase polynomials: 1 / (1 + L) = numerator / denominator, without delay."""
        total = self.c1 + self.c2
        series = self.resistance * self.c1 * self.c2 / total
        scale = self.current * self.gain / (self.ratio * total)
        numerator = np.array([series, 1.0, 0.0, 0.0])
        denominator = numerator + np.array([0.0, 0.0, scale * self.resistance * self.c1, scale])
        return numerator, denominator

    def poles(self):
        return np.roots(self.polynomials()[1])

    def step_error(self, time):
        """Phase error after a unit step of reference phase, by residues, without delay or sampling."""
        if self.delay:
            raise ValueError("the step response is written for a loop without delay")
        numerator, denominator = self.polynomials()
        numerator = np.trim_zeros(numerator, "f")[:-1]
        denominator = np.trim_zeros(denominator, "f")
        derivative = np.polyder(denominator)
        time = np.asarray(time, float)
        response = np.zeros(time.shape, complex)
        for pole in np.roots(denominator):
            response += np.polyval(numerator, pole) / np.polyval(derivative, pole) * np.exp(pole * time)
        return response.real


def figures(up, down, gain, ratio, resistance, c1, c2, delay=0.0, reference_hz=None):
    """Bandwidth at the mean of the up and down currents, and the lower phase margin of the two."""
    def loop(current):
        return Linear(current, gain, ratio, resistance, c1, c2, delay, reference_hz)
    return loop((up + down) / 2).bandwidth(), min(loop(up).phase_margin(), loop(down).phase_margin())
