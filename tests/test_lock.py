import struct

import numpy as np
import pytest

from measure import lock, raw

PERIOD = 4e-9
VDD = 0.7


def square(time, period, delay, rise=20e-12):
    phase = np.mod(time - delay, period) / period
    high = np.clip(phase / (rise / period), 0, 1) * (phase < 0.5) + np.clip((0.5 + rise / period - phase) / (rise / period), 0, 1) * (phase >= 0.5)
    return VDD * high


def waveforms(offsets, cycles=48, step=1e-12):
    """Reference at 250 MHz and a divider edge offset[k] after reference edge k."""
    time = np.arange(0, cycles * PERIOD, step)
    ref = square(time, PERIOD, 0.3e-9)
    fb = np.zeros_like(time)
    for cycle in range(cycles):
        start = 0.3e-9 + cycle * PERIOD + offsets[cycle % len(offsets)]
        edge = np.clip((time - start) / 20e-12, 0, 1) * (time < start + PERIOD / 4)
        fall = np.clip((start + PERIOD / 4 + 20e-12 - time) / 20e-12, 0, 1) * (time >= start + PERIOD / 4)
        fb = np.maximum(fb, VDD * np.where(time < start + PERIOD / 4, edge, fall) * (time >= start) * (time < start + PERIOD / 2))
    return time, ref, fb


def write_raw(path, time, vectors, binary=True):
    names = ["time", *vectors]
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    columns = [time, *vectors.values()]
    if binary:
        body = np.column_stack(columns).astype("<f8").tobytes()
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)
    else:
        rows = []
        for point in range(time.size):
            rows.append(f"{point}\t" + "\n\t".join(f"{column[point]:.15e}" for column in columns))
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")


def test_edges_interpolate_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.2, 0.6, 0.7])
    assert lock.rising_edges(time, signal, 0.35) == pytest.approx([1.375])


def test_constant_lag_is_locked_and_signed():
    time, ref, fb = waveforms([12e-12])
    result = lock.judge(lock.rising_edges(time, ref, VDD / 2), lock.rising_edges(time, fb, VDD / 2), PERIOD, time[-1])
    assert result.locked
    assert result.worst_mean == pytest.approx(12e-12, abs=0.3e-12)


def test_lead_gives_a_negative_error():
    time, ref, fb = waveforms([-12e-12])
    result = lock.judge(lock.rising_edges(time, ref, VDD / 2), lock.rising_edges(time, fb, VDD / 2), PERIOD, time[-1])
    assert result.worst_mean == pytest.approx(-12e-12, abs=0.3e-12)


def test_error_beyond_twenty_ps_is_not_locked():
    time, ref, fb = waveforms([25e-12])
    result = lock.judge(lock.rising_edges(time, ref, VDD / 2), lock.rising_edges(time, fb, VDD / 2), PERIOD, time[-1])
    assert not result.locked
    assert result.worst_mean == pytest.approx(25e-12, abs=0.3e-12)


def test_dither_with_zero_mean_is_locked():
    time, ref, fb = waveforms([40e-12, -40e-12])
    result = lock.judge(lock.rising_edges(time, ref, VDD / 2), lock.rising_edges(time, fb, VDD / 2), PERIOD, time[-1])
    assert result.locked
    assert abs(result.worst_mean) < 1e-12


def test_worst_group_is_found_in_either_order():
    edges = np.arange(48) * PERIOD + 1e-9
    good, bad = np.full(16, 5e-12), np.full(16, 30e-12)
    for tail in (np.concatenate([good, bad]), np.concatenate([bad, good])):
        divider = edges + np.concatenate([np.zeros(16), tail])
        result = lock.judge(edges, divider, PERIOD, edges[-1] + PERIOD)
        assert not result.locked
        assert result.worst_mean == pytest.approx(30e-12)


def test_divider_at_half_the_rate_is_not_paired():
    edges = np.arange(48) * PERIOD + 1e-9
    divider = np.arange(24) * 2 * PERIOD + 1e-9 + 5e-12
    result = lock.judge(edges, divider, PERIOD, edges[-1] + PERIOD)
    assert not result.locked
    assert "divider edges" in result.reason


def test_divider_at_twice_the_rate_is_not_paired():
    edges = np.arange(48) * PERIOD + 1e-9
    divider = np.arange(96) * PERIOD / 2 + 1e-9 + 5e-12
    result = lock.judge(edges, divider, PERIOD, edges[-1] + PERIOD)
    assert not result.locked


def test_too_short_a_run_is_not_locked():
    edges = np.arange(20) * PERIOD
    result = lock.judge(edges, edges + 1e-12, PERIOD, edges[-1] + PERIOD)
    assert not result.locked


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    time, ref, fb = waveforms([8e-12], cycles=40, step=2e-12)
    path = tmp_path / "loop.raw"
    write_raw(path, time, {"v(ref)": ref, "v(fb)": fb}, binary)
    result = lock.from_raw(path, "ref", "fb", VDD / 2, PERIOD)
    assert result.locked
    assert result.worst_mean == pytest.approx(8e-12, abs=0.5e-12)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    assert lock.main([str(tmp_path / "absent.raw"), "--threshold", "0.35"]) == 2


def test_cut_raw_file_fails(tmp_path):
    time, ref, fb = waveforms([8e-12], cycles=40, step=2e-12)
    path = tmp_path / "loop.raw"
    write_raw(path, time, {"v(ref)": ref, "v(fb)": fb})
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_vector_fails(tmp_path):
    time, ref, fb = waveforms([8e-12], cycles=40, step=2e-12)
    path = tmp_path / "loop.raw"
    write_raw(path, time, {"v(ref)": ref})
    with pytest.raises(raw.RawError):
        lock.from_raw(path, "ref", "fb", VDD / 2, PERIOD)
