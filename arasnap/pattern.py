"""Checkerboard pattern vectors for the macro and the checker of their reads."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from arasnap.spice import BenchError, crossings, read_wrdata

PERIOD = 20e-9
EDGE = 100e-12
SAMPLE_LEAD = 0.5e-9
SOURCE_OHMS = 200
SETTLE_CYCLES = 1

# Q levels at the sample, as fractions of VDD
LOW = 0.1
HIGH = 0.9

ROWS = 16
BITS = 8
ADDRESSES = 32
REAL_COLUMN = 15
REAL_ROW = 15
EVEN_WORD = 2 * REAL_ROW
ODD_WORD = 2 * REAL_ROW + 1

# Alternate bits, so a reversed bit order or two neighbours crossed on Q read wrong.
UNEQUAL_WORD = 0x55

INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(BITS)]
WAVE_COLUMNS = ["time", "v(clk)"] + [f"v(q{i})" for i in range(BITS)] + ["v(vdd)"]


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Start:
    """Supply ramp (None for full supply from the first point), reset release, first edge, and
    how long before each rising edge the inputs change."""
    supply_ramp: tuple
    reset_release: float
    first_edge: float
    input_lead: float


# The pattern deck sets every real cell from the bench and solves its operating point at full
# supply with RST_N low, so it needs no ramp. Its inputs change just after the falling clock
# edge, since a change of their own 5 ns later cost about 13 time points a cycle. Changing
# them on the falling edge itself stopped the run at ss, 1.08 V, 85 C with "timestep too
# small". The power deck keeps its ramp and the 5 ns set-up.
INPUT_DELAY_AFTER_FALL = 0.5e-9
PATTERN_START = Start(None, 2e-9, 20e-9, PERIOD / 2 - INPUT_DELAY_AFTER_FALL)
POWER_START = Start((5e-9, 45e-9), 60e-9, 80e-9, 5e-9)
FIRST_EDGE = PATTERN_START.first_edge


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int
    checked_bits: tuple

    @property
    def row(self):
        return self.address >> 1


def cell_value(row, column, inverse):
    return ((row + column) % 2) ^ int(inverse)


def word_value(address, inverse):
    row, leg = address >> 1, address & 1
    return sum(cell_value(row, 2 * bit + leg, inverse) << bit for bit in range(BITS))


def real_bits(address):
    """Bits of a word that sit on simulated cells (row 15, or column 15)."""
    row, leg = address >> 1, address & 1
    if row == REAL_ROW:
        return tuple(range(BITS))
    if 2 * (BITS - 1) + leg == REAL_COLUMN:
        return (BITS - 1,)
    return ()


def real_addresses():
    return [a for a in range(ADDRESSES) if real_bits(a)]


def column_addresses():
    """Words whose only real bit is bit 7, in row order."""
    return [a for a in real_addresses() if a >> 1 != REAL_ROW]


def write_phase(contents):
    return [Cycle(True, a, contents[a], ()) for a in real_addresses() if a in contents]


def read(address, contents, checked=True):
    return Cycle(False, address, contents[address], real_bits(address) if checked else ())


def pattern_cycles():
    """Checkerboard, inverse, then an unequal word on row 15."""
    # Q keeps the last word read, so each checked read must follow one of the opposite value
    # on the bits it checks. Reads of column 15 leave bits 0 to 6 of Q unknown, so we read
    # row 15 while Q still holds a known word (0 from reset), or after an unchecked read.
    cycles = []

    # checkerboard
    checkerboard = {a: word_value(a, False) for a in real_addresses()}
    cycles += write_phase(checkerboard)
    cycles += [read(EVEN_WORD, checkerboard), read(ODD_WORD, checkerboard)]
    cycles += [read(a, checkerboard) for a in column_addresses()]

    # inverse
    inverse = {a: word_value(a, True) for a in real_addresses()}
    cycles += write_phase(inverse)
    cycles += [read(ODD_WORD, inverse, checked=False)]
    cycles += [read(EVEN_WORD, inverse), read(ODD_WORD, inverse)]
    cycles += [read(a, inverse) for a in column_addresses()]

    # unequal word and its complement
    unequal = {EVEN_WORD: UNEQUAL_WORD, ODD_WORD: UNEQUAL_WORD ^ ((1 << BITS) - 1)}
    cycles += write_phase(unequal)

    # Row 14 right before row 15, with opposite data in column 15, so a row address that
    # settles after WLEN opens the wrong row and reads bit 7 wrong.
    cycles += [read(ODD_WORD - 2, inverse, checked=False), Cycle(False, ODD_WORD, unequal[ODD_WORD], (BITS - 1,))]
    cycles += [read(EVEN_WORD, unequal), read(ODD_WORD, unequal)]
    return cycles


def power_cycles(reads=6):
    """Row 15 written with the checkerboard, then read at addresses 30 and 31 in turn."""
    cycles = [Cycle(True, a, word_value(a, False), ()) for a in (EVEN_WORD, ODD_WORD)]
    for index in range(reads):
        address = EVEN_WORD + index % 2
        cycles.append(Cycle(False, address, word_value(address, False), real_bits(address)))
    return cycles


def unmoved_bits(cycles):
    """Checked bits whose previous read did not leave the opposite value on Q.

    Q is 0 after reset. A read sets the bits on real cells and leaves the others unknown,
    since the load positions of the array hold no data.
    """
    held = {bit: 0 for bit in range(BITS)}
    unmoved = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        for bit in cycle.checked_bits:
            if held[bit] != 1 - ((cycle.data >> bit) & 1):
                unmoved.append((index, bit))
        real = real_bits(cycle.address)
        held = {bit: (cycle.data >> bit) & 1 if bit in real else None for bit in range(BITS)}
    return unmoved


def edge_time(index, start=PATTERN_START):
    return start.first_edge + index * PERIOD


def input_levels(cycle):
    levels = {"CE": 1, "WE": int(cycle.write)}
    for i in range(5):
        levels[f"A{i}"] = (cycle.address >> i) & 1
    for i in range(BITS):
        levels[f"D{i}"] = (cycle.data >> i) & 1 if cycle.write else 0
    return levels


def pwl(points):
    """PWL text from (time, level) steps, each level reached after one EDGE."""
    text = ["0 0"]
    level = 0
    for time, value in points:
        if value == level:
            continue
        start = "{vdd}" if level else "0"
        end = "{vdd}" if value else "0"
        text.append(f"{time:.4e} {start} {time + EDGE:.4e} {end}")
        level = value
    return "\n+ ".join(" ".join(text[i:i + 4]) for i in range(0, len(text), 4))


def stimulus(cycles, settle=SETTLE_CYCLES, start=PATTERN_START):
    """SPICE sources for CLK, RST_N and the inputs, each through SOURCE_OHMS.

    RST_N is held low from the first point, through the supply ramp if there is one, and
    released before the first input change. Inputs change start.input_lead ahead of each
    rising edge, at the earliest as CLK falls.
    """
    def edge(index):
        return edge_time(index, start)

    end = edge(len(cycles) + settle)
    if start.supply_ramp:
        supply = f"Vsupply vdd 0 PWL(0 0 {start.supply_ramp[0]:.4e} 0 {start.supply_ramp[1]:.4e} {{vdd}})"
    else:
        supply = "Vsupply vdd 0 {vdd}"
    lines = [
        "* Generated by python3 -m arasnap.pattern; do not edit",
        supply,
        f"Vrst_n rst_n_src 0 PWL({pwl([(start.reset_release, 1)])})",
    ]

    clock = []
    for index in range(len(cycles) + settle):
        clock += [(edge(index), 1), (edge(index) + PERIOD / 2, 0)]
    lines.append(f"Vclk clk_src 0 PWL({pwl(clock)})")

    steps = {name: [] for name in INPUTS}
    for index, cycle in enumerate(cycles):
        levels = input_levels(cycle)
        for name in INPUTS:
            steps[name].append((edge(index) - start.input_lead, levels[name]))
    idle = edge(len(cycles)) - start.input_lead
    for name in INPUTS:
        steps[name].append((idle, 0))
        lines.append(f"V{name.lower()} {name.lower()}_src 0 PWL({pwl(steps[name])})")

    for name in ["clk", "rst_n"] + [n.lower() for n in INPUTS]:
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")
    lines.append(f".param tstop={end:.4e}")
    return "\n".join(lines) + "\n"


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise PatternError(f"no waveform file {path}")
    try:
        wave = read_wrdata(path, WAVE_COLUMNS[1:])
    except BenchError as error:
        raise PatternError(str(error)) from None
    if list(wave) != WAVE_COLUMNS:
        raise PatternError(f"{path}: columns {list(wave)}, expected {WAVE_COLUMNS}")
    if np.any(np.diff(wave["time"]) <= 0):
        raise PatternError(f"{path}: time does not increase")
    return wave


def check(wave, cycles):
    """Bit errors over every checked read, every write and idle cycle, and the slowest clock-to-Q.

    A checked bit is an error unless Q crossed VDD/2 towards the written value after the
    clock edge of its read and sits beyond 10 % of either rail at the sample. The access
    is taken at the last crossing, so an early glitch does not shorten it. Through a write
    or an idle cycle, from its clock edge to the next, every bit of Q must stay beyond 10 %
    of the rail that it held at the edge (the idle cycles up to their sample time).
    """
    unmoved = unmoved_bits(cycles)
    if unmoved:
        index, bit = unmoved[0]
        raise PatternError(f"cycle {index} reads q{bit} after a read that left the same value, so Q need not move")

    time = wave["time"]
    needed = edge_time(len(cycles) + SETTLE_CYCLES) - SAMPLE_LEAD
    if time[-1] < needed:
        raise PatternError(f"waveform ends at {time[-1]:.3e} s, before the end of the last cycle at {needed:.3e} s")

    def level_at(name, when):
        return float(np.interp(when, time, wave[name]))

    vdd = level_at("v(vdd)", FIRST_EDGE)
    if vdd <= 0:
        raise PatternError(f"supply is {vdd:.3f} V at the first edge")
    half = vdd / 2
    errors = 0
    misses = []

    # reset
    first_read = next(i for i, c in enumerate(cycles) if not c.write)
    for bit in range(BITS):
        for when in (FIRST_EDGE - SAMPLE_LEAD, edge_time(first_read) - SAMPLE_LEAD):
            if level_at(f"v(q{bit})", when) > LOW * vdd:
                errors += 1
                misses.append(f"q{bit} not cleared by reset at {when * 1e9:.1f} ns")

    # reads
    access = []
    for index, cycle in enumerate(cycles):
        if cycle.write or not cycle.checked_bits:
            continue
        sample = edge_time(index + 1) - SAMPLE_LEAD
        clock = [t for t, rising in crossings(time, wave["v(clk)"], half, edge_time(index) - 2 * EDGE, sample) if rising]
        if not clock:
            raise PatternError(f"no clock edge for cycle {index}")
        edge = clock[0]
        where = f"cycle {index} address {cycle.address} q"
        for bit in cycle.checked_bits:
            expected = (cycle.data >> bit) & 1
            level = level_at(f"v(q{bit})", sample)
            moves = crossings(time, wave[f"v(q{bit})"], half, edge, sample)
            if expected and level < HIGH * vdd or not expected and level > LOW * vdd:
                errors += 1
                misses.append(f"{where}{bit} at {level:.3f} V, wrote {expected}")
            elif not moves:
                errors += 1
                misses.append(f"{where}{bit} did not move in its cycle, wrote {expected}")
            else:
                access.append(moves[-1][0] - edge)
    # writes and idle cycles
    for index in range(len(cycles) + SETTLE_CYCLES):
        if index < len(cycles) and not cycles[index].write:
            continue
        # the idle cycles are the last of the run, so they are read up to the sample time
        kind = "write" if index < len(cycles) else "idle"
        start, stop = edge_time(index), edge_time(index + 1) - (SAMPLE_LEAD if kind == "idle" else 0)
        inside = (time > start) & (time < stop)
        for bit in range(BITS):
            name = f"v(q{bit})"
            levels = np.concatenate(([level_at(name, start)], wave[name][inside], [level_at(name, stop)]))
            held = levels[0]
            if held > HIGH * vdd:
                moved = levels.min() <= HIGH * vdd
            elif held < LOW * vdd:
                moved = levels.max() >= LOW * vdd
            else:
                moved = True
            if moved:
                errors += 1
                misses.append(f"cycle {index} ({kind}) q{bit} did not hold: {held:.3f} V at the edge, "
                              f"{levels.min():.3f} to {levels.max():.3f} V in the cycle")

    if not access:
        raise PatternError("no read moved Q, so the access time is unknown")
    return errors, max(access), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arasnap.pattern")
    sub = parser.add_subparsers(dest="command", required=True)
    vectors = sub.add_parser("vectors", help="write the stimulus")
    vectors.add_argument("kind", choices=["pattern", "power"])
    vectors.add_argument("output")
    checker = sub.add_parser("check", help="count bit errors in a pattern run")
    checker.add_argument("waveform", nargs="?")
    args = parser.parse_args(argv)

    if args.command == "vectors":
        if args.kind == "pattern":
            text = stimulus(pattern_cycles())
        else:
            text = stimulus(power_cycles(), start=POWER_START)
        with open(args.output, "w") as handle:
            handle.write(text)
        return 0

    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pattern.out")
    try:
        errors, access, misses = check(read_waveform(path), pattern_cycles())
    except PatternError as error:
        print(f"pattern check failed: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(line, file=sys.stderr)
    print(f"errors = {errors}")
    print(f"access_ns = {access * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
