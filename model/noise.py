import math

import numpy as np

BOLTZMANN = 1.380649e-23
LOW, HIGH = 1e6, 100e6


def grid(low=LOW, high=HIGH, points=2001):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, spectrum):
    """rms of a one-sided spectrum (unit squared per Hz) over its frequency grid, by the trapezoid rule in log f."""
    frequency = np.asarray(frequency, float)
    spectrum = np.asarray(spectrum, float)
    if frequency.shape != spectrum.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a spectrum needs one value at each of two or more rising frequencies")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("a spectrum must be finite and not negative")
    logf = np.log(frequency)
    weighted = spectrum * frequency
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(logf))))


def ring_timing(frequency, dbc_at_1mhz, carrier, flicker_corner=0.0):
    """One-sided timing spectrum (s^2/Hz) of a free ring from its phase noise at 1 MHz, 1/f^2 with a 1/f^3 corner."""
    frequency = np.asarray(frequency, float)
    phase = 2 * 10 ** (dbc_at_1mhz / 10) * (1e6 / frequency) ** 2 * (1 + flicker_corner / frequency)
    return phase / (2 * math.pi * carrier) ** 2


def quantization_cycles(frequency, reference_hz, order=3):
    """One-sided spectrum (ring cycles^2/Hz) of the divider phase that a MASH of the given order leaves."""
    shaping = (2 * np.sin(np.pi * np.asarray(frequency, float) / reference_hz)) ** (2 * (order - 1))
    return 2 * shaping / (12 * reference_hz)


class Budget:
    """Output timing spectra of each source, through the loop and the cancellation path.

    The discriminator compares tap P0 with P0 through the auxiliary line, so it
    reads every timing change of the ring over the line's delay: the stages'
    own noise, their mirror, what reaches the ring through vctrl (pump, filter,
    modulator) and the bias block's share through nbias, since the line's rail
    gates are low-passed and do not follow it. Each is left as |1 - G(f)|^2,
    where G is the path's gain times its band (high-pass and low-pass corners)
    and its latency. The path's own noise adds at the output.
    """

    def __init__(self, loop, carrier, reference_hz, path_gain=1.0, high_pass=500e3, low_pass=200e6, latency=0.0):
        self.loop = loop
        self.carrier = carrier
        self.reference_hz = reference_hz
        self.path_gain = path_gain
        self.high_pass = high_pass
        self.low_pass = low_pass
        self.latency = latency

    def error(self, frequency):
        return 1 / (1 + self.loop.open_loop(frequency))

    def closed(self, frequency):
        loop = self.loop.open_loop(frequency)
        return loop / (1 + loop)

    def transfer(self, frequency):
        """The path's correction against the ring's timing excursion."""
        jf = 1j * np.asarray(frequency, float)
        band = (jf / self.high_pass) / (1 + jf / self.high_pass) / (1 + jf / self.low_pass)
        return self.path_gain * band * np.exp(-2j * np.pi * self.latency * np.asarray(frequency, float))

    def cancellation(self, frequency, on=True):
        if not on:
            return np.ones(np.shape(frequency))
        return np.abs(1 - self.transfer(frequency)) ** 2

    def vctrl_timing(self, frequency, volts, on=True):
        """A noise voltage (V^2/Hz) at vctrl, through the ring's K/s and the loop's error function."""
        s = 2j * np.pi * np.asarray(frequency, float)
        cycles = np.abs(self.loop.gain / s * self.error(frequency)) ** 2 * volts
        return cycles / self.carrier ** 2 * self.cancellation(frequency, on)

    def ring(self, frequency, spectrum, on=True):
        return np.abs(self.error(frequency)) ** 2 * spectrum * self.cancellation(frequency, on)

    def frequency_noise(self, frequency, hz2, on=True):
        """A frequency noise of the ring (Hz^2/Hz), through 1/s and the loop's error function."""
        cycles = np.abs(self.error(frequency) / (2 * np.pi * np.asarray(frequency, float))) ** 2 * hz2
        return cycles / self.carrier ** 2 * self.cancellation(frequency, on)

    def pump(self, frequency, current, on=True):
        """Pump noise current (A^2/Hz) into the filter impedance."""
        impedance = self.loop.impedance(2j * np.pi * np.asarray(frequency, float))
        return self.vctrl_timing(frequency, np.abs(impedance) ** 2 * current, on)

    def filter(self, frequency, temperature=300.0, on=True):
        """Thermal noise of the zero resistor, divided down by the two capacitors."""
        loop = self.loop
        s = 2j * np.pi * np.asarray(frequency, float)
        divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.resistance * loop.c1 * loop.c2)
        return self.vctrl_timing(frequency, 4 * BOLTZMANN * temperature * loop.resistance * np.abs(divider) ** 2, on)

    def modulator(self, frequency, order=3, on=True):
        cycles = quantization_cycles(frequency, self.reference_hz, order) * np.abs(self.closed(frequency)) ** 2
        return cycles / self.carrier ** 2 * self.cancellation(frequency, on)
