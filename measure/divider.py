"""The divider's first period after a release, from the figures of its deck (benches/model/divider.sp)."""

from measure import tuning

# the deck runs each modulus at that many times the reference frequency
REFERENCE_HZ = 250e6


def first_periods(text, moduli, reference_hz=REFERENCE_HZ):
    """First period in ring cycles for each modulus, and the first-edge error farthest from zero in ps.

    The deck gives, for each modulus m at m times the reference, the first divider edge's time against the
    m-th ring edge after the release plus the divider's own delay; a ring cycle there lasts
    1 / (m reference_hz), so the first period is m plus that error in cycles. A missing, garbled or
    failed figure fails.
    """
    moduli = list(moduli)
    if not moduli:
        raise tuning.TuningError("no moduli to read")
    names = [f"divider_first_error_ps_m{modulus}" for modulus in moduli]
    values = tuning.figures(text, names)
    periods = {}
    for modulus, name in zip(moduli, names):
        periods[modulus] = modulus + values[name] * 1e-12 * modulus * reference_hz
        if periods[modulus] <= 0:
            raise tuning.TuningError(f"{name} = {values[name]} leaves no first period")
    worst = max((values[name] for name in names), key=abs)
    return periods, worst
