import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import control
from measure import raw

# divider edges every 4 ns from 0.5 ns, the reference from 1 ns
DIVIDER_FIRST = 0.5e-9
PERIOD = 4e-9
CYCLES = 14
BAND = 5
PUMP = 28
VGA = 9

DECK = """pll_ctrl through d_cosim with its start-up burst
.include burst.spice
.include logic.spice
vref ref_source 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vdiv div_source 0 pulse(0 0.7 0.5n 20p 20p 1.98n 4n)
aclocks [ref_source div_source] [ref div] clock_bridge
.model clock_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
aclock [burst_clk ref] clk_ref clock_or
.model clock_or d_or(rise_delay=1p fall_delay=1p)
acontrol [clk_ref div rst_n standby reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [logic_word4 logic_word3 logic_word2 logic_word1 logic_word0 {others}] control
{hold}aword [{outputs}] [{analog}] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
bmodulus modulus 0 v=16*v(a_modulus4)+8*v(a_modulus3)+4*v(a_modulus2)+2*v(a_modulus1)+v(a_modulus0)
bband band 0 v=4*v(a_band2)+2*v(a_band1)+v(a_band0)
bpump pump 0 v=32*v(a_pump5)+16*v(a_pump4)+8*v(a_pump3)+4*v(a_pump2)+2*v(a_pump1)+v(a_pump0)
bvga vga 0 v=8*v(a_vga3)+4*v(a_vga2)+2*v(a_vga1)+v(a_vga0)
.tran 1p 57n 0 1p
.control
run
write cosim.raw v(modulus) v(band) v(pump) v(vga) v(a_div_rst)
rusage time
.endc
.end
"""


def simulate(folder, ratio):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not control.LIBRARY.exists():
        pytest.fail(f"no control logic library {control.LIBRARY}; run make build first")
    control.write_files(folder, BAND, PUMP, VGA, ratio)
    hold = "".join(f"aword_hold{bit} logic_word{bit} word_pass null null modulus{bit} null word_hold{bit}\n"
                   for bit in range(4, -1, -1))
    deck = DECK.format(others=" ".join(control.OUTPUTS[5:]), outputs=" ".join(control.OUTPUTS), analog=" ".join(f"a_{name}" for name in control.OUTPUTS),
                       hold=hold)
    (folder / "cosim.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and "Total analysis time" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    vectors = raw.read(folder / "cosim.raw")
    time = raw.vector(vectors, "time")
    return {name: lambda at, name=name: np.rint(np.interp(at, time, raw.vector(vectors, name))).astype(int)
            for name in ("modulus", "band", "pump", "vga", "a_div_rst")}


def moduli(run):
    return list(run["modulus"](DIVIDER_FIRST - 50e-12 + PERIOD * np.arange(CYCLES)))


def test_fractional_channel(tmp_path):
    run = simulate(tmp_path, 17.25)
    assert run["modulus"](0.0) == 17
    assert moduli(run) == [17, 18, 17, 17, 18, 16, 19, 15, 20, 15, 18, 17, 18, 16]


def test_integer_channel(tmp_path):
    run = simulate(tmp_path, 16)
    assert run["modulus"](0.0) == 16
    assert moduli(run) == [16] * CYCLES


def test_word_held_through_burst(tmp_path):
    run = simulate(tmp_path, 17.25)
    assert list(run["modulus"](np.arange(0, 100e-12, 1e-12))) == [17] * 100


def test_codes_after_burst(tmp_path):
    run = simulate(tmp_path, 17.25)
    after = 90e-12
    assert run["band"](after) == BAND
    assert run["pump"](after) == PUMP
    assert run["vga"](after) == VGA
    assert run["a_div_rst"](after) == 0


def test_writes_close_the_loop_on_the_codes():
    assert control.writes(2, 40, 9, 16) == [(2, 0), (3, 2 | 0x8000), (4, 40 | 0x8000), (5, 9)]
    assert control.writes(2, 40, 9, 17.25)[-2:] == [(0, 17), (1, 16384)]
    assert control.writes(2, 40, 9, 16.5)[-1] == (1, 32768)


def test_burst_ends_before_release():
    events = control.pin_events(control.writes(7, 63, 15, 17.25))
    clock = [time for time, level in events["burst_clk"] if level]
    assert len(clock) == control.EDGES
    assert clock[-1] < 80e-12
    assert events["rst_n"][0] == (1e-12, 0)


def test_burst_data_settles_before_its_edge():
    events = control.pin_events(control.writes(5, 28, 8, 17.25))
    writes = [time for time, level in events["reg_we"] if level]
    assert len(writes) == 6
    edges = [time for time, level in events["burst_clk"] if level]
    assert all(edges[index] - writes[index - 2] == pytest.approx(control.SETUP) for index in range(2, 8))


@pytest.mark.parametrize("arguments", [(8, 28, 8, 16), (5, 64, 8, 16), (5, 28, 16, 16), (5, 28, 8, 17.3),
                                       (5, 28, 8, 40)])
def test_bad_codes_fail(arguments):
    with pytest.raises(ValueError):
        control.writes(*arguments)


def test_missing_library_stops(tmp_path):
    with pytest.raises(SystemExit, match="no control logic library"):
        control.model_line(tmp_path / "absent.so")
