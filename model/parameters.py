import math
import tomllib
from dataclasses import dataclass

from model.filter import Filter
from model.mash import Mash
from model.pump import Pump
from model.ring import Ring


class ParameterError(ValueError):
    pass


def section(data, name):
    value = data.get(name)
    if not isinstance(value, dict):
        raise ParameterError(f"section [{name}] is missing")
    return value


def number(table, name, key, positive=True, default=None):
    if key not in table:
        if default is not None:
            return default
        raise ParameterError(f"{name}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}.{key} must be a number, not {value!r}")
    if value < 0 or positive and value == 0:
        raise ParameterError(f"{name}.{key} must be {'positive' if positive else 'zero or more'}, not {value!r}")
    return float(value)


def integer(table, name, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}.{key} must be an integer, not {value!r}")
    return value


def numbers(table, name, key):
    value = table.get(key)
    if (not isinstance(value, list) or not value
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
        raise ParameterError(f"{name}.{key} must be a list of numbers, not {value!r}")
    return [float(item) for item in value]


@dataclass
class Parameters:
    reference_hz: float
    n_int: int
    frac: int
    vdd: float
    ring: Ring
    pump: Pump
    filter: dict
    leakage: float
    delay: float
    step: float
    step_cycles: int
    first_periods: dict

    @property
    def ratio(self):
        return self.n_int + self.frac / 65536

    def make_filter(self):
        return Filter(**self.filter)

    def make_mash(self):
        return Mash(self.n_int, self.frac)


def load(path):
    with open(path, "rb") as file:
        try:
            data = tomllib.load(file)
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from error

    channel = section(data, "channel")
    ring = section(data, "ring")
    pump = section(data, "pump")
    lpf = section(data, "filter")
    hold = section(data, "hold")
    loop = section(data, "loop")
    divider = section(data, "divider")

    try:
        bands = ring.get("band_ghz")
        if not isinstance(bands, list) or not bands:
            raise ParameterError(f"ring.band_ghz must be a list of bands, not {bands!r}")
        bands = [numbers({"band_ghz": band}, "ring", "band_ghz") for band in bands]
        ring_model = Ring(numbers(ring, "ring", "vctrl_v"), [[value * 1e9 for value in band] for band in bands],
                          integer(ring, "ring", "degree"))
        table = None
        if "charge" in pump:
            charge = section(pump, "charge")
            table = ([value * 1e-12 for value in numbers(charge, "pump.charge", "error_ps")],
                     [value * 1e-15 for value in numbers(charge, "pump.charge", "charge_fc")],
                     integer(charge, "pump.charge", "code"))
        pump_model = Pump(number(pump, "pump", "up_ua") * 1e-6, number(pump, "pump", "down_ua") * 1e-6,
                          integer(pump, "pump", "code"), table)
        mash = Mash(integer(channel, "channel", "n_int"), integer(channel, "channel", "frac"))
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from error

    values = {"r1": number(lpf, "filter", "r1_ohm"), "r2": number(lpf, "filter", "r2_ohm"),
              "c1": number(lpf, "filter", "c1_pf") * 1e-12, "c2": number(lpf, "filter", "c2_pf") * 1e-12,
              "switch": number(lpf, "filter", "switch_ohm", positive=False, default=0.0),
              "res_scale": number(lpf, "filter", "res_scale"), "cap_scale": number(lpf, "filter", "cap_scale")}
    try:
        Filter(**values)
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from error
    # the divider's first period after a release, in ring cycles, for each modulus that its bench presented
    moduli = divider.get("moduli")
    if (not isinstance(moduli, list) or not moduli
            or any(isinstance(item, bool) or not isinstance(item, int) or not 8 <= item <= 31 for item in moduli)):
        raise ParameterError(f"divider.moduli must be a list of moduli from 8 to 31, not {moduli!r}")
    first = numbers(divider, "divider", "first_cycles")
    if len(first) != len(moduli) or len(set(moduli)) != len(moduli) or any(value <= 0 for value in first):
        raise ParameterError("divider.first_cycles needs one positive period for each of divider.moduli")
    step_cycles = integer(loop, "loop", "step_cycles")
    if step_cycles < 1:
        raise ParameterError("loop.step_cycles must be positive")

    return Parameters(reference_hz=number(channel, "channel", "reference_mhz") * 1e6, n_int=mash.n_int,
                      frac=mash.frac, vdd=number(channel, "channel", "vdd"), ring=ring_model, pump=pump_model,
                      filter=values, leakage=number(hold, "hold", "leakage_na", positive=False) * 1e-9,
                      delay=number(loop, "loop", "delay_ns", positive=False) * 1e-9,
                      step=number(loop, "loop", "step_ps") * 1e-12, step_cycles=step_cycles,
                      first_periods=dict(zip(moduli, first)))
