#!/usr/bin/env python3
"""Closed loop on transistors at the fractional channel N = 17.25.

Run by hand at tt. Under signoff it states why the whole loop is not run and
exits non-zero, so its rows fail and stand in the pending list.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import presets  # noqa: E402
from measure import lock, raw  # noqa: E402
from tools import spice  # noqa: E402

CHANNEL = "17p25"
REFERENCE_PERIOD = 4e-9
PHASE_ERROR = 200e-12
SETTLE_CYCLES = 115
STEP = 2e-12
PROBE_TIME = 8e-9
START_SETTLE = 0.5e-9


def folder_and_files(corner, overrides):
    """A fresh run folder with its header and netlist, as the run tool makes them."""
    tag = "-".join(["loop_frac", corner] + [f"{key}{value}" for key, value in overrides.items()])
    folder = ROOT / "build" / "runs" / tag
    if folder.exists():
        shutil.rmtree(folder)
    environment = spice.prepare(folder, corner, overrides)
    return folder, folder / "header.spice", folder / "cells.spice", environment


def static_bits(name, value, width):
    return {f"{name}{bit}": "vdd" if value >> bit & 1 else "vss" for bit in range(width)}


def deck(header, netlist, preset, vdd, reference_delay, stop, library):
    bits = static_bits("band", preset.band, 3) | static_bits("code", preset.pump_code, 6) | static_bits("vga", preset.vga_code, 4)
    ties = {"en": "vdd", "ring_en": "vdd", "div_rst": "vss", "hold": "vss", "force1": "vss", "force0": "vss",
            "gear": "vss", "boost": "vss"} | bits
    ports = ["vdd", "vss", "ref", "en", "ring_en", "div_rst", "hold", "force1", "force0", "gear", "boost",
             "band2", "band1", "band0", "code5", "code4", "code3", "code2", "code1", "code0",
             "modulus4", "modulus3", "modulus2", "modulus1", "modulus0", "vga3", "vga2", "vga1", "vga0",
             "vctrl", "div", "clk_out"]
    nodes = [ties.get(port, port) for port in ports]
    lines = [
        "* closed loop, fractional channel, transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'core.spice'}",
        f".include {ROOT / 'circuits' / 'top.spice'}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* reference with a real edge, 50 ohm source, and the receiver's buffer",
        f"vref ref_source 0 pulse(0 {{vdd}} {reference_delay:.4e} 20p 20p {REFERENCE_PERIOD / 2 - 20e-12:.4e} {REFERENCE_PERIOD:.4e})",
        "rref ref_source ref_pad 50",
        "xrefbuf vss vdd ref_pad ref BUFx2_ASAP7_75t_L",
        "",
        "xdut " + " ".join(nodes) + " pll_top",
        "",
        "* modulator through d_cosim, clocked by the divider",
        *modulator_lines(library),
        "",
        "* preset filter charge, pfd cleared; every other node starts from zero",
        f".ic v(vctrl)={preset.vctrl} v(xdut.xcore.vcp)={preset.vctrl} v(xdut.xcore.xlpf.zero_top)={preset.vctrl}",
        ".ic v(xdut.xcore.xlpf.zero_bottom)=0",
        ".ic " + " ".join(f"v(xdut.xcore.xpfd.{node})={{vdd}}" for node in ("uarm", "darm", "ustate", "dstate")),
        "* the divider output starts high, so the power-up gives the pfd no false edge",
        ".ic v(div)={vdd}",
        ".save v(ref) v(div) v(vctrl)",
        ".option method=trap reltol=1e-3",
        f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e} uic",
        ".control",
        "run",
        "write loop.raw v(ref) v(div) v(vctrl)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def modulator_lines(library):
    """Divider edge into the modulator, modulus back through kit buffers into the divider."""
    lines = [
        "adiv [div] [div_digital] bridge_in",
        ".model bridge_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7} rise_delay=1p fall_delay=1p)",
        "arst [vdd] [rst_digital] bridge_in",
        "amash [div_digital rst_digital] [m4 m3 m2 m1 m0] mash",
        f".model mash d_cosim(simulation=\"{library}\" delay=5p)",
        "aout [m4 m3 m2 m1 m0] [mod4_raw mod3_raw mod2_raw mod1_raw mod0_raw] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
    ]
    for bit in range(5):
        lines.append(f"xmodbuf{bit} vss vdd mod{bit}_raw modulus{bit} BUFx2_ASAP7_75t_L")
    return lines


def run(folder, text, environment, minutes):
    """Run the deck with the project's run tool; returns the CPU time of the ngspice runs so far."""
    path = folder / "loop_frac.sp"
    path.write_text(text)
    spice.run(path, folder, environment, minutes)
    children = os.times()
    return children.children_user + children.children_system


def first_divider_edge(folder, header, netlist, preset, vdd, library, environment):
    """A short run with the reference parked finds where the restarted divider first rises."""
    probe = folder / "probe"
    probe.mkdir(exist_ok=True)
    run(probe, deck(header, netlist, preset, vdd, 1.0, PROBE_TIME, library), environment, 20)
    vectors = raw.read(probe / "loop.raw")
    edges = lock.rising_edges(raw.vector(vectors, "time"), raw.vector(vectors, "div"), vdd / 2)
    edges = edges[edges > START_SETTLE]
    if edges.size == 0:
        raise SystemExit("the divider never rose in the probe run")
    return float(edges[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--minutes", type=float, default=140)
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    wires = float(os.environ.get("SIGNOFF_WIRE_SCALE") or overrides.get("wire_scale", 1))
    if os.environ.get("SIGNOFF_HEADER") or arguments.corner != "tt" or wires != 1:
        # about 19 s of CPU a nanosecond for 462 ns: some two and a half hours, past CI's two
        print(f"loop_frac is not run here (corner {arguments.corner}, wire_scale {wires:g}): the whole transistor loop "
              "needs about 150 minutes of CPU at typical, more than CI's time, and the two-run form that the "
              "specification allows in its place is not built yet; run it by hand with make loop", file=sys.stderr)
        return 3
    folder, header, netlist, environment = folder_and_files(arguments.corner, overrides)
    vdd = float(spice.corners()[arguments.corner]["vdd"])
    preset = presets.preset(arguments.corner, CHANNEL)
    library = ROOT / "build" / "logic" / f"mash_n{CHANNEL}.so"
    if not library.exists():
        raise SystemExit(f"no modulator library {library}; run make first")

    # first reference edge 200 ps ahead of the divider's first edge
    divider_edge = first_divider_edge(folder, header, netlist, preset, vdd, library, environment)
    reference_delay = divider_edge - PHASE_ERROR
    stop = reference_delay + arguments.cycles * REFERENCE_PERIOD
    cpu = run(folder, deck(header, netlist, preset, vdd, reference_delay, stop, library), environment,
                      arguments.minutes)

    result = lock.from_raw(folder / "loop.raw", "ref", "div", vdd / 2, REFERENCE_PERIOD)
    vectors = raw.read(folder / "loop.raw")
    vctrl = raw.vector(vectors, "vctrl")
    print(f"locked = {int(result.locked)}")
    print(f"paired_cycles = {result.pairs}")
    if result.group_means:
        print(f"phase_error_ps = {result.worst_mean * 1e12:.3f}")
    print(f"vctrl_final_v = {vctrl[-1]:.4f}")
    print(f"reference_cycles = {arguments.cycles}")
    # children's time, so the probe run is counted too
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"* {result.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
