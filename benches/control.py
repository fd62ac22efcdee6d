"""The control logic pll_ctrl in the transistor loop decks through d_cosim, and its start-up burst."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "logic" / "pll_ctrl_loop.so"
# pll_ctrl and its modules, for the Icarus benches and the lint; logic/logic.mk lists them for vlnggen
SOURCES = [ROOT / "logic" / name for name in ("pll_ctrl.sv", "ctrl_regs.sv", "ctrl_sequencer.sv", "lock_detect.sv",
                                              "gray_counter.sv", "gray_sync.sv", "reset_sync.sv", "bit_sync.sv",
                                              "mash.sv")]

# register map
CHANNEL_INT = 0
CHANNEL_FRAC = 1
CONTROL = 2
BAND = 3
PUMP = 4
VGA = 5
STATUS = 6
TRIM = 7
GAIN_COUNT = 8
LOW_COUNT = 9
OVERRIDE = 0x8000
FRACTION = 65536
RESET_CHANNEL = (16, 0)

# The logic is clocked by a burst of edges before the decks release the loop at 0.1 ns: two for the
# reset synchroniser, then the writes, then idle edges through the deck library's 16-cycle bias wait
# and the divider reset that follows it. 30 edges at 2.5 ps end at 76.5 ps.
FIRST_EDGE = 4e-12
EDGE_SPACING = 2.5e-12
EDGES = 30
IDLE_FIRST = 2
# edges kept after the last write: the bias wait, the reset synchroniser and the divider reset
WAIT_EDGES = 20
CLOCK_HIGH = 1e-12
SETUP = 1.2e-12
RAMP = 0.2e-12
# rst_n is pulsed low after time zero, because the Verilated model sees no edge in a level that is
# already low at time zero
RESET_LOW = (1e-12, 2e-12)

# The logic's registers read 0 at the operating point, before rst_n, and a modulus of 0 there loses the
# whole deck's operating point at ff. The decks pass the word through latches that start at the
# channel's integer part and open after the burst, when the logic presents that value.
WORD_PASS = 80e-12

PINS = (["burst_clk", "rst_n", "standby", "reg_we"] + [f"reg_addr{bit}" for bit in range(3, -1, -1)]
        + [f"reg_wdata{bit}" for bit in range(15, -1, -1)])
OUTPUTS = (["modulus4", "modulus3", "modulus2", "modulus1", "modulus0", "band2", "band1", "band0"]
           + [f"pump{bit}" for bit in range(5, -1, -1)] + [f"vga{bit}" for bit in range(3, -1, -1)]
           + ["force1", "force0", "hold", "ring_en", "div_rst", "boost", "gear", "aux_bypass", "int_reset",
              "cancel_en", "locked", "cal_fail"])


def channel(ratio):
    """(CHANNEL_INT, CHANNEL_FRAC) of a ratio that the registers hold exactly."""
    n_int = int(ratio)
    frac = (ratio - n_int) * FRACTION
    if not 0 < n_int < 32 or frac != int(frac):
        raise ValueError(f"ratio {ratio} is no channel of the modulator")
    return n_int, int(frac)


def writes(band, pump_code, vga_code, ratio):
    """Register writes that close the loop on the given codes without calibration, in order."""
    if not (0 <= band < 8 and 0 <= pump_code < 64 and 0 <= vga_code < 16):
        raise ValueError(f"band {band}, pump code {pump_code} or vga code {vga_code} out of range")
    words = [(CONTROL, 0), (BAND, band | OVERRIDE), (PUMP, pump_code | OVERRIDE), (VGA, vga_code)]
    n_int, frac = channel(ratio)
    if (n_int, frac) != RESET_CHANNEL:
        words += [(CHANNEL_INT, n_int), (CHANNEL_FRAC, frac)]
    return words


def pin_events(words):
    """Level changes (time, level) of every pin of the burst."""
    if IDLE_FIRST + len(words) > EDGES - WAIT_EDGES:
        raise ValueError(f"{len(words)} writes leave too few edges for the bias wait")
    events = {pin: [] for pin in PINS}
    events["rst_n"] = [(RESET_LOW[0], 0), (RESET_LOW[1], 1)]
    slots = [None] * IDLE_FIRST + list(words) + [None] * (EDGES - IDLE_FIRST - len(words))
    for index, word in enumerate(slots):
        edge = FIRST_EDGE + index * EDGE_SPACING
        events["burst_clk"] += [(edge, 1), (edge + CLOCK_HIGH, 0)]
        enable, address, data = (0, 0, 0) if word is None else (1, *word)
        levels = {"reg_we": enable} | {f"reg_addr{bit}": address >> bit & 1 for bit in range(4)}
        levels |= {f"reg_wdata{bit}": data >> bit & 1 for bit in range(16)}
        for pin, level in levels.items():
            events[pin].append((edge - SETUP, level))
    return events


def source(pin, events):
    start = 1 if pin == "rst_n" else 0
    points, level = [(0.0, start)], start
    for time, value in sorted(events):
        if value != level:
            points += [(time, level), (time + RAMP, value)]
            level = value
    if len(points) == 1:
        return f"v{pin} {pin}_source 0 {start}\n"
    text = " ".join(f"{time:.4e} {value}" for time, value in points)
    return f"v{pin} {pin}_source 0 pwl({text})\n"


# every burst pin, and the node of the source that drives its bridge
BURST_PINS = PINS + ["word_pass"]
BURST_SOURCES = {f"{pin}_source" for pin in BURST_PINS}


def burst(band, pump_code, vga_code, ratio):
    """Deck text: the burst's sources and bridges, and the word hold's enable and latch models.

    Every pin gets a 0 to 1 V source and a bridge onto the logic node of its own name. The models
    word_hold4 to word_hold0 start at the channel's integer part.
    """
    events = pin_events(writes(band, pump_code, vga_code, ratio))
    events["word_pass"] = [(WORD_PASS, 1)]
    lines = [source(pin, events[pin]) for pin in BURST_PINS]
    lines.append(f"aburst [{' '.join(f'{pin}_source' for pin in BURST_PINS)}] [{' '.join(BURST_PINS)}] burst_bridge\n")
    lines.append(".model burst_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)\n")
    n_int = channel(ratio)[0]
    for bit in range(4, -1, -1):
        lines.append(f".model word_hold{bit} d_dlatch(ic={n_int >> bit & 1} data_delay=1p enable_delay=1p "
                     "set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)\n")
    return "".join(lines)


def model_line(library=LIBRARY):
    library = Path(library)
    if not library.exists():
        raise SystemExit(f"no control logic library {library}; run make build first")
    return f'.model control d_cosim(simulation="{library}" delay=5p)\n'


def write_files(folder, band, pump_code, vga_code, ratio, library=LIBRARY):
    """logic.spice with the library's model line and burst.spice for one run folder."""
    (Path(folder) / "logic.spice").write_text(model_line(library))
    (Path(folder) / "burst.spice").write_text(burst(band, pump_code, vga_code, ratio))
