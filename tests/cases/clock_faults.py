"""Deliberate test bugs: two wrong clock timings that the ideal benches must reject.
Each is the design's clock with one edge moved; neither is a timing the design uses."""

from dataclasses import dataclass

from nundrift import netlist


@dataclass(frozen=True)
class EarlyE(netlist.Clock):
    """Every rise of e comes `shift` earlier; at 19 ns it starts 2 ns before 1a or 2a starts to fall."""
    shift: float = 19e-9

    def pulses(self):
        found = super().pulses()
        rise, fall, repeat = found["pe"]
        found["pe"] = (rise - self.shift, fall, repeat)
        # o ends as early, so the fault is not also an e/o overlap
        rise, fall, repeat = found["po"]
        found["po"] = (rise, min(fall, self.period / 2 - self.shift - 2 * self.edge), repeat)
        return found


@dataclass(frozen=True)
class OverlapEO(netlist.Clock):
    """e stays high `late` after o has risen."""
    late: float = 3e-9

    def pulses(self):
        found = super().pulses()
        rise, _, repeat = found["pe"]
        o_rise = found["po"][0]
        found["pe"] = (rise, o_rise + self.late, repeat)
        return found
