"""Piecewise-linear clock waveforms written as ngspice wrdata files (wr_singlescale, wr_vecnames)."""

from bisect import bisect_right

NETS = ("p1", "p1a", "p2", "p2a", "pe", "po")


def clock_pulses(clock, periods):
    """Start of the rising and of the falling edge of every pulse of every net, from time 0.
    clk rises at the start of every quarter."""
    end = periods * clock.period
    found = {}
    for name, (rise, fall, repeat) in clock.pulses().items():
        shifts = (number * repeat for number in range(-1, round(end / repeat) + 1))
        found[name] = [(rise + shift, fall + shift) for shift in shifts
                       if fall + shift + clock.edge > 0 and rise + shift < end]
    quarter = clock.period / 4
    found["clk"] = [(number * quarter, (number + 0.5) * quarter) for number in range(4 * periods)]
    return found


def moved(pulses, net, rise=0.0, fall=0.0, which=None):
    """The pulses with the edges of `net` moved, only those numbered in `which` if given."""
    found = dict(pulses)
    found[net] = [(start + rise, stop + fall) if which is None or number in which else (start, stop)
                  for number, (start, stop) in enumerate(pulses[net])]
    return found


def shape(pulses, vdd, edge):
    points = []
    for rise, fall in pulses:
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def level(points, time):
    if not points:
        return 0.0
    if time <= points[0][0]:
        return points[0][1]
    if time >= points[-1][0]:
        return points[-1][1]
    index = bisect_right([point[0] for point in points], time)
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def write(path, pulses, end, vdd=1.8, edge=1e-9, complements=None, skip=()):
    """Writes every net and its complement up to `end`. A complement is the inverse of its net
    unless `complements` gives its own low pulses. The columns are not in the usual order, and
    v(rst) is an extra one."""
    complements = complements or {}
    waves = {}
    for net in NETS:
        waves[f"v({net}_b)"] = [(time, vdd - value)
                                for time, value in shape(complements.get(f"{net}_b", pulses[net]), vdd, edge)]
        waves[f"v({net})"] = shape(pulses[net], vdd, edge)
    waves["v(clk)"] = shape(pulses["clk"], vdd, edge)
    waves["v(rst)"] = []
    names = [name for name in waves if name not in skip]

    # breakpoints on a femtosecond grid, so two that differ by rounding do not print as one time
    times = sorted({0.0, end} | {round(time, 15) for wave in waves.values() for time, _ in wave if 0 < time < end})
    lines = [" time " + " ".join(names)]
    for time in times:
        lines.append(" ".join(f"{value:.15e}" for value in [time, *(level(waves[name], time) for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path
