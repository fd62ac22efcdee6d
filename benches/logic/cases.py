import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.control import (BAND, CHANNEL_FRAC, CHANNEL_INT, CONTROL, PUMP, STATUS, TRIM,  # noqa: E402
                             VGA)
from benches.path import vga_default  # noqa: E402
from model import calibration, parameters, relock  # noqa: E402
from model.mash import channel  # noqa: E402
from model.plant import Plant, count  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
PLANT = Path(os.environ.get("LOGIC_PLANT", ROOT / "benches" / "logic" / "plant_tt.toml"))
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "results.jsonl"))

# cycle budgets of a case, counted in reference cycles
CALIBRATION_LIMIT = 60000
LOCK_LIMIT = 4000
STANDBY_CYCLES = 25000
RELOCK_LIMIT = 100
# the sequencer's lock timeout after the loop closes
LOCK_CYCLES = 1024
GEAR_CYCLES = 64
# the sequencer's waits from the line's bypass to the integrator's release and from there to the enable
RAIL_CYCLES = 4096
RELEASE_CYCLES = 1024
STANDBY_CHANNEL = (17, 16384)
# the divider's reset holds every cell at the state of a div edge, so div rises when div_rst does; the edge
# reaches clk_div this long after the reference edge that raises div_rst (a delay that the logic does not read)
RESET_EDGE_DELAY = 50e-12

# CONTROL words: cal_en, restart_en and the recalibration request in bits 0 to 2
RESTART_ONLY = 0b010
CALIBRATE_AND_RESTART = 0b011
RECALIBRATE = 0b111
OUTPUTS = ("band", "pump_code", "vga_code", "force_sel", "hold", "ring_en", "div_rst", "boost", "gear", "modulus",
           "aux_bypass", "int_reset", "cancel_en", "locked", "cal_fail")


def femtoseconds(time):
    return round(time * 1e15)


class Harness:
    """Reference and divider clocks from the plant, the logic's outputs back into it."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.cycle = 0
        self.next_reference = PERIOD
        self.reference_fall = None
        self.divider_high = False
        self.simulated = 0
        self.outputs = {}
        self.changes = []
        self.reset_edge = False

    def read(self, divider=False):
        # only the modulus changes on a divider edge; the other outputs come from clk_ref flops
        if divider:
            modulus = int(self.handles["modulus"].value)
            if modulus != self.outputs["modulus"]:
                self.changes.append((self.cycle, "modulus", modulus))
                self.outputs["modulus"] = modulus
                self.plant.set_controls(modulus=modulus)
            return
        outputs = {name: int(handle.value) for name, handle in self.handles.items()}
        if outputs == self.outputs:
            return
        for name, value in outputs.items():
            if self.outputs.get(name) != value:
                self.changes.append((self.cycle, name, value))
        if outputs["div_rst"] and self.outputs.get("div_rst") == 0:
            self.reset_edge = True
        self.outputs = outputs
        self.plant.set_controls(band=outputs["band"], pump_code=outputs["pump_code"], force=outputs["force_sel"],
                                hold=outputs["hold"], ring_en=outputs["ring_en"], div_rst=outputs["div_rst"],
                                boost=outputs["boost"], gear=outputs["gear"], modulus=outputs["modulus"])

    async def start(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.standby.value = 0
        dut.rst_n.value = 1
        await Timer(100, "ps")
        dut.rst_n.value = 0
        await Timer(100, "ps")
        dut.rst_n.value = 1
        await Timer(100, "ps")
        self.simulated = femtoseconds(300e-12)
        await ReadOnly()
        self.read()

        # the reset is released through two reference edges before the register port listens
        await self.cycles(2)

    async def wait_until(self, time):
        target = max(femtoseconds(time), self.simulated + 1)
        await Timer(target - self.simulated, "fs")
        self.simulated = target

    async def step(self):
        """Run to the next event; returns True at a reference rising edge.

        The divider output falls at the next reference edge after it rises, which saves an event a
        cycle; only its rising edges are counted.
        """
        until = self.next_reference if self.reference_fall is None else min(self.next_reference,
                                                                            self.reference_fall)
        edge = self.plant.next_divider_edge(until)

        if edge is not None:
            self.plant.advance(edge)
            await self.wait_until(edge)
            if self.divider_high:
                self.dut.clk_div.value = 0
                await self.wait_until(edge + 1e-15)
            self.plant.divider_edge(self.outputs["modulus"])
            self.dut.clk_div.value = 1
            self.divider_high = True
            await ReadOnly()
            self.read(divider=True)
            return False

        self.plant.advance(until)
        await self.wait_until(until)
        if self.divider_high:
            self.dut.clk_div.value = 0
            self.divider_high = False
        if until == self.reference_fall:
            self.dut.clk_ref.value = 0
            self.reference_fall = None
            return False

        self.plant.reference_edge()
        self.dut.clk_ref.value = 1
        self.reference_fall = until + PERIOD / 2
        self.next_reference += PERIOD
        self.cycle += 1
        await ReadOnly()
        self.read()
        if self.reset_edge:
            # div rises with the divider's reset and falls at the next reference edge, as after a divider edge
            self.reset_edge = False
            await self.wait_until(until + RESET_EDGE_DELAY)
            if not self.divider_high:
                self.dut.clk_div.value = 1
                self.divider_high = True
        return True

    async def cycles(self, count, stop=None):
        """Run reference cycles until `count` have passed or stop(outputs) holds; returns the cycles run."""
        start = self.cycle
        while self.cycle - start < count:
            if await self.step() and stop is not None and stop(self.outputs):
                break
        return self.cycle - start

    async def write(self, address, data):
        await self.until_reference_fall()
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await self.cycles(1)
        await self.until_reference_fall()
        self.dut.reg_we.value = 0

    async def read_register(self, address):
        await self.until_reference_fall()
        self.dut.reg_addr.value = address
        await self.cycles(2)
        return int(self.dut.reg_rdata.value)

    async def drive(self, name, value):
        await self.until_reference_fall()
        getattr(self.dut, name).value = value

    async def until_reference_fall(self):
        """Run to the next falling reference edge, where the register port's inputs are changed."""
        while True:
            was = self.reference_fall
            await self.step()
            if was is not None and self.reference_fall is None:
                return


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)

    def save(self):
        with open(RESULTS, "a") as file:
            file.write(json.dumps({"case": self.name, "failures": self.failures, "figures": self.figures}) + "\n")
        assert not self.failures, "; ".join(self.failures)


def load_plant():
    values = parameters.load(PLANT)
    return values, Plant(values.ring, values.pump, values.make_filter(), values.vdd, values.leakage,
                         first_periods=values.first_periods)


def expected_calibration(plant, values, n_int, frac):
    ratio = n_int + frac / 65536
    return calibration.calibrate(lambda band, vctrl, cycles: count(plant, band, vctrl, cycles, ratio, REFERENCE_HZ),
                                 ratio, REFERENCE_HZ, values.vdd)


async def start(dut, n_int=16, frac=0):
    values, plant = load_plant()
    harness = Harness(dut, plant)
    await harness.start()
    if (n_int, frac) != (16, 0):
        await harness.write(CHANNEL_INT, n_int)
        await harness.write(CHANNEL_FRAC, frac)
    return values, plant, harness


async def calibrate_and_lock(case, harness, plant, values, n_int, frac, prefix=""):
    """Calibration and lock at one channel, checked against the model's calibration arithmetic."""
    expected = expected_calibration(plant, values, n_int, frac)
    cycles = await harness.cycles(CALIBRATION_LIMIT, stop=lambda out: out["locked"] or out["cal_fail"])
    out = harness.outputs
    periods = [period for period in harness.plant.record.periods[-512:] if period is not None]
    mean_modulus = sum(periods) / len(periods) if periods else float("nan")
    case.figures.update({f"{prefix}{key}": value for key, value in dict(
        cycles_to_lock=cycles, band=out["band"], pump_code=out["pump_code"], mean_modulus=round(mean_modulus, 4),
        expected_band=expected.band, expected_code=expected.code, lock_voltage_v=round(plant.vctrl, 4),
        lock_vdd=round(plant.vctrl / values.vdd, 4),
        expected_lock_vdd=round(expected.lock_voltage / values.vdd, 4)).items()})
    case.check(not expected.cal_fail, f"{prefix}the model's calibration fails at this channel")
    case.check(out["locked"] == 1, f"{prefix}not locked after {cycles} reference cycles")
    case.check(out["cal_fail"] == 0, f"{prefix}cal_fail set")
    case.check(out["band"] == expected.band, f"{prefix}band {out['band']}, the model's calibration gives {expected.band}")
    if expected.code is not None:
        case.check(abs(out["pump_code"] - expected.code) <= 1,
                   f"{prefix}pump code {out['pump_code']}, the model's calibration gives {expected.code}")
    case.check(abs(mean_modulus - (n_int + frac / 65536)) < 0.02,
               f"{prefix}mean modulus {mean_modulus:.4f}, not the channel's {n_int + frac / 65536:.4f}")
    return expected


async def hold_lock(case, harness, cycles=256):
    """Locked stays high and every reference edge keeps its divider edge over the next cycles."""
    record = harness.plant.record
    start = harness.plant.time
    dropped = await harness.cycles(cycles, stop=lambda out: not out["locked"])
    case.check(dropped == cycles and harness.outputs["locked"] == 1, f"lock dropped {dropped} cycles after it was declared")
    references = sum(1 for time in record.reference_edges if time > start)
    dividers = sum(1 for time in record.divider_edges if time > start)
    case.check(abs(references - dividers) <= 1, f"{dividers} divider edges against {references} reference edges")


def mean_error(plant, count=64):
    errors = plant.record.errors[-count:]
    return sum(errors) / len(errors) if errors else float("nan")


async def channel_case(dut, name, frequency):
    n_int, frac = channel(frequency / REFERENCE_HZ)
    case = Case(name)
    values, plant, harness = await start(dut, n_int, frac)
    await calibrate_and_lock(case, harness, plant, values, n_int, frac)
    await hold_lock(case, harness)
    case.figures.update(n_int=n_int, frac=frac, target_ghz=round(frequency / 1e9, 6),
                        mean_error_ps=round(mean_error(plant) * 1e12, 3))
    case.save()


async def recalibrate(case, harness, n_int, frac):
    """Write a channel and request recalibration; the logic must leave lock and the loop's codes."""
    await harness.write(CHANNEL_INT, n_int)
    await harness.write(CHANNEL_FRAC, frac)
    await harness.write(CONTROL, RECALIBRATE)
    # calibration starts with a reference cycle of divider reset, which nothing else raises from lock or failure
    left = await harness.cycles(16, stop=lambda out: out["div_rst"] == 1)
    case.check(left < 16, "calibration did not start within 16 cycles of the request")


def band_edge_target(plant, values, band, fraction):
    """Frequency whose predicted lock voltage in `band` is `fraction` of vdd, from the gain counts."""
    low, high = 0.40 * values.vdd, 0.60 * values.vdd
    f_low, f_high = (float(plant.band_frequency(band, vctrl)) for vctrl in (low, high))
    return f_low + (fraction * values.vdd - low) * (f_high - f_low) / (high - low)


@cocotb.test()
async def channel_3600(dut):
    await channel_case(dut, "channel_3600", 3.6e9)


@cocotb.test()
async def channel_4000_then_4400(dut):
    # the channel written after lock, then a recalibration that must search the new channel
    case = Case("channel_4000_then_4400")
    values, plant, harness = await start(dut)
    await calibrate_and_lock(case, harness, plant, values, 16, 0, "4000_")
    await hold_lock(case, harness)
    n_int, frac = channel(4.4e9 / REFERENCE_HZ)
    await recalibrate(case, harness, n_int, frac)
    await calibrate_and_lock(case, harness, plant, values, n_int, frac, "4400_")
    await hold_lock(case, harness)
    case.figures.update(n_int=n_int, frac=frac, mean_error_ps=round(mean_error(plant) * 1e12, 3))
    case.save()


@cocotb.test()
async def inside_lowest_band(dut):
    values, plant = load_plant()
    await channel_case(dut, "inside_lowest_band", band_edge_target(plant, values, 0, 0.32))


@cocotb.test()
async def inside_highest_band(dut):
    values, plant = load_plant()
    await channel_case(dut, "inside_highest_band", band_edge_target(plant, values, plant.ring.bands - 1, 0.66))


async def unreachable_case(dut, name, frequency):
    n_int, frac = channel(frequency / REFERENCE_HZ)
    case = Case(name)
    values, plant, harness = await start(dut, n_int, frac)
    expected = expected_calibration(plant, values, n_int, frac)
    cycles = await harness.cycles(CALIBRATION_LIMIT, stop=lambda out: out["cal_fail"] or out["locked"])
    ever_locked = harness.outputs["locked"]
    ever_locked |= (await harness.cycles(LOCK_LIMIT, stop=lambda out: out["locked"])) < LOCK_LIMIT
    out = harness.outputs
    status = await harness.read_register(STATUS)
    flagged = out["cal_fail"] == 1 and not ever_locked
    case.figures.update(n_int=n_int, frac=frac, cycles_to_fail=cycles, band=out["band"], flagged=int(flagged),
                        status=status)
    case.check(expected.cal_fail, "the model's calibration reaches this target")
    case.check(out["cal_fail"] == 1, f"cal_fail not set after {cycles} reference cycles")
    case.check(not ever_locked, "locked asserted")
    case.check(status & 0b11 == 0b10, f"status reads {status:#06x}, cal_fail without locked expected")
    case.check(out["hold"] == 1 and out["pump_code"] == 0, "loop not left open")
    case.save()
    return values, plant, harness


def unreachable_above_target(plant, values):
    return float(plant.band_frequency(plant.ring.bands - 1, 0.75 * values.vdd)) * 1.03


@cocotb.test()
async def unreachable_above(dut):
    values, plant = load_plant()
    await unreachable_case(dut, "unreachable_above", unreachable_above_target(plant, values))


@cocotb.test()
async def unreachable_below(dut):
    values, plant = load_plant()
    bottom = float(plant.band_frequency(0, 0.25 * values.vdd))
    await unreachable_case(dut, "unreachable_below", bottom * 0.97)


@cocotb.test()
async def recalibration_after_cal_fail(dut):
    # a channel that no band reaches, then a reachable one and a request: the new channel is searched
    case = Case("recalibration_after_cal_fail")
    values, plant = load_plant()
    n_int, frac = channel(unreachable_above_target(plant, values) / REFERENCE_HZ)
    values, plant, harness = await start(dut, n_int, frac)
    cycles = await harness.cycles(CALIBRATION_LIMIT, stop=lambda out: out["cal_fail"] or out["locked"])
    case.figures.update(failed_n_int=n_int, failed_frac=frac, cycles_to_fail=cycles)
    case.check(harness.outputs["cal_fail"] == 1, f"cal_fail not set after {cycles} reference cycles")
    await recalibrate(case, harness, 16, 0)
    case.check(harness.outputs["cal_fail"] == 0, "cal_fail kept through the recalibration")
    await calibrate_and_lock(case, harness, plant, values, 16, 0)
    await hold_lock(case, harness)
    case.save()


@cocotb.test()
async def lock_timeout(dut):
    # the ring held 5% fast with its control node stuck, so the loop closed on the registers never locks
    case = Case("lock_timeout")
    values, plant, harness = await start(dut)
    expected = expected_calibration(plant, values, 16, 0)
    await harness.write(CONTROL, RESTART_ONLY)
    await harness.write(BAND, expected.band)
    await harness.write(PUMP, expected.code)
    plant.stuck, plant.detune = True, 1.05
    await harness.cycles(LOCK_LIMIT, stop=lambda out: out["div_rst"] == 0)
    closed = harness.cycle
    case.check(harness.outputs["div_rst"] == 0, "loop not closed on the registers")

    # calibration enabled again before the timeout, so the restart calibrates
    await harness.write(CONTROL, CALIBRATE_AND_RESTART)
    await harness.cycles(LOCK_CYCLES + 256, stop=lambda out: out["force_sel"] != 0 or out["locked"])
    cycles = harness.cycle - closed
    out = harness.outputs
    status = await harness.read_register(STATUS)
    case.figures.update(cycles_to_restart=cycles, status=status)
    case.check(out["locked"] == 0 and ("locked", 1) not in [change[1:] for change in harness.changes],
               "locked asserted")
    case.check(cycles == LOCK_CYCLES, f"calibration restarted {cycles} cycles after the loop closed, not {LOCK_CYCLES}")
    case.check(bool(status & 0b100), f"status reads {status:#06x}, lock_lost not set")
    case.check(bool(status & 0b1000), f"status reads {status:#06x}, busy not set by the restarted calibration")
    case.save()


@cocotb.test()
async def standby_and_wake(dut):
    # a fractional channel, so the wake must start on the modulator's settled phase pattern
    case = Case("standby_and_wake")
    n_int, frac = STANDBY_CHANNEL
    ratio = n_int + frac / 65536
    values, plant, harness = await start(dut, n_int, frac)
    await calibrate_and_lock(case, harness, plant, values, n_int, frac)
    await hold_lock(case, harness)
    band, code = harness.outputs["band"], harness.outputs["pump_code"]

    await harness.drive("standby", 1)
    held = plant.vctrl
    await harness.cycles(STANDBY_CYCLES)
    droop = held - plant.vctrl
    case.check(harness.outputs["ring_en"] == 0 and harness.outputs["div_rst"] == 1 and harness.outputs["hold"] == 1,
               "standby did not stop the ring, reset the divider and raise hold")
    harness.changes.clear()
    errors_before, periods_before = len(plant.record.errors), len(plant.record.periods)
    await harness.drive("standby", 0)
    await harness.cycles(RELOCK_LIMIT + 400)
    # the correction comes on once the integrator has settled after its release
    await harness.cycles(RAIL_CYCLES + RELEASE_CYCLES + 200, stop=lambda out: out["cancel_en"] == 1)

    changes = harness.changes
    first = {}
    for cycle, name, value in changes:
        first.setdefault((name, value), cycle)
    out = harness.outputs
    residual = relock.pattern_residual(plant.record.errors[errors_before:], plant.record.periods[periods_before:],
                                       ratio, ratio * REFERENCE_HZ)
    cycles = relock.settle_count(residual)
    start_error = residual[0] - residual[-relock.SETTLED:].mean()
    status = await harness.read_register(STATUS)
    case.figures.update(relock_cycles=cycles, wake_start_ps=round(start_error * 1e12, 2),
                        settled_ps=round(residual[-relock.SETTLED:].mean() * 1e12, 2),
                        worst_after_gear_ps=round(float(abs(residual[GEAR_CYCLES:] - residual[-relock.SETTLED:].mean()).max()) * 1e12, 1),
                        status=status,
                        droop_mv=round(droop * 1e3, 4))
    case.check(cycles is not None and cycles <= RELOCK_LIMIT, f"relock after {cycles} reference cycles")
    case.check(abs(start_error) < relock.THRESHOLD,
               f"first edge after wake {start_error * 1e12:.1f} ps off the settled pattern")
    case.check(out["locked"] == 1 and not status & 0b100, "loss of lock after wake")
    case.check(out["band"] == band and out["pump_code"] == code, "codes changed through standby")
    case.check(not any(name == "force_sel" for _, name, _ in changes), "calibration reran after wake")
    release = first.get(("ring_en", 1))
    case.check(release is not None and release == first.get(("div_rst", 0)),
               "ring_en and div_rst not released on the same reference edge")
    case.check(release is not None and first.get(("hold", 0)) == release + 1,
               "hold not opened on the reference edge after the release")
    gear_on, gear_off = first.get(("gear", 1)), first.get(("gear", 0))
    case.check(gear_on is not None and gear_off is not None and gear_off - gear_on == 64 and
               first.get(("boost", 0)) == gear_off, "gear shift not 64 cycles")
    bypass_off, reset_off, cancel_on = (first.get(key) for key in (("aux_bypass", 0), ("int_reset", 0),
                                                                   ("cancel_en", 1)))
    case.check(None not in (gear_off, bypass_off, reset_off, cancel_on) and
               gear_off < bypass_off < reset_off < cancel_on, "cancellation path not woken in order after the gear")
    case.check(None not in (bypass_off, reset_off) and reset_off - bypass_off == RAIL_CYCLES,
               f"integrator released {None if None in (bypass_off, reset_off) else reset_off - bypass_off} cycles "
               f"after the line's bypass, not {RAIL_CYCLES}")
    case.check(None not in (reset_off, cancel_on) and cancel_on - reset_off == RELEASE_CYCLES,
               f"correction enabled {None if None in (reset_off, cancel_on) else cancel_on - reset_off} cycles "
               f"after the integrator's release, not {RELEASE_CYCLES}")
    case.save()


@cocotb.test()
async def frequency_error_drops_lock(dut):
    case = Case("frequency_error_drops_lock")
    values, plant, harness = await start(dut)
    await calibrate_and_lock(case, harness, plant, values, 16, 0)
    await hold_lock(case, harness, 256)

    # filter node stuck and the ring 1% fast, so the loop cannot pull it back
    plant.stuck = True
    plant.detune = 1.01
    cycles = await harness.cycles(1024, stop=lambda out: not out["locked"])
    dropped = harness.outputs["locked"] == 0
    await harness.cycles(8)
    status = await harness.read_register(STATUS)
    case.figures.update(cycles_to_drop=cycles, status=status)
    case.check(dropped, "lock held through 1024 reference cycles of a 1% frequency error")
    case.check(bool(status & 0b100), "lock_lost status bit not set")
    case.check(bool(status & 0b1000) or harness.outputs["force_sel"] != 0, "calibration not restarted")
    case.save()


@cocotb.test()
async def calibration_disabled(dut):
    case = Case("calibration_disabled")
    values, plant, harness = await start(dut)
    expected = expected_calibration(plant, values, 16, 0)
    await harness.write(CONTROL, 0)
    await harness.write(BAND, expected.band)
    await harness.write(PUMP, expected.code)
    cycles = await harness.cycles(LOCK_LIMIT, stop=lambda out: out["locked"])
    out = harness.outputs
    forced = [cycle for cycle, name, value in harness.changes if name == "force_sel" and value not in (0, 2)]
    case.figures.update(cycles_to_lock=cycles, band=out["band"], pump_code=out["pump_code"])
    case.check(out["locked"] == 1, f"not locked after {cycles} reference cycles")
    case.check(out["band"] == expected.band and out["pump_code"] == expected.code,
               f"band {out['band']} and code {out['pump_code']}, not the written {expected.band} and {expected.code}")
    case.check(not forced, "calibration ran with cal_en low")
    await hold_lock(case, harness)
    case.save()


@cocotb.test()
async def register_read_back(dut):
    case = Case("register_read_back")
    values, plant, harness = await start(dut)
    defaults = {}
    for address in range(16):
        defaults[address] = await harness.read_register(address)
    case.figures["defaults"] = defaults
    expected_defaults = {CHANNEL_INT: 16, CHANNEL_FRAC: 0, CONTROL: 0b11, BAND: 0, PUMP: 32, VGA: vga_default()}
    for address, value in expected_defaults.items():
        case.check(defaults[address] == value, f"register {address} resets to {defaults[address]:#06x}, not {value:#06x}")

    patterns = {CHANNEL_INT: (0x0011, 0x001f), CHANNEL_FRAC: (0xa5c3, 0x5a3c), CONTROL: (0x0001, 0x0002),
                BAND: (0x8005, 0x0002), PUMP: (0x802a, 0x0015), VGA: (0x000c, 0x0003)}
    for address, words in patterns.items():
        for word in words:
            await harness.write(address, word)
            value = await harness.read_register(address)
            case.check(value == word, f"register {address} reads {value:#06x} after writing {word:#06x}")
    trim = await harness.read_register(TRIM)
    await harness.write(TRIM, 0xffff)
    case.check(await harness.read_register(TRIM) == trim, "a write changed the read-only TRIM register")
    await harness.write(VGA, 0x0006)
    await harness.cycles(1)
    case.check(harness.outputs["vga_code"] == 6, f"vga_code reads {harness.outputs['vga_code']} after writing 6")
    case.save()


@cocotb.test()
async def reset_during_calibration(dut):
    case = Case("reset_during_calibration")
    values, plant, harness = await start(dut)
    await harness.cycles(6000)
    case.figures["band_at_reset"] = harness.outputs["band"]
    case.check(harness.outputs["force_sel"] != 0, "not calibrating when reset was applied")
    await harness.drive("rst_n", 0)
    await harness.cycles(2)
    out = harness.outputs
    reset_values = dict(ring_en=0, div_rst=1, hold=1, pump_code=0, boost=0, gear=0, locked=0, cal_fail=0,
                        cancel_en=0, force_sel=2, band=0)
    for name, value in reset_values.items():
        case.check(out[name] == value, f"{name} reads {out[name]} in reset, not {value}")
    await harness.drive("rst_n", 1)
    await harness.cycles(2)
    await calibrate_and_lock(case, harness, plant, values, 16, 0)
    case.save()
