import math
from dataclasses import dataclass, field

SEARCH_CYCLES = 1024
GAIN_CYCLES = 4096
GAIN_NOMINAL = 1.7e9
WINDOW = (0.30, 0.68)
CALIBRATION_TAPS = (0.40, 0.50, 0.60)
VDD_NOMINAL = 0.7


def band_search(count, bands=8, target=SEARCH_CYCLES):
    """Three-step binary search on the divider count at vcal_mid, keeping the highest band not above target."""
    band = 0
    bit = bands >> 1
    while bit:
        if count(band | bit) <= target:
            band |= bit
        bit >>= 1
    return band


def ring_gain(count_low, count_high, ratio, reference_hz, vcal_low, vcal_high, cycles=GAIN_CYCLES):
    """K = (count_hi - count_lo) N fref / (cycles (vcal_hi - vcal_lo)), in Hz/V."""
    if vcal_high <= vcal_low:
        raise ValueError("vcal_hi must lie above vcal_lo")
    if count_high <= count_low:
        raise ValueError(f"count at vcal_hi ({count_high}) is not above the count at vcal_lo ({count_low})")
    return (count_high - count_low) * ratio * reference_hz / (cycles * (vcal_high - vcal_low))


def lock_voltage(count_low, count_high, vcal_low, vcal_high, cycles=GAIN_CYCLES):
    """Control voltage at which the count would equal the cycle count, on the line through both counts."""
    if count_high <= count_low:
        raise ValueError(f"count at vcal_hi ({count_high}) is not above the count at vcal_lo ({count_low})")
    return vcal_low + (cycles - count_low) * (vcal_high - vcal_low) / (count_high - count_low)


def pump_code(ratio, gain, gain_nominal=GAIN_NOMINAL, vdd=VDD_NOMINAL):
    """round(32 (N / 16) (K_nominal / K)) within 1 to 63, halves rounded up, with K as the logic reads it.

    The logic knows the taps only as counts, so it takes vcal_hi - vcal_lo at the nominal supply and
    reads K scaled by vdd / 0.7. The pump's current is a fraction of vdd over a resistor, so the loop
    gain then stays put with the supply.
    """
    if gain <= 0:
        raise ValueError(f"ring gain {gain!r} must be positive")
    read = gain * vdd / VDD_NOMINAL
    return min(63, max(1, math.floor(32 * ratio / 16 * gain_nominal / read + 0.5)))


@dataclass
class Calibration:
    band: int
    gain: float = float("nan")
    lock_voltage: float = float("nan")
    code: int | None = None
    cal_fail: bool = False
    steps: list = field(default_factory=list)


def calibrate(count, ratio, reference_hz, vdd, bands=8, gain_nominal=GAIN_NOMINAL):
    """Band search, gain counts and pump code from count(band, vctrl, cycles)."""
    low, middle, high = (fraction * vdd for fraction in CALIBRATION_TAPS)
    result = Calibration(band_search(lambda band: count(band, middle, SEARCH_CYCLES), bands))
    direction = 0
    while True:
        count_low = count(result.band, low, GAIN_CYCLES)
        count_high = count(result.band, high, GAIN_CYCLES)
        result.gain = ring_gain(count_low, count_high, ratio, reference_hz, low, high)
        result.lock_voltage = lock_voltage(count_low, count_high, low, high)
        result.steps.append((result.band, result.lock_voltage))

        if result.lock_voltage > WINDOW[1] * vdd:
            step = 1
        elif result.lock_voltage < WINDOW[0] * vdd:
            step = -1
        else:
            result.code = pump_code(ratio, result.gain, gain_nominal, vdd)
            return result

        # a reversal means the target falls in a gap between two bands
        if not 0 <= result.band + step < bands or step == -direction:
            result.cal_fail = True
            return result
        direction = step
        result.band += step
