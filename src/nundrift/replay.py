"""The clock generator's phases replayed into the integrator benches: one steady period that the
deck benches/clk_drives_integrator.sp records, written as repeating PWL sources in place of the
ideal phases of benches/int_step.sp, and the step runs on both on the run folder's cells and
header; with --offset, benches/int_offset.sp on the replayed phases as well."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import kits, run_folder, spice, step_bench

BENCH = "int_step"
OFFSET = "int_offset"
# what the replayed offset run prints, and the names under which the post script passes it on
OFFSET_FIGURES = {"ota_gain": "ota_gain_g", "gamma": "gamma_g", "offset_ratio": "offset_ratio_g"}
# the input switches, which must be open wherever a deck moves vin
INPUT_PHASES = ("p1", "p1_b")
# the phases that set the quarter; 1a and 2a fall with o in the generator and 3 ns before it in
# the ideal phases, so theirs is not compared
QUARTER_PHASES = ("p1", "p1_b", "p2", "p2_b", "pe", "pe_b", "po", "po_b")
PHASES = ("p1", "p1_b", "p1a", "p1a_b", "p2", "p2_b", "p2a", "p2a_b", "pe", "pe_b", "po", "po_b")
# largest error of the compressed waveforms of both benches, which halves the replayed runs
# against 0.1 mV (Clock generator, Replay against the co-simulation, and Replay into the offset
# bench)
TOLERANCE = 1e-3
# The points of the twelve sources, from one record, fall within a fraction of a picosecond of
# each other at the edges, and ngspice cut its step to 1e-20 s there on the SKY130 OTA sized for
# matching at fast. Times go on a 1 ps grid, far under the edges of about 0.5 ns.
TIME_GRID = 1e-12
STEADY = 0.01
SLOPES = ("rise_slope", "fall_slope")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
PULSE = re.compile(r"^v\S*\s+(\S+)\s+0\s+pulse\s*\(([^)]*)\)", re.IGNORECASE)
READ = re.compile(r"\bfind\s+v\(vout\)\s+at\s*=\s*(\S+)", re.IGNORECASE)
ANY_READ = re.compile(r"\bfind\s+\S+\s+at\s*=\s*(\S+)", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
VIN_PWL = re.compile(r"^vvin\s+vin\s+0\s+pwl\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)


class ReplayError(ValueError):
    pass


def number(text, vdd=None):
    """A SPICE number with its scale suffix, or {vdd}."""
    if vdd is not None and text.strip().lower() == "{vdd}":
        return vdd
    match = NUMBER.match(text.strip())
    if not match:
        raise ReplayError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# ideal phases and read times of the step bench

def ideal_pulses(path, vdd):
    """The PULSE sources of the twelve phases in the step bench's phase file."""
    found = {}
    for line in run_folder.statements(Path(path).read_text()):
        match = PULSE.match(line)
        if match and match.group(1).lower() in PHASES:
            fields = match.group(2).replace(",", " ").split()
            if len(fields) != 7:
                raise ReplayError(f"{path}: the pulse of {match.group(1)} has {len(fields)} fields, not 7")
            found[match.group(1).lower()] = [number(field, vdd) for field in fields]
    missing = [name for name in PHASES if name not in found]
    if missing:
        raise ReplayError(f"{path} has no pulse source for {', '.join(missing)}")
    return found


def period_of(pulses):
    """The clock period: the longest of the pulses' periods, which all others divide."""
    period = max(pulse[6] for pulse in pulses.values())
    for name, pulse in pulses.items():
        ratio = period / pulse[6]
        if not pulse[6] > 0 or abs(ratio - round(ratio)) > 1e-9:
            raise ReplayError(f"the period of {name} ({pulse[6]:g} s) does not divide the clock period {period:g} s")
    return period


def ideal_end_of_2o(pulses, period):
    """Time within the period of the middle of the fall of o while phase 2 is active."""
    for name in ("po", "p2"):
        if not pulses[name][0] < pulses[name][1]:
            raise ReplayError(f"the ideal {name} does not pulse from low to high")
    _, _, delay, rise, fall, width, repeat = pulses["po"]
    falls = [delay + rise + width + fall / 2 + k * repeat for k in range(int(round(2 * period / repeat)) + 1)]
    _, _, delay, rise, fall, width, repeat = pulses["p2"]
    active = [(delay + rise / 2 + k * repeat, delay + rise + width + fall / 2 + k * repeat)
              for k in range(int(round(3 * period / repeat)) + 1)]
    inside = distinct([time % period for time in falls if any(start < time < end for start, end in active)], period)
    if len(inside) != 1:
        raise ReplayError(f"the ideal phases end 2o {len(inside)} times a period, not once")
    return inside[0]


def distinct(times, period, resolution=1e-12):
    """Points of the period that differ by more than `resolution`, around its end too."""
    found = []
    for time in times:
        if all(abs((time - other + period / 2) % period - period / 2) > resolution for other in found):
            found.append(time)
    return found


def read_instant(text, period):
    """Time within the period at which the step bench reads its output, the same in every read."""
    reads = [number(found) for found in READ.findall(text)]
    if not reads:
        raise ReplayError("the step bench reads v(vout) at no time")
    phases = distinct([read % period for read in reads], period)
    if len(phases) != 1:
        raise ReplayError(f"the step bench reads v(vout) at {len(phases)} different points of the period")
    return phases[0]


def run_end(text):
    """The stop time of the deck's longest transient run."""
    stops = [number(found) for found in TRAN.findall(text)]
    if not stops:
        raise ReplayError("the deck runs no transient")
    return max(stops)


def read_instants(text, period):
    """The points of the period at which the deck reads any vector in its runs; a read past the
    runs' end is a void measure, which fails by design, and not a read of the run."""
    end = run_end(text)
    reads = [number(found) for found in ANY_READ.findall(text)]
    reads = [read for read in reads if read <= end]
    if not reads:
        raise ReplayError("the deck reads no vector at a time inside its runs")
    return sorted(distinct([read % period for read in reads], period))


def input_moves(text, period):
    """The points of the period at which the deck's vin source, where it is a PWL, has a corner."""
    found = VIN_PWL.search(text)
    if not found:
        return []
    fields = found.group(1).replace(",", " ").split()
    if len(fields) % 2:
        raise ReplayError("the PWL of vvin has an odd number of fields")
    return distinct([number(field) % period for field in fields[0::2]], period)


def pulse_value(pulse, at):
    """A PULSE source's value at time `at` of its steady repetition, so that a pulse that runs
    past the end of its period is still on at the start of the next; a time before the first
    delay reads as the same point of a later period."""
    low, high, delay, rise, fall, width, repeat = pulse
    local = (at - delay) % repeat
    if local < rise:
        return low + (high - low) * local / rise
    if local < rise + width:
        return high
    if local < rise + width + fall:
        return high + (low - high) * (local - rise - width) / fall
    return low


# recorded phases

def read_phases(path):
    """The twelve phase waveforms of a wrdata file, with increasing time."""
    try:
        columns = spice.read_wrdata(path)
    except spice.SpiceError as error:
        raise ReplayError(str(error)) from None
    lowered = {name.lower(): values for name, values in columns.items()}
    wanted = ["time", *(f"v({name})" for name in PHASES)]
    missing = [name for name in wanted if name not in lowered]
    if missing:
        raise ReplayError(f"{path} has no column {', '.join(missing)}")
    table = {name: lowered[name] for name in wanted}
    for name, values in table.items():
        bad = next((index for index, value in enumerate(values) if not math.isfinite(value)), None)
        if bad is not None:
            raise ReplayError(f"{path}: column {name} is not finite at sample {bad + 1}")
    times = table["time"]
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise ReplayError(f"{path}: time does not increase at sample {index + 1}")
    return table


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    if not times[low] <= at <= times[high]:
        raise ReplayError(f"{at:g} s lies outside the recorded {times[low]:g} to {times[high]:g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def crossings(times, values, level, falling):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def last_period(table, period):
    """The last whole period of the record, checked to be steady at its ends."""
    times = table["time"]
    end = times[-1]
    start = end - period
    if times[0] > start + 1e-15:
        raise ReplayError(f"the record spans {end - times[0]:g} s, less than the period {period:g} s")
    first = next(index for index, time in enumerate(times) if time > start)
    window = {"time": [start, *times[first:]]}
    for name, values in table.items():
        if name == "time":
            continue
        window[name] = [interpolate(times, values, start), *values[first:]]
        if abs(window[name][-1] - window[name][0]) > STEADY:
            raise ReplayError(f"{name} differs by {abs(window[name][-1] - window[name][0]):.3g} V between the "
                              f"ends of the recorded period; it is not steady there")
    return window


def generator_end_of_2o(window, vdd):
    """Time of the middle of the generator's fall of o while 2 is active."""
    times = window["time"]
    falls = [time for time in crossings(times, window["v(po)"], vdd / 2, falling=True)
             if interpolate(times, window["v(p2)"], time) > vdd / 2]
    if len(falls) != 1:
        raise ReplayError(f"the recorded period ends 2o {len(falls)} times, not once")
    return falls[0]


def rotate(window, period, shift):
    """One period of each phase from `shift` on, the record repeated, with times from zero."""
    times = window["time"]
    start = times[0]
    offset = start + (shift - start) % period
    # two copies of the period, the second starting where the first began
    twice_times = [*times[:-1], *(time + period for time in times)]
    inside = [index for index, time in enumerate(twice_times) if offset < time < offset + period]
    rotated = {}
    for name, values in window.items():
        if name == "time":
            continue
        twice = [*values[:-1], *values]
        value = interpolate(twice_times, twice, offset)
        points = [(0.0, value)]
        points += [(twice_times[index] - offset, twice[index]) for index in inside]
        points.append((period, value))
        rotated[name[2:-1]] = points
    return rotated


def compress(points, tolerance=TOLERANCE):
    """Drops the points that a straight line between the kept ones reproduces within `tolerance`:
    from each kept point, the reach extends while one line can pass every point on the way."""
    if len(points) <= 2:
        return list(points)
    kept = [points[0]]
    anchor = points[0]
    low, high = -math.inf, math.inf
    previous = points[1]
    for point in points[1:]:
        step = point[0] - anchor[0]
        slope = (point[1] - anchor[1]) / step
        if low <= slope <= high:
            low = max(low, (point[1] - tolerance - anchor[1]) / step)
            high = min(high, (point[1] + tolerance - anchor[1]) / step)
            previous = point
            continue
        kept.append(previous)
        anchor = previous
        step = point[0] - anchor[0]
        low = (point[1] - tolerance - anchor[1]) / step
        high = (point[1] + tolerance - anchor[1]) / step
        previous = point
    if kept[-1] != points[-1]:
        kept.append(points[-1])
    return kept


def on_grid(points, grid=TIME_GRID):
    """The points with their times on the grid, the later of two that meet dropped; the last point
    keeps its own time."""
    snapped = []
    for index, (time, value) in enumerate(points):
        if index < len(points) - 1:
            time = round(time / grid) * grid
        if snapped and time - snapped[-1][0] < grid / 2:
            if index < len(points) - 1:
                continue
            snapped.pop()
        snapped.append((time, value))
    return snapped


def pwl_lines(rotated, tolerance=TOLERANCE):
    """PWL sources of the phases that repeat their period from time zero, and their points."""
    lines = []
    count = 0
    for name in PHASES:
        points = on_grid(compress(rotated[name], tolerance))
        count += len(points)
        pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {' '.join(pairs[index:index + 6])}" for index in range(0, len(pairs), 6)]
        lines.append("+ ) r=0")
    return lines, count


# decks

def phase_include(deck, header, folder):
    """The one .include of the deck whose file holds the twelve phase sources."""
    found = []
    for line in deck.splitlines():
        if line in header:
            continue
        path = run_folder.include_path(line, folder)
        if path is None or path.name == run_folder.CELLS or not path.is_file():
            continue
        nets = {match.group(1).lower() for match in map(PULSE.match, run_folder.statements(path.read_text()))
                if match}
        if set(PHASES) <= nets:
            found.append((line, path))
    if len(found) != 1:
        raise ReplayError(f"the step deck has {len(found)} includes of the twelve ideal phases, and one is needed")
    return found[0]


def decks(root, folder, models, record, own=(), bench=BENCH):
    """The ideal-phase deck of `bench` and its replay, from the run folder, and what the replay
    took; `own` are the project's files that the header may load besides the kit's models. The
    step bench reads its output at one point of the period, which the replay puts in 2o; every
    read of any bench finds each replayed phase at a rail, and 1, 2, e and o and their
    complements in the state of the ideal phase (QUARTER_PHASES)."""
    header = run_folder.read_header(folder, models, own)
    vdd = run_folder.supply(header, Path(folder) / run_folder.RUN)
    cells = (Path(folder) / run_folder.CELLS).resolve()
    ideal = run_folder.compose(root, bench, header, [cells])
    line, path = phase_include(ideal, header, folder)
    pulses = ideal_pulses(path, vdd)
    period = period_of(pulses)
    read = read_instant(ideal, period) if bench == BENCH else None
    ideal_end = ideal_end_of_2o(pulses, period)

    window = last_period(read_phases(record), period)
    shift = generator_end_of_2o(window, vdd) - ideal_end
    rotated = rotate(window, period, shift)
    if read is not None:
        check_read(rotated, read, vdd)
    check_states(rotated, pulses, read_instants(ideal, period), vdd, bench)
    check_input_open(rotated, input_moves(ideal, period), vdd, bench)
    sources, points = pwl_lines(rotated)
    replay = ideal.replace(line, "\n".join(["* the clock generator's phases, one recorded period repeated",
                                            *sources]), 1)
    for deck in (ideal, replay):
        run_folder.check_cells(deck, header, folder)
    lag = (shift + period / 2) % period - period / 2
    return ideal, replay, {"period": period, "read": read, "lag": lag, "points": points}


def replayed_value(points, at):
    return interpolate([point[0] for point in points], [point[1] for point in points], at)


def check_states(rotated, pulses, reads, vdd, bench):
    """At each read of the deck every replayed phase lies within 10 % of a rail, and the phases
    of the quarter on the rail of the ideal phase there, so that the read falls in the same
    quarter."""
    for at in reads:
        for name in PHASES:
            value = replayed_value(rotated[name], at)
            if 0.1 * vdd < value < 0.9 * vdd:
                raise ReplayError(f"{name} is at {value:.3g} V, between its rails, where {bench} reads "
                                  f"({at * 1e9:.3f} ns into the period)")
            if name in QUARTER_PHASES and (value > vdd / 2) != (pulse_value(pulses[name], at) > vdd / 2):
                raise ReplayError(f"the replayed {name} is {'on' if value > vdd / 2 else 'off'} where {bench} "
                                  f"reads ({at * 1e9:.3f} ns into the period), and the ideal one is not")


def check_input_open(rotated, moves, vdd, bench):
    """Where the deck moves vin, the replayed input switches are open."""
    for at in moves:
        for name in INPUT_PHASES:
            value = replayed_value(rotated[name], at)
            closed = value > 0.1 * vdd if not name.endswith("_b") else value < 0.9 * vdd
            if closed:
                raise ReplayError(f"the replayed {name} is at {value:.3g} V where {bench} moves vin "
                                  f"({at * 1e9:.3f} ns into the period), so an input switch conducts")


def check_read(rotated, read, vdd):
    """At the bench's read the replayed 2o must be on and no phase between its rails."""
    for name, points in rotated.items():
        value = interpolate([point[0] for point in points], [point[1] for point in points], read)
        if 0.1 * vdd < value < 0.9 * vdd:
            raise ReplayError(f"{name} is at {value:.3g} V, between its rails, where the step bench reads")
        if name == "po" and value < 0.9 * vdd:
            raise ReplayError("the replayed o is off where the step bench reads, so the read is not in 2o")


def changes(ideal, replay):
    """Changes of the slopes and the increment in per cent, the larger slope change as the figure."""
    for name in SLOPES:
        if ideal[name] == 0:
            raise ReplayError(f"the ideal-phase {name} is zero")
    increment, replayed = ideal["rise_slope"] - ideal["fall_slope"], replay["rise_slope"] - replay["fall_slope"]
    if increment == 0:
        raise ReplayError("the ideal-phase slopes are equal, so the increment is zero")
    found = {f"{name[:4]}_change_pct": abs(replay[name] / ideal[name] - 1) * 100 for name in SLOPES}
    found["slope_change_pct"] = max(found["rise_change_pct"], found["fall_change_pct"])
    found["increment_change_pct"] = abs(replayed / increment - 1) * 100
    return found


def run_offset(replay, folder, timeout=1800):
    """The offset bench on the replayed phases, its figures under the names of OFFSET_FIGURES."""
    result = spice.run(replay, Path(folder) / f"{OFFSET}_replay", name=f"{OFFSET}_replay", timeout=timeout,
                       spiceinit=False)
    figures = result.figures(list(OFFSET_FIGURES))
    return {OFFSET_FIGURES[name]: value for name, value in figures.items()}


def run(ideal, replay, folder, timeout=1800):
    slopes = []
    for name, deck in ((BENCH, ideal), (f"{BENCH}_replay", replay)):
        result = spice.run(deck, Path(folder) / name, name=name, timeout=timeout, spiceinit=False)
        slopes.append(result.figures(list(SLOPES)))
    figures = {"rise_slope": slopes[0]["rise_slope"], "fall_slope": slopes[0]["fall_slope"],
               "rise_slope_g": slopes[1]["rise_slope"], "fall_slope_g": slopes[1]["fall_slope"],
               **changes(*slopes)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nundrift.replay")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--offset", action="store_true",
                        help="also run the offset bench on the replayed phases")
    parser.add_argument("record", help="wrdata file of the twelve phases of the deck's run")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        folder = run_folder.folder_from(os.environ)
        own = [step_bench.settings(kit, Path.cwd())]
        ideal, replay, taken = decks(Path.cwd(), folder, kit.model_folder(), Path(args.record), own=own)
        offset = None
        if args.offset:
            _, offset, _ = decks(Path.cwd(), folder, kit.model_folder(), Path(args.record), own=own, bench=OFFSET)
        figures = run(ideal, replay, folder)
        if offset is not None:
            figures.update(run_offset(offset, folder))
    except (kits.UnknownKit, FileNotFoundError, run_folder.RunFolderError, ReplayError,
            spice.SpiceError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 2
    print(f"replay_points = {taken['points']}")
    print(f"clock_lag_ns = {taken['lag'] * 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
