import math

import numpy as np

SIZE = 1 << 16


def channel(ratio):
    """Integer part and 16-bit fraction of a division ratio, the fraction rounded."""
    n_int = math.floor(ratio)
    frac = round((ratio - n_int) * SIZE)
    if frac == SIZE:
        n_int, frac = n_int + 1, 0
    return n_int, frac


class Mash:
    """MASH 1-1-1 with the register alignment of the logic's `mash` module, from its reset release.

    The divider takes each modulus a period after it is presented, and the model presents the next
    period's modulus at each clock, so its first clock is that period of latency and the next two are
    the reset synchroniser's. These load the first accumulator with 4 frac (mod 65536) and carry the
    whole part of 4 frac in the third and fourth periods, so the accumulated phase of the pattern has
    zero mean from the release.
    """

    def __init__(self, n_int, frac):
        if not isinstance(n_int, int) or not 11 <= n_int <= 27:
            raise ValueError(f"n_int {n_int!r} puts the modulus outside the divider's 8 to 31")
        if not isinstance(frac, int) or not 0 <= frac < SIZE:
            raise ValueError(f"frac {frac!r} is not a 16-bit fraction")
        self.n_int = n_int
        self.frac = frac
        self.accumulators = [0, 0, 0]
        self.carry2_delayed = 0
        self.carry3_delayed = 0
        self.carry3_twice = 0
        self.offset = 0
        self.startup = [0, (frac >> 14) - (frac >> 15), frac >> 15]
        self.preload = 4 * frac % SIZE

    @property
    def ratio(self):
        return self.n_int + self.frac / SIZE

    @property
    def modulus(self):
        return self.n_int + self.offset

    def clock(self):
        if self.startup:
            self.offset = self.startup.pop(0)
            self.accumulators = [self.preload, 0, 0]
            return

        acc1, acc2, acc3 = self.accumulators
        sum1 = acc1 + self.frac
        sum2 = acc2 + sum1 % SIZE
        sum3 = acc3 + sum2 % SIZE
        carry1, carry2, carry3 = sum1 // SIZE, sum2 // SIZE, sum3 // SIZE

        self.offset = (carry1 + carry2 - self.carry2_delayed
                       + carry3 - 2 * self.carry3_delayed + self.carry3_twice)
        self.accumulators = [sum1 % SIZE, sum2 % SIZE, sum3 % SIZE]
        self.carry2_delayed = carry2
        self.carry3_twice = self.carry3_delayed
        self.carry3_delayed = carry3

    def sequence(self, cycles):
        """Moduli read mid-cycle after each of the next clock edges, as the logic testbench reads them."""
        output = []
        for _ in range(cycles):
            self.clock()
            output.append(self.modulus)
        return output


def phase(moduli, ratio):
    """Accumulated phase of each divider edge from the modulus of every period up to it, in ring cycles."""
    moduli = np.asarray(moduli, float)
    if moduli.ndim != 1 or not np.all(np.isfinite(moduli)):
        raise ValueError("moduli must be a sequence of numbers")
    return np.cumsum(moduli - ratio)
