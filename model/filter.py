import numpy as np


class Filter:
    """C2 on vctrl in parallel with R1, C1 and R2 in series, where gear shorts R2.

    The state is the voltage on each capacitor. Between events the pump current
    is constant, and the solution is written in the two modes of the network:
    the total charge, which integrates the current, and the difference between
    the capacitor voltages, which relaxes with tau = R C1 C2 / (C1 + C2).
    """

    def __init__(self, r1, r2, c1, c2, res_scale=1.0, cap_scale=1.0, switch=0.0):
        self.r1 = r1 * res_scale
        self.r2 = r2 * res_scale
        self.c1 = c1 * cap_scale
        self.c2 = c2 * cap_scale
        self.switch = switch
        if min(self.r1, self.c1, self.c2) <= 0 or self.r2 < 0 or switch < 0:
            raise ValueError("filter elements must be positive")
        self.gear = False
        self.vctrl = 0.0
        self.vc1 = 0.0

    @property
    def resistance(self):
        return self.r1 + self.switch if self.gear else self.r1 + self.r2

    @property
    def tau(self):
        return self.resistance * self.c1 * self.c2 / (self.c1 + self.c2)

    def settle(self, vctrl):
        self.vctrl = self.vc1 = vctrl

    def held(self):
        """Voltage of the charge that the filter holds."""
        return (self.c2 * self.vctrl + self.c1 * self.vc1) / (self.c1 + self.c2)

    def solve(self, current, time):
        """vctrl and the C1 voltage after time (scalar or array) at constant current, state unchanged."""
        time = np.asarray(time, float)
        total = self.c1 + self.c2
        charge = self.c2 * self.vctrl + self.c1 * self.vc1 + current * time
        final = current * self.tau / self.c2
        difference = final + (self.vctrl - self.vc1 - final) * np.exp(-time / self.tau)
        return (charge + self.c1 * difference) / total, (charge - self.c2 * difference) / total

    def advance(self, current, time):
        vctrl, vc1 = self.solve(current, time)
        self.vctrl, self.vc1 = float(vctrl), float(vc1)

    def inject(self, charge):
        self.vctrl += charge / self.c2
