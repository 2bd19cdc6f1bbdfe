import numpy as np
import pytest

from arasnap import pattern
from arasnap.pattern import PatternError

VDD = 1.2


def ideal_wave(cycles, delay, flip=None):
    """A macro that reads every word correctly, Q moving `delay` after the edge."""
    step = 10e-12
    time = np.arange(0, pattern.edge_time(len(cycles) + 1), step)
    clock = np.zeros_like(time)
    for index in range(len(cycles) + 1):
        rise = pattern.edge_time(index)
        clock[(time >= rise) & (time < rise + pattern.PERIOD / 2)] = VDD
    outputs = np.zeros((pattern.BITS, time.size))
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        word = cycle.data
        if flip == index:
            word ^= 1 << cycle.checked_bits[0]
        moved = time >= pattern.edge_time(index) + delay
        for bit in range(pattern.BITS):
            outputs[bit, moved] = VDD * ((word >> bit) & 1)
    wave = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD)}
    for bit in range(pattern.BITS):
        wave[f"v(q{bit})"] = outputs[bit]
    return wave


def write_file(path, wave, header=None):
    header = header or pattern.WAVE_COLUMNS
    data = np.column_stack([wave[name] for name in pattern.WAVE_COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, data, fmt="%.6e")


def test_sequence_reaches_every_real_cell():
    cycles = pattern.pattern_cycles()
    assert len(cycles) == 98
    reads = [c for c in cycles if not c.write]
    assert len(reads) == 34
    bits = sum(len(c.checked_bits) for c in reads)
    # 15 column-15 reads of one bit and 2 row-15 reads of eight, twice
    assert bits == 2 * (15 + 16)


def test_checkerboard_word_values():
    assert pattern.word_value(30, False) == 0xFF
    assert pattern.word_value(31, False) == 0x00
    assert pattern.word_value(29, False) == 0xFF
    assert pattern.word_value(29, True) == 0x00


def test_row_14_then_row_15_with_opposite_data():
    reads = [c for c in pattern.pattern_cycles() if not c.write]
    addresses = [c.address for c in reads[:17]]
    at = addresses.index(29)
    assert addresses[at + 1] == 31
    assert reads[at].data >> 7 != reads[at + 1].data >> 7


def test_clean_run_has_no_error_and_its_delay():
    cycles = pattern.pattern_cycles()
    errors, access, misses = pattern.check(ideal_wave(cycles, 2.5e-9), cycles)
    assert errors == 0 and not misses
    assert access == pytest.approx(2.5e-9, abs=30e-12)


def test_planted_wrong_bit_is_counted():
    cycles = pattern.pattern_cycles()
    index = next(i for i, c in enumerate(cycles) if not c.write and c.address == 7)
    errors, _, misses = pattern.check(ideal_wave(cycles, 1e-9, flip=index), cycles)
    assert errors == 1
    assert "address 7" in misses[0]


def test_slower_delay_is_reported_larger():
    cycles = pattern.pattern_cycles()
    fast = pattern.check(ideal_wave(cycles, 1e-9), cycles)[1]
    slow = pattern.check(ideal_wave(cycles, 3e-9), cycles)[1]
    assert slow - fast == pytest.approx(2e-9, abs=30e-12)


def test_round_trip_through_file(tmp_path):
    cycles = pattern.pattern_cycles()
    path = tmp_path / "pattern.out"
    write_file(path, ideal_wave(cycles, 2e-9))
    errors, access, _ = pattern.check(pattern.read_waveform(str(path)), cycles)
    assert errors == 0
    assert access == pytest.approx(2e-9, abs=30e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PatternError, match="no waveform"):
        pattern.read_waveform(str(tmp_path / "absent.out"))


def test_garbled_header_fails(tmp_path):
    cycles = pattern.pattern_cycles()
    path = tmp_path / "pattern.out"
    header = list(pattern.WAVE_COLUMNS)
    header[2], header[3] = header[3], header[2]
    write_file(path, ideal_wave(cycles, 2e-9), header)
    with pytest.raises(PatternError, match="columns"):
        pattern.read_waveform(str(path))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "pattern.out"
    path.write_text(" ".join(pattern.WAVE_COLUMNS) + "\n0 0 0 0 0 0 0 0 0 0 1.2\n1e-9 x 0 0 0 0 0 0 0 0 1.2\n")
    with pytest.raises(PatternError, match="unreadable"):
        pattern.read_waveform(str(path))


def test_truncated_run_fails():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    keep = wave["time"] < pattern.edge_time(40)
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(PatternError, match="ends at"):
        pattern.check(short, cycles)


def test_q_left_high_after_reset_is_an_error():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    early = wave["time"] < pattern.FIRST_EDGE
    wave["v(q3)"] = np.where(early, VDD, wave["v(q3)"])
    errors, _, misses = pattern.check(wave, cycles)
    assert errors == 1
    assert "reset" in misses[0]
