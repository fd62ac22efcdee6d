import math
from dataclasses import dataclass, field

SEARCH_CYCLES = 1024
GAIN_CYCLES = 4096
GAIN_NOMINAL = 1.7e9
WINDOW = (0.30, 0.68)
CALIBRATION_TAPS = (0.40, 0.50, 0.60)
VDD_NOMINAL = 0.7

# lock positions in 1/256 of the taps' span (0.2 vdd) above 0.30 vdd, as the logic holds them
SCALE = 256
TARGET_ABOVE = 154          # 0.42 vdd lies at 153.6
PAIR_SUM = 307              # twice 153.6: the upper band of a pair is nearer when the sum is at most this
PREFERRED = 77              # 0.36 vdd, under which the ring's gain falls away from the taps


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


def lock_position(count_low, count_high, cycles=GAIN_CYCLES):
    """The logic's lock position floor((256 e + 128 d) / d), or None outside 0.30 to 0.68 vdd.

    e is the cycle count less the count at vcal_lo and d the spread of the counts, so the position is
    the predicted lock voltage above 0.30 vdd in 1/256 of 0.2 vdd. The range check is the logic's own,
    5 e > 7 d above 0.68 vdd and 2 e < -d below 0.30 vdd.
    """
    excess, spread = cycles - count_low, count_high - count_low
    if spread <= 0:
        raise ValueError(f"count at vcal_hi ({count_high}) is not above the count at vcal_lo ({count_low})")
    if 5 * excess > 7 * spread or 2 * excess < -spread:
        return None
    return math.floor((SCALE * excess + SCALE // 2 * spread) / spread)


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


@dataclass
class Measured:
    band: int
    count_low: float
    count_high: float
    position: int | None
    above: bool


def upper_is_nearer(upper, lower):
    """Of a pair on either side of 0.42 vdd, whether the upper lock voltage is kept (a tie keeps it)."""
    if upper.position is None:
        return False
    if lower.position is None or lower.position < PREFERRED:
        return True
    return upper.position + lower.position <= PAIR_SUM


def calibrate(count, ratio, reference_hz, vdd, bands=8, gain_nominal=GAIN_NOMINAL):
    """Band search, gain counts and pump code from count(band, vctrl, cycles), step by step as the logic.

    The search ends on the highest band at or below target at vcal_mid, so the counts start one band
    up and step towards 0.42 vdd until two bands lie on either side of it; the nearer is kept, unless
    the lower lies under 0.36 vdd. A first band from 0.36 to 0.42 vdd above a counted search band ends
    the search at once, since that band lies at or above 0.5 vdd.
    """
    low, middle, high = (fraction * vdd for fraction in CALIBRATION_TAPS)
    searched = band_search(lambda band: count(band, middle, SEARCH_CYCLES), bands)
    early = 0 < searched < bands - 1
    result = Calibration(min(searched + 1, bands - 1))
    previous = None
    while True:
        count_low = count(result.band, low, GAIN_CYCLES)
        count_high = count(result.band, high, GAIN_CYCLES)
        if count_high <= count_low:
            result.cal_fail = True
            return result
        position = lock_position(count_low, count_high)
        if position is None:
            above = 5 * (GAIN_CYCLES - count_low) > 7 * (count_high - count_low)
        else:
            above = position >= TARGET_ABOVE
        measured = Measured(result.band, count_low, count_high, position, above)
        result.steps.append((result.band, lock_voltage(count_low, count_high, low, high)))

        if previous is None and early and position is not None and not above and position >= PREFERRED:
            chosen = measured
        elif previous is not None and previous.above != above:
            if position is None and previous.position is None:
                return fail(result, measured, ratio, reference_hz, low, high)
            upper, lower = (measured, previous) if above else (previous, measured)
            chosen = upper if upper_is_nearer(upper, lower) else lower
        else:
            step = 1 if above else -1
            if not 0 <= result.band + step < bands:
                if position is None:
                    return fail(result, measured, ratio, reference_hz, low, high)
                chosen = measured
            else:
                previous = measured
                result.band += step
                continue

        result.band = chosen.band
        result.gain = ring_gain(chosen.count_low, chosen.count_high, ratio, reference_hz, low, high)
        result.lock_voltage = lock_voltage(chosen.count_low, chosen.count_high, low, high)
        result.code = pump_code(ratio, result.gain, gain_nominal, vdd)
        return result


def fail(result, measured, ratio, reference_hz, low, high):
    result.cal_fail = True
    result.gain = ring_gain(measured.count_low, measured.count_high, ratio, reference_hz, low, high)
    result.lock_voltage = lock_voltage(measured.count_low, measured.count_high, low, high)
    return result
