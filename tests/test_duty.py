import numpy as np
import pytest

from measure import duty, raw
from tests.test_lock import write_raw

VDD = 0.7
PERIOD = 1 / 4.4e9


def clock(high_fraction, start_high=False, cycles=10, edge=10e-12, step=0.5e-12):
    """Trapezoidal clock whose high time, measured at half swing, is high_fraction of the period."""
    time = np.arange(0, cycles * PERIOD, step)
    shift = (0.25 + high_fraction / 2) * PERIOD if start_high else 0
    phase = np.mod(time + shift, PERIOD)
    high = high_fraction * PERIOD
    rising = np.clip((phase - PERIOD / 4 + edge / 2) / edge, 0, 1)
    falling = np.clip((PERIOD / 4 + high + edge / 2 - phase) / edge, 0, 1)
    return time, VDD * np.minimum(rising, falling)


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 0.6, 0.4, 0.0])
    rising, falling = duty.crossings(time, signal, 0.35)
    assert rising == pytest.approx([1.375])
    assert falling == pytest.approx([3.125])


@pytest.mark.parametrize("fraction", [0.47, 0.5, 0.53, 0.25])
@pytest.mark.parametrize("start_high", [False, True])
def test_known_duty_in_either_edge_order(fraction, start_high):
    time, signal = clock(fraction, start_high)
    assert (signal[0] > VDD / 2) == start_high
    measured, period = duty.duty(time, signal, VDD / 2, 6, start=PERIOD)
    assert measured == pytest.approx(100 * fraction, abs=0.02)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_inverted_clock_reads_the_complement():
    time, signal = clock(0.4)
    measured, _ = duty.duty(time, VDD - signal, VDD / 2, 6, start=PERIOD)
    assert measured == pytest.approx(60, abs=0.02)


def test_first_cycles_after_start_are_averaged():
    early_time, early = clock(0.45, cycles=5)
    late_time, late = clock(0.55, cycles=5)
    time = np.concatenate([early_time, late_time[1:] + 5 * PERIOD])
    signal = np.concatenate([early, late[1:]])
    assert duty.duty(time, signal, VDD / 2, 3, start=0.5 * PERIOD)[0] == pytest.approx(45, abs=0.05)
    assert duty.duty(time, signal, VDD / 2, 3, start=5.5 * PERIOD)[0] == pytest.approx(55, abs=0.05)


def test_too_few_cycles_fail():
    time, signal = clock(0.5, cycles=4)
    with pytest.raises(duty.DutyError):
        duty.duty(time, signal, VDD / 2, 6)


def test_a_flat_signal_fails():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(duty.DutyError):
        duty.duty(time, np.full_like(time, VDD), VDD / 2, 2)


def test_garbled_inputs_fail():
    time, signal = clock(0.5)
    broken = signal.copy()
    broken[500] = np.nan
    with pytest.raises(duty.DutyError):
        duty.duty(time, broken, VDD / 2, 4)
    with pytest.raises(duty.DutyError):
        duty.duty(time[::-1], signal, VDD / 2, 4)
    with pytest.raises(duty.DutyError):
        duty.duty(time[:-1], signal, VDD / 2, 4)
    with pytest.raises(duty.DutyError):
        duty.duty(np.array([]), np.array([]), VDD / 2, 4)


@pytest.mark.parametrize("binary", [True, False])
def test_duty_from_a_raw_file(tmp_path, binary):
    time, signal = clock(0.48, cycles=6, step=2e-12)
    path = tmp_path / "seed.raw"
    write_raw(path, time, {"v(out)": signal, "v(p0)": VDD - signal}, binary=binary)
    assert duty.from_raw(path, "out", VDD / 2, 4, PERIOD)[0] == pytest.approx(48, abs=0.05)
    assert duty.from_raw(path, "p0", VDD / 2, 4, PERIOD)[0] == pytest.approx(52, abs=0.05)


def test_missing_or_cut_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        duty.from_raw(tmp_path / "absent.raw", "out", VDD / 2, 4)
    time, signal = clock(0.5, cycles=6, step=2e-12)
    path = tmp_path / "cut.raw"
    write_raw(path, time, {"v(out)": signal})
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(raw.RawError):
        duty.from_raw(path, "out", VDD / 2, 4)
    write_raw(path, time, {"v(late)": signal})
    with pytest.raises(raw.RawError):
        duty.from_raw(path, "out", VDD / 2, 4)


def test_netlist_includes_are_followed(tmp_path):
    # signoff hands a command bench a file of .include lines, not the netlists themselves
    from benches.duty import devices, subcircuits
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nN1 a b b b nmos_lvt l=21n nfin=4\n.ends\n")
    (tmp_path / "outer.spice").write_text(".subckt outer a b\nNtop a a b b pmos_lvt l=21n nfin=2\nx1 a b inner\n.ends\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "outer.spice"}"\n.include inner.spice\n')
    bodies = subcircuits([tmp_path / "cells.spice"])
    assert sorted(bodies) == ["inner", "outer"]
    assert devices("xdut a b outer\n", bodies) == [("n.xdut.ntop", 2), ("n.xdut.x1.n1", 4)]
    (tmp_path / "broken.spice").write_text('.include "missing.spice"\n')
    with pytest.raises(SystemExit):
        subcircuits([tmp_path / "broken.spice"])


def test_tuning_lines_are_read_per_seed():
    from benches.duty import tune_results
    log = ("seed = 1\ntune_step = 0 5 0.34 4.15E+09\ntune_result = 1 2 6 0.415105 1.06e-09\n"
           "seed = 2\ntune_result = 0 8 7 0.476 1.06e-09\n")
    results = tune_results(log)
    assert results[1] == (True, 2, 6, pytest.approx(0.415105), pytest.approx(1.06e-9))
    assert results[2][0] is False and results[2][2] == 7
    assert 3 not in results


def test_garbled_tuning_line_fails():
    from benches.duty import tune_results
    with pytest.raises(SystemExit):
        tune_results("seed = 4\ntune_result = 1 2 6\n")


STALL_LOG = ("tune_step = 0 6 0.434 4.22e+09\n"
             "doAnalyses: TRAN:  Timestep too small; time = 2.84e-10, timestep = 2.5e-24: trouble with node \"xbias.enb\"\n"
             "tran simulation(s) aborted\n")


def test_a_stall_run_again_at_the_fine_step_passes():
    from benches.duty import checked_log
    from tools.spice import FAILED
    answered = STALL_LOG + "fine_step = 1 2.84e-10\ntune_check = 4.4e+09\n"
    assert not FAILED.search(checked_log(answered))
    assert "tune_check" in checked_log(answered)


def test_an_unanswered_stall_fails():
    from benches.duty import checked_log
    from tools.spice import FAILED
    assert FAILED.search(checked_log(STALL_LOG))
    twice = STALL_LOG + "fine_step = 1 2.84e-10\n" + STALL_LOG
    assert FAILED.search(checked_log(twice))
    assert FAILED.search(checked_log("fine_step = 1 2.84e-10\nError: Transient op failed\n"))
