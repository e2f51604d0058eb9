"""Timing of the four-phase clock generator from an ngspice wrdata file."""

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass, field

from .spice import SpiceError, read_wrdata

PHASES = {"1": "p1", "1a": "p1a", "2": "p2", "2a": "p2a", "e": "pe", "o": "po"}
PAIRS = (("1", "2"), ("1", "2a"), ("1a", "2"), ("1a", "2a"), ("e", "o"))
SEQUENCE = (("1e", {"1", "1a", "e"}), ("1o", {"1", "1a", "o"}),
            ("2e", {"2", "2a", "e"}), ("2o", {"2", "2a", "o"}))
COLUMNS = ("time", "v(clk)", *(f"v({net}{suffix})" for net in PHASES.values() for suffix in ("", "_b")))
LOW, HIGH = 0.1, 0.9
MINIMUM_QUARTERS = 8
NS = 1e9


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Interval:
    start: float
    end: float
    start_real: bool = True
    end_real: bool = True


@dataclass
class Timing:
    nonoverlap_ns: float
    nonoverlap_pair: tuple
    e_order_ns: float
    gap_ns: float
    advance_ns: float
    sequence_errors: int
    quarters: int
    states: list = field(default_factory=list)

    def lines(self):
        return [f"nonoverlap_ns = {self.nonoverlap_ns:.4f}",
                f"e_order_ns = {self.e_order_ns:.4f}",
                f"gap_ns = {self.gap_ns:.4f}",
                f"advance_ns = {self.advance_ns:.4f}",
                f"sequence_errors = {self.sequence_errors}",
                f"quarters = {self.quarters}",
                "least non-overlap between {} and {}".format(*self.nonoverlap_pair)]


def supply(given, environment):
    """VDD from --vdd, else from SIGNOFF_VDD."""
    if given is None:
        text = environment.get("SIGNOFF_VDD")
        if text is None:
            raise TimingError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            given = float(text)
        except ValueError:
            raise TimingError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not (math.isfinite(given) and given > 0):
        raise TimingError(f"the supply voltage must be positive, not {given}")
    return given


def select(columns):
    lowered = {name.lower(): values for name, values in columns.items()}
    missing = [name for name in COLUMNS if name not in lowered]
    if missing:
        raise TimingError(f"no column {', '.join(missing)} in the wrdata file")

    length = len(lowered["time"])
    for name in COLUMNS:
        values = lowered[name]
        if len(values) != length:
            raise TimingError(f"column {name} has {len(values)} samples, and time has {length}")
        bad = next((index for index, value in enumerate(values) if not math.isfinite(value)), None)
        if bad is not None:
            raise TimingError(f"column {name} is not finite at sample {bad + 1}")

    times = lowered["time"]
    for index in range(1, length):
        if not times[index] > times[index - 1]:
            raise TimingError(f"time does not increase at sample {index + 1} "
                              f"({times[index]:g} s after {times[index - 1]:g} s)")
    return {name: lowered[name] for name in COLUMNS}


def clip(table, start):
    """Drops the samples before `start`, with the waveforms interpolated at it."""
    times = table["time"]
    if not math.isfinite(start):
        raise TimingError(f"the start time must be finite, not {start}")
    if start >= times[-1]:
        raise TimingError(f"no samples after the start at {start:g} s (the data end at {times[-1]:g} s)")
    if start <= times[0]:
        return table
    index = bisect.bisect_left(times, start)
    if times[index] == start:
        return {name: values[index:] for name, values in table.items()}
    fraction = (start - times[index - 1]) / (times[index] - times[index - 1])
    clipped = {name: [values[index - 1] + fraction * (values[index] - values[index - 1]), *values[index:]]
               for name, values in table.items()}
    clipped["time"][0] = start
    return clipped


def spans(times, values, level):
    """Intervals where the values are above `level`; those cut by the window have that end unknown."""
    found = []
    rise = (times[0], False) if values[0] > level else None
    for index in range(1, len(times)):
        before, after = values[index - 1] > level, values[index] > level
        if before == after:
            continue
        t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
        crossing = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if after:
            rise = (crossing, True)
        else:
            found.append(Interval(rise[0], crossing, rise[1], True))
            rise = None
    if rise:
        found.append(Interval(rise[0], times[-1], rise[1], False))
    return found


def union(first, second):
    merged = []
    for interval in sorted(first + second, key=lambda item: (item.start, item.start_real)):
        last = merged[-1] if merged else None
        if last is None or interval.start > last.end:
            merged.append(interval)
        elif interval.end > last.end or (interval.end == last.end and not interval.end_real):
            merged[-1] = Interval(last.start, interval.end, last.start_real, interval.end_real)
    return merged


def active_intervals(times, true, complement, vdd):
    """A phase is active while its NMOS (true net above 10 %) or its PMOS (complement below 90 %) may conduct."""
    return union(spans(times, true, LOW * vdd), spans(times, [-value for value in complement], -HIGH * vdd))


def separation(first, second):
    """Gap between two intervals, negative by the overlap; None when a window cut hides an end."""
    if first.end <= second.start:
        earlier, later = first, second
    elif second.end <= first.start:
        earlier, later = second, first
    else:
        return -(min(first.end, second.end) - max(first.start, second.start))
    if earlier.end_real and later.start_real:
        return later.start - earlier.end
    return None


def least_separation(first, second):
    starts = [interval.start for interval in second]
    ends = [interval.end for interval in second]
    found = []
    for interval in first:
        low = bisect.bisect_left(ends, interval.start)
        high = bisect.bisect_right(starts, interval.end)
        for other in second[max(low - 1, 0):high + 1]:
            value = separation(interval, other)
            if value is not None:
                found.append(value)
    return min(found, default=None)


def nearest(time, candidates, window):
    """Signed offset from `time` to the nearest candidate.

    Returns None when the window edge is nearer than the candidate found, because an edge
    just outside the window could then be the nearest one.
    """
    if not candidates:
        return None
    offset = min((candidate - time for candidate in candidates), key=abs)
    if abs(offset) > min(time - window[0], window[1] - time):
        return None
    return offset


def active_at(intervals, time):
    index = bisect.bisect_right([interval.start for interval in intervals], time) - 1
    return index >= 0 and intervals[index].end >= time


def state_name(active):
    for name, phases in SEQUENCE:
        if active == phases:
            return name
    return "+".join(sorted(active)) or "none"


def measure(columns, vdd, start=0.0):
    """Clock figures from wrdata columns, with everything before `start` dropped."""
    vdd = supply(vdd, {})
    table = clip(select(columns), start)
    times = table["time"]
    window = (times[0], times[-1])

    # active intervals by phase
    intervals = {phase: active_intervals(times, table[f"v({net})"], table[f"v({net}_b)"], vdd)
                 for phase, net in PHASES.items()}
    falls = {phase: [interval.end for interval in found if interval.end_real]
             for phase, found in intervals.items()}
    rises = {phase: [interval.start for interval in found if interval.start_real]
             for phase, found in intervals.items()}

    # clock quarters
    edges = [interval.start for interval in spans(times, table["v(clk)"], vdd / 2) if interval.start_real]
    quarters = list(zip(edges, edges[1:]))
    if len(quarters) < MINIMUM_QUARTERS:
        raise TimingError(f"only {len(quarters)} complete clock quarters after the start, "
                          f"at least {MINIMUM_QUARTERS} are needed")
    for phase in ("1", "1a", "2", "2a"):
        if not falls[phase]:
            raise TimingError(f"no fall of phase {phase} in the window")

    # non-overlap
    least = {}
    for pair in PAIRS:
        value = least_separation(intervals[pair[0]], intervals[pair[1]])
        if value is None:
            raise TimingError(f"no separation found between phases {pair[0]} and {pair[1]}")
        least[pair] = value
    pair = min(PAIRS, key=least.get)

    # e after 1a and 2a, seen from every fall of 1a and 2a and from every rise of e, so that a
    # stray rise of e ahead of a fall counts even where a later rise is nearer to that fall
    order = []
    for phase in ("1a", "2a"):
        found = [offset for offset in (nearest(fall, rises["e"], window) for fall in falls[phase])
                 if offset is not None]
        if not found:
            raise TimingError(f"no rise of e near a fall of phase {phase}")
        order += found
    advanced_falls = falls["1a"] + falls["2a"]
    order += [-offset for offset in (nearest(rise, advanced_falls, window) for rise in rises["e"])
              if offset is not None]

    # advance of 1a and 2a
    advances = []
    for phase, advanced in (("1", "1a"), ("2", "2a")):
        found = [-offset for offset in (nearest(fall, falls[advanced], window) for fall in falls[phase])
                 if offset is not None]
        if not found:
            raise TimingError(f"no fall of phase {advanced} near a fall of phase {phase}")
        advances += found

    # sequence
    states = []
    errors = 0
    for number, (begin, end) in enumerate(quarters):
        middle = (begin + end) / 2
        active = {phase for phase, found in intervals.items() if active_at(found, middle)}
        states.append(state_name(active))
        if active != SEQUENCE[number % 4][1]:
            errors += 1
    errors += sum(1 for value in advances if value <= 0)

    nonoverlap, e_order = least[pair] * NS, min(order) * NS
    return Timing(nonoverlap, pair, e_order, min(nonoverlap, e_order), min(advances) * NS, errors,
                  len(quarters), states)


def measure_file(path, vdd, start=0.0):
    try:
        columns = read_wrdata(path)
    except SpiceError as error:
        raise TimingError(str(error)) from None
    return measure(columns, vdd, start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clock_timing",
                                     description="Timing of the four-phase clock from a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--start", type=float, default=0.0, help="end of the reset in seconds")
    args = parser.parse_args(argv)

    # the sign-off tool reads exit status 2 as a broken check, so a crash must end there too
    try:
        timing = measure_file(args.file, supply(args.vdd, os.environ), args.start)
    except TimingError as error:
        print(f"clock_timing: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"clock_timing: crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(timing.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
