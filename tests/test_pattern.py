import re
from pathlib import Path

import numpy as np
import pytest

from arasnap import pattern
from arasnap.pattern import BITS, PatternError

VDD = 1.2
Q_EDGE = 200e-12
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def clock_mid(index):
    return pattern.edge_time(index) + pattern.EDGE / 2


def bit_of(word, bit):
    return (word >> bit) & 1


def reverse(word):
    return sum(bit_of(word, bit) << (BITS - 1 - bit) for bit in range(BITS))


def read_events(cycles, delay=2e-9, unreal=1, swap=False):
    """Q transitions of a macro that reads every word, as (50 % time, level) for each bit.

    Bits on load positions read as `unreal`, or as the checkerboard word when it is None.
    """
    events = {bit: [] for bit in range(BITS)}
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        word = cycle.data
        if unreal is not None:
            for bit in range(BITS):
                if bit not in pattern.real_bits(cycle.address):
                    word = word & ~(1 << bit) | (unreal << bit)
        if swap:
            word = reverse(word)
        for bit in range(BITS):
            events[bit].append((clock_mid(index) + delay, VDD * bit_of(word, bit)))
    return events


def build_wave(cycles, events):
    """Piecewise-linear waveform with 100 ps clock edges and 200 ps Q edges."""
    end = pattern.edge_time(len(cycles) + pattern.SETTLE_CYCLES)
    clock = [(0.0, 0.0)]
    for index in range(len(cycles) + pattern.SETTLE_CYCLES):
        rise = pattern.edge_time(index)
        fall = rise + pattern.PERIOD / 2
        clock += [(rise, 0.0), (rise + pattern.EDGE, VDD), (fall, VDD), (fall + pattern.EDGE, 0.0)]
    outputs = {}
    for bit in range(BITS):
        points, level = [(0.0, 0.0)], 0.0
        for when, target in sorted(events[bit]):
            points += [(when - Q_EDGE / 2, level), (when + Q_EDGE / 2, target)]
            level = target
        outputs[bit] = points

    knots = {t for t, _ in clock} | {t for points in outputs.values() for t, _ in points}
    # on a 0.1 ps grid, so that no two rows share a time once written to a file
    time = np.unique(np.round(np.concatenate((np.arange(0.0, end, 1e-9), [end], [k for k in knots if k <= end])), 13))

    def sample(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    wave = {"time": time, "v(clk)": sample(clock), "v(vdd)": np.full_like(time, VDD)}
    for bit in range(BITS):
        wave[f"v(q{bit})"] = sample(outputs[bit])
    return wave


def ideal_wave(cycles, delay=2e-9, **options):
    return build_wave(cycles, read_events(cycles, delay, **options))


def retime(events, bit, index, delay):
    """Move the Q event of one read on one bit to `delay` after its clock edge."""
    start = clock_mid(index)
    events[bit] = [(start + delay, v) if start < t < start + pattern.PERIOD else (t, v) for t, v in events[bit]]


def checked_reads(cycles):
    return [i for i, c in enumerate(cycles) if not c.write and c.checked_bits]


def write_file(path, wave, header=None):
    header = header or pattern.WAVE_COLUMNS
    data = np.column_stack([wave[name] for name in pattern.WAVE_COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def sources(text):
    """PWL breakpoints of each source in a stimulus, with {vdd} read as 1."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for name, body in re.findall(r"^V(\w+) \S+ 0 PWL\((.*)\)$", joined, re.M):
        values = [1.0 if token == "{vdd}" else float(token) for token in body.split()]
        found[name] = list(zip(values[0::2], values[1::2]))
    return found


def transitions(points):
    return [(t0, t1, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


# sequence

def test_sequence_reaches_every_real_cell():
    cycles = pattern.pattern_cycles()
    assert len(cycles) == 75
    reads = [c for c in cycles if not c.write]
    assert len(reads) == 39
    # 15 column-15 reads of one bit and 2 row-15 reads of eight, twice, then one bit after
    # row 14 and two reads of eight
    assert sum(len(c.checked_bits) for c in reads) == 2 * (15 + 16) + 1 + 16

    real = {(a, bit) for a in pattern.real_addresses() for bit in pattern.real_bits(a)}
    assert len(real) == 31
    halves = [range(0, 34), range(34, 69)]
    for half in halves:
        seen = {(cycles[i].address, bit) for i in half if not cycles[i].write for bit in cycles[i].checked_bits}
        assert seen == real


def test_writes_go_only_to_real_cells():
    writes = [c.address for c in pattern.pattern_cycles() if c.write]
    assert len(writes) == 17 + 17 + 2
    assert set(writes) == set(range(1, 32, 2)) | {30}


def test_phases_are_pure():
    cycles = pattern.pattern_cycles()
    for index in range(34):
        assert cycles[index].data == pattern.word_value(cycles[index].address, False)
    for index in range(34, 69):
        assert cycles[index].data == pattern.word_value(cycles[index].address, True)


def test_every_checked_read_follows_the_opposite_value():
    held = [0] * BITS
    for cycle in pattern.pattern_cycles():
        if cycle.write:
            continue
        for bit in cycle.checked_bits:
            assert held[bit] == 1 - bit_of(cycle.data, bit)
        held = [bit_of(cycle.data, bit) if bit in pattern.real_bits(cycle.address) else None for bit in range(BITS)]
    assert pattern.unmoved_bits(pattern.pattern_cycles()) == []
    assert pattern.unmoved_bits(pattern.power_cycles()) == []


def test_inverse_phase_reads_30_before_31():
    checked = [c.address for c in pattern.pattern_cycles()[34:69] if not c.write and c.checked_bits]
    assert checked.index(30) < checked.index(31)


def test_last_phase_has_an_unequal_word_and_its_complement():
    last = pattern.pattern_cycles()[69:]
    written = {c.address: c.data for c in last if c.write}
    assert written[30] == pattern.UNEQUAL_WORD and written[31] == pattern.UNEQUAL_WORD ^ 0xFF
    assert 0 < bin(written[30]).count("1") < BITS
    assert reverse(written[30]) != written[30]
    assert [c.address for c in last if not c.write and c.checked_bits] == [31, 30, 31]


def test_row_14_is_read_right_before_row_15_with_opposite_column_15():
    cycles = pattern.pattern_cycles()
    pairs = [(before, after) for before, after in zip(cycles, cycles[1:])
             if not before.write and not after.write and before.address == 29 and after.address == 31]
    assert pairs
    assert any((before.data ^ after.data) >> 7 & 1 and 7 in after.checked_bits for before, after in pairs)


def test_checkerboard_word_values():
    assert pattern.word_value(30, False) == 0xFF
    assert pattern.word_value(31, False) == 0x00
    assert pattern.word_value(29, False) == 0xFF
    assert pattern.word_value(29, True) == 0x00


def test_power_reads_row_15_in_turn():
    cycles = pattern.power_cycles()
    reads = [c for c in cycles if not c.write]
    assert [c.address for c in reads] == [30, 31] * 3
    assert all(c.data == pattern.word_value(c.address, False) for c in cycles)


def test_power_bench_window_follows_the_stimulus():
    deck = (BENCHES / "power.sp").read_text()
    window = re.search(r"avg supply_power from=([\d.]+)n to=([\d.]+)n", deck)
    assert window, "no power window in benches/power.sp"
    start = pattern.POWER_START
    assert float(window.group(1)) == pytest.approx(pattern.edge_time(4, start) * 1e9)
    assert float(window.group(2)) == pytest.approx(pattern.edge_time(8, start) * 1e9)
    samples = [float(t) for t in re.findall(r"find v\(q7\) at=([\d.]+)n", deck)]
    assert samples == pytest.approx([pattern.edge_time(5, start) * 1e9 - 1, pattern.edge_time(6, start) * 1e9 - 1])
    stop = float(re.search(r"tstop=(\S+)", pattern.stimulus(pattern.power_cycles(), start=start)).group(1))
    assert stop >= pattern.edge_time(8, start)


# stimulus

@pytest.mark.parametrize("kind", ["pattern", "power"])
def test_inputs_change_at_their_lead_while_the_clock_is_low(kind):
    if kind == "pattern":
        cycles, start = pattern.pattern_cycles(), pattern.PATTERN_START
    else:
        cycles, start = pattern.power_cycles(), pattern.POWER_START
    found = sources(pattern.stimulus(cycles, start=start))
    rises = [t0 for t0, _, v in transitions(found["clk"]) if v == 1]
    falls = [t0 for t0, _, v in transitions(found["clk"]) if v == 0]
    assert rises[0] == pytest.approx(start.first_edge)
    assert start.input_lead <= pattern.PERIOD / 2
    for name in pattern.INPUTS:
        steps = transitions(found[name.lower()])
        assert steps, name
        for begin, stop, _ in steps:
            after = min(rise for rise in rises if rise > begin)
            assert after - begin == pytest.approx(start.input_lead), name
            # never inside the high half of the cycle
            before = [rise for rise in rises if rise < begin]
            if before:
                fall = min(f for f in falls if f > before[-1])
                assert begin >= fall - 1e-12, name


def test_pattern_inputs_change_just_after_the_falling_edge():
    found = sources(pattern.stimulus(pattern.pattern_cycles()))
    falls = {round(t0 + pattern.INPUT_DELAY_AFTER_FALL, 12) for t0, _, v in transitions(found["clk"]) if v == 0}
    assert pattern.EDGE < pattern.INPUT_DELAY_AFTER_FALL < 1e-9
    for name in pattern.INPUTS:
        for begin, _, _ in transitions(found[name.lower()])[1:]:
            assert round(begin, 12) in falls, name


def test_inputs_hold_each_cycle_at_its_edge():
    cycles = pattern.pattern_cycles()
    found = sources(pattern.stimulus(cycles))
    for index, cycle in enumerate(cycles):
        edge = pattern.edge_time(index)
        for name, level in pattern.input_levels(cycle).items():
            points = found[name.lower()]
            value = np.interp(edge, [t for t, _ in points], [v for _, v in points])
            assert value == level, (index, name)


def test_power_reset_is_released_after_the_ramp_and_before_the_first_edge():
    start = pattern.POWER_START
    found = sources(pattern.stimulus(pattern.power_cycles(), start=start))
    supply = found["supply"]
    assert supply[0] == (0.0, 0.0) and supply[-1][1] == 1.0
    ramp_end = supply[-1][0]
    reset = transitions(found["rst_n"])
    assert len(reset) == 1
    begin, stop, level = reset[0]
    assert level == 1.0
    assert ramp_end < begin and stop < start.first_edge
    first_input = min(t0 for name in pattern.INPUTS for t0, _, _ in transitions(found[name.lower()]))
    assert stop < first_input


def test_pattern_starts_at_full_supply_in_reset():
    text = pattern.stimulus(pattern.pattern_cycles())
    assert re.search(r"^Vsupply vdd 0 \{vdd\}$", text, re.M)
    found = sources(text)
    assert "supply" not in found
    assert found["rst_n"][0] == (0.0, 0.0)
    reset = transitions(found["rst_n"])
    assert len(reset) == 1
    start, stop, level = reset[0]
    assert level == 1.0 and stop < pattern.FIRST_EDGE
    first_input = min(t0 for name in pattern.INPUTS for t0, _, _ in transitions(found[name.lower()]))
    assert stop < first_input


def initial_states():
    """Q of each cell that benches/pattern.sp sets, by (row, column), checked for full rails."""
    deck = (BENCHES / "pattern.sp").read_text()
    levels = dict(re.findall(r"v\((\S+)\)=(\S+)", "\n".join(re.findall(r"^\.ic (.*)$", deck, re.M))))
    cells = {}
    for node, value in levels.items():
        flat = re.fullmatch(r"xmacro\.xcore\.xslice\.xcell(\d+)_q", node)
        column = re.fullmatch(r"xmacro\.xcore\.xcolumn(\d+)\.xcell15\.q", node)
        if flat:
            cell, complement = (int(flat.group(1)), 15), node + "b"
        elif column:
            cell, complement = (15, int(column.group(1))), node + "b"
        else:
            continue
        assert {value, levels[complement]} == {"0", "{vdd}"}, node
        cells[cell] = int(value == "{vdd}")
    return cells


def test_every_real_cell_starts_opposite_its_first_write():
    cells = initial_states()
    real = {(a >> 1, 2 * bit + (a & 1)) for a in pattern.real_addresses() for bit in pattern.real_bits(a)}
    assert set(cells) == real
    first = pattern.pattern_cycles()[0]
    assert first.write
    for (row, column), value in cells.items():
        assert value == 1 - pattern.cell_value(row, column, False), (row, column)


def test_every_edge_is_finite():
    found = sources(pattern.stimulus(pattern.pattern_cycles()))
    for name, points in found.items():
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), name
        if name == "supply":
            continue
        for start, stop, _ in transitions(points):
            assert stop - start == pytest.approx(pattern.EDGE), name


def test_stimulus_runs_past_the_last_sample():
    cycles = pattern.pattern_cycles()
    text = pattern.stimulus(cycles)
    stop = float(re.search(r"\.param tstop=(\S+)", text).group(1))
    assert stop >= pattern.edge_time(len(cycles))
    # reset and 76 cycles in 1.54 us
    assert stop == pytest.approx(1.54e-6)


# checker on synthetic waveforms

def test_clean_run_has_no_error_and_its_delay():
    cycles = pattern.pattern_cycles()
    errors, access, misses = pattern.check(ideal_wave(cycles, 2.5e-9), cycles)
    assert errors == 0 and not misses
    assert access == pytest.approx(2.5e-9, abs=5e-12)


def test_clean_run_with_checkerboard_loads():
    cycles = pattern.pattern_cycles()
    errors, access, _ = pattern.check(ideal_wave(cycles, 1.5e-9, unreal=None), cycles)
    assert errors == 0
    assert access == pytest.approx(1.5e-9, abs=5e-12)


def test_planted_wrong_bit_is_counted():
    cycles = pattern.pattern_cycles()
    index = next(i for i, c in enumerate(cycles) if not c.write and c.address == 7)
    events = read_events(cycles, 1e-9)
    start = clock_mid(index)
    events[7] = [(t, VDD - v) if start < t < start + pattern.PERIOD else (t, v) for t, v in events[7]]
    errors, _, misses = pattern.check(build_wave(cycles, events), cycles)
    # The next read of bit 7 wants the value that was wrongly left on Q, so it cannot
    # show a move and counts as well.
    assert errors == 2
    assert "address 7 q7" in misses[0]
    assert "address 9 q7 did not move" in misses[1]


def test_read_that_never_fires_fails():
    cycles = pattern.pattern_cycles()
    index = next(i for i in checked_reads(cycles) if i > 34 and cycles[i].address == 31)
    events = read_events(cycles)
    start = clock_mid(index)
    for bit in range(BITS):
        events[bit] = [(t, v) for t, v in events[bit] if not start < t < start + pattern.PERIOD]
    errors, _, misses = pattern.check(build_wave(cycles, events), cycles)
    assert errors >= BITS
    assert sum(f"cycle {index} address 31" in line for line in misses) == BITS


def test_q_already_at_its_value_before_the_edge_fails():
    cycles = pattern.pattern_cycles()
    index = checked_reads(cycles)[5]
    events = read_events(cycles)
    retime(events, 7, index, -0.3e-9)
    errors, _, misses = pattern.check(build_wave(cycles, events), cycles)
    assert errors == 1
    assert f"cycle {index}" in misses[0] and "did not move" in misses[0]


def test_sequence_that_need_not_move_q_is_refused():
    cycles = pattern.pattern_cycles()
    reordered = list(cycles)
    at = next(i for i in range(34, 69) if not cycles[i].write)
    reordered[at], reordered[at + 1] = cycles[at + 1], cycles[at]
    with pytest.raises(PatternError, match="need not move"):
        pattern.check(ideal_wave(reordered), reordered)


@pytest.mark.parametrize("which", [0, -1])
@pytest.mark.parametrize("bit", [0, BITS - 1])
def test_slow_read_gives_the_slower_access(which, bit):
    cycles = pattern.pattern_cycles()
    full = [i for i in checked_reads(cycles) if len(cycles[i].checked_bits) == BITS]
    events = read_events(cycles, 1e-9)
    retime(events, bit, full[which], 3.2e-9)
    errors, access, _ = pattern.check(build_wave(cycles, events), cycles)
    assert errors == 0
    assert access == pytest.approx(3.2e-9, abs=5e-12)


def test_slower_delay_is_reported_larger():
    cycles = pattern.pattern_cycles()
    fast = pattern.check(ideal_wave(cycles, 1e-9), cycles)[1]
    slow = pattern.check(ideal_wave(cycles, 3e-9), cycles)[1]
    assert slow - fast == pytest.approx(2e-9, abs=5e-12)


def test_early_glitch_gives_the_late_access():
    cycles = pattern.pattern_cycles()
    index = checked_reads(cycles)[0]
    events = read_events(cycles, 1e-9)
    start = clock_mid(index)
    events[3] = [e for e in events[3] if not start < e[0] < start + pattern.PERIOD]
    events[3] += [(start + 0.4e-9, VDD), (start + 0.9e-9, 0.0), (start + 2.8e-9, VDD)]
    errors, access, _ = pattern.check(build_wave(cycles, events), cycles)
    assert errors == 0
    assert access == pytest.approx(2.8e-9, abs=5e-12)


@pytest.mark.parametrize("fraction, expected, counted", [
    (0.5, 1, True), (0.85, 1, True), (0.95, 1, False),
    (0.5, 0, True), (0.15, 0, True), (0.05, 0, False),
])
def test_q_between_the_rails_at_the_sample(fraction, expected, counted):
    cycles = pattern.pattern_cycles()
    index = next(i for i in checked_reads(cycles) if len(cycles[i].checked_bits) == BITS
                 and bit_of(cycles[i].data, 2) == expected)
    events = read_events(cycles)
    start = clock_mid(index)
    events[2] = [(t, VDD * fraction) if start < t < start + pattern.PERIOD else (t, v) for t, v in events[2]]
    # the next read of q2 starts from the level left here
    errors, _, misses = pattern.check(build_wave(cycles, events), cycles)
    ours = [line for line in misses if line.startswith(f"cycle {index} ")]
    assert len(ours) == int(counted)
    if counted:
        assert f"at {VDD * fraction:.3f} V" in ours[0]


def test_swapped_bit_order_fails_on_the_unequal_word():
    cycles = pattern.pattern_cycles()
    errors, _, misses = pattern.check(ideal_wave(cycles, unreal=None, swap=True), cycles)
    # both full reads of row 15, and bit 7 of the read of address 31 after row 14
    assert errors == 2 * BITS + 1
    last = {i for i in checked_reads(cycles) if i >= 69}
    assert all(int(line.split()[1]) in last for line in misses)


def test_q_left_high_after_reset_is_an_error():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    early = wave["time"] < pattern.FIRST_EDGE
    wave["v(q3)"] = np.where(early, VDD, wave["v(q3)"])
    errors, _, misses = pattern.check(wave, cycles)
    assert errors == 1
    assert "reset" in misses[0]


def test_q_at_mid_rail_after_reset_is_an_error():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    early = wave["time"] < pattern.FIRST_EDGE
    wave["v(q5)"] = np.where(early, 0.3 * VDD, wave["v(q5)"])
    errors, _, misses = pattern.check(wave, cycles)
    assert errors == 1 and "q5 not cleared by reset" in misses[0]


# waveform file

def test_round_trip_through_file(tmp_path):
    cycles = pattern.pattern_cycles()
    path = tmp_path / "pattern.out"
    write_file(path, ideal_wave(cycles, 2e-9))
    errors, access, _ = pattern.check(pattern.read_waveform(str(path)), cycles)
    assert errors == 0
    assert access == pytest.approx(2e-9, abs=5e-12)


def test_checker_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "pattern.out"
    write_file(path, ideal_wave(pattern.pattern_cycles(), 2e-9))
    assert pattern.main(["check", str(path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "access_ns = 2.0000" in out


def test_checker_command_fails_on_missing_file(tmp_path, capsys):
    assert pattern.main(["check", str(tmp_path / "absent.out")]) == 1
    assert "errors" not in capsys.readouterr().out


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


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "pattern.out"
    path.write_text(" ".join(pattern.WAVE_COLUMNS) + "\n0 0 0 0 0 0 0 0 0 0 1.2\n1e-9 nan 0 0 0 0 0 0 0 0 1.2\n")
    with pytest.raises(PatternError, match="non-finite"):
        pattern.read_waveform(str(path))


def test_truncated_run_fails():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    keep = wave["time"] < pattern.edge_time(40)
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(PatternError, match="ends at"):
        pattern.check(short, cycles)


def test_missing_clock_edge_fails():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    wave["v(clk)"] = np.zeros_like(wave["v(clk)"])
    with pytest.raises(PatternError, match="no clock edge"):
        pattern.check(wave, cycles)


def test_dead_supply_fails():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    wave["v(vdd)"] = np.zeros_like(wave["v(vdd)"])
    with pytest.raises(PatternError, match="supply"):
        pattern.check(wave, cycles)


# Q holds through writes and idle cycles

def with_pulse(wave, bit, start, length, level):
    """WAVE with q<bit> forced to LEVEL from START for LENGTH, on its own breakpoints."""
    time = wave["time"]
    edges = np.array([start - 50e-12, start, start + length, start + length + 50e-12])
    merged = np.unique(np.concatenate((time, edges)))
    out = {name: np.interp(merged, time, values) for name, values in wave.items()}
    out["time"] = merged
    inside = (merged >= start) & (merged <= start + length)
    out[f"v(q{bit})"] = np.where(inside, level, out[f"v(q{bit})"])
    return out


def write_after_read(cycles):
    return next(i for i in range(1, len(cycles)) if cycles[i].write and not cycles[i - 1].write)


@pytest.mark.parametrize("bit", [0, BITS - 1])
def test_q_swinging_in_a_write_cycle_is_an_error(bit):
    cycles = pattern.pattern_cycles()
    index = write_after_read(cycles)
    wave = ideal_wave(cycles, 2e-9)
    held = np.interp(pattern.edge_time(index), wave["time"], wave[f"v(q{bit})"])
    swung = with_pulse(wave, bit, pattern.edge_time(index) + 5e-9, 3e-9, VDD - held)
    errors, _, misses = pattern.check(swung, cycles)
    assert errors == 1, misses
    assert misses[0].startswith(f"cycle {index} (write) q{bit} did not hold")


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("step, counted", [(0.05, False), (0.15, True)])
def test_q_moving_inside_its_band_holds(high, step, counted):
    # bit 7 is the only real bit of the column reads; the checkerboard alternates it
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    index = next(i for i in range(1, len(cycles)) if cycles[i].write and not cycles[i - 1].write
                 and (np.interp(pattern.edge_time(i), wave["time"], wave["v(q7)"]) > VDD / 2) == high)
    level = VDD * (1 - step) if high else VDD * step
    errors, _, misses = pattern.check(with_pulse(wave, 7, pattern.edge_time(index) + 5e-9, 3e-9, level), cycles)
    assert errors == int(counted), misses


def test_q_moving_in_the_idle_cycle_is_an_error():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    errors, _, misses = pattern.check(with_pulse(wave, 3, pattern.edge_time(len(cycles)) + 8e-9, 1e-9, VDD / 2),
                                      cycles)
    assert errors == 1
    assert misses[0].startswith(f"cycle {len(cycles)} (idle) q3 did not hold")


def test_q_at_mid_rail_entering_a_write_is_an_error():
    cycles = pattern.pattern_cycles()
    index = write_after_read(cycles)
    wave = ideal_wave(cycles, 2e-9)
    start = pattern.edge_time(index) - 1e-9
    wave = with_pulse(wave, 5, start, pattern.edge_time(index + 1) - start, 0.5 * VDD)
    errors, _, misses = pattern.check(wave, cycles)
    assert any(line.startswith(f"cycle {index} (write) q5") for line in misses), misses


def test_run_that_stops_in_the_idle_cycle_fails():
    cycles = pattern.pattern_cycles()
    wave = ideal_wave(cycles, 2e-9)
    keep = wave["time"] < pattern.edge_time(len(cycles)) + 10e-9
    with pytest.raises(PatternError, match="ends at"):
        pattern.check({name: values[keep] for name, values in wave.items()}, cycles)


# stimulus levels of the unequal word, against literals

def levels_at_edge(found, index):
    edge = pattern.edge_time(index)
    return {name: int(np.interp(edge, [t for t, _ in found[name.lower()]], [v for _, v in found[name.lower()]]))
            for name in pattern.INPUTS}


def test_unequal_word_and_its_address_on_the_stimulus():
    cycles = pattern.pattern_cycles()
    found = sources(pattern.stimulus(cycles))
    writes = [i for i in range(69, len(cycles)) if cycles[i].write]
    assert [cycles[i].address for i in writes] == [30, 31]
    # address 30 = 11110, 0x55 = 01010101 (D7 first); address 31 = 11111, 0xAA
    expected = [
        {"CE": 1, "WE": 1, "A4": 1, "A3": 1, "A2": 1, "A1": 1, "A0": 0,
         "D7": 0, "D6": 1, "D5": 0, "D4": 1, "D3": 0, "D2": 1, "D1": 0, "D0": 1},
        {"CE": 1, "WE": 1, "A4": 1, "A3": 1, "A2": 1, "A1": 1, "A0": 1,
         "D7": 1, "D6": 0, "D5": 1, "D4": 0, "D3": 1, "D2": 0, "D1": 1, "D0": 0},
    ]
    for index, levels in zip(writes, expected):
        assert levels_at_edge(found, index) == levels, index


def test_read_after_row_14_on_the_stimulus():
    # address 29 = 11101 then 31 = 11111, both reads with D held low
    cycles = pattern.pattern_cycles()
    found = sources(pattern.stimulus(cycles))
    index = next(i for i in range(69, len(cycles) - 1) if cycles[i].address == 29)
    low_data = {f"D{bit}": 0 for bit in range(BITS)}
    assert levels_at_edge(found, index) == {"CE": 1, "WE": 0, "A4": 1, "A3": 1, "A2": 1, "A1": 0, "A0": 1, **low_data}
    assert levels_at_edge(found, index + 1) == {"CE": 1, "WE": 0, "A4": 1, "A3": 1, "A2": 1, "A1": 1, "A0": 1,
                                                **low_data}


def test_inputs_fall_idle_after_the_last_cycle():
    cycles = pattern.pattern_cycles()
    found = sources(pattern.stimulus(cycles))
    assert set(levels_at_edge(found, len(cycles)).values()) == {0}
