"""OTA sizing from gm/ID tables, checked by the AC testbench at every corner."""

import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import equations, gmid, netlist, ota, reconstruction, spice

BENCH = Path(__file__).resolve().parents[2] / "benches" / "ota_ac.sp"
BENCH_FIGURES = ("dc_gain_db", "gain_low_db", "gain_high_db", "gain_low_150mv_db", "gain_high_150mv_db", "pm_deg",
                 "pm_light_deg", "ugf_hz", "cp_ff", "supply_ua", "settle_rise_us", "settle_fall_us")
CORNER_NAMES = ("tt", "slow", "fast")

REFERENCE = 2e-6
BRANCH = 1e-6
LOAD = 10e-12
UGF_AIM = 1.0e6
SLEW_AIM = 0.8e6
# bench figures of the gain at the two ends of the output range
RANGE_FIGURES = ("gain_low_db", "gain_high_db")
# folding sources carry the tail current and this much more, so that one side keeps
# its cascode on while the whole tail current flows in the other
FOLD_SPARE = 1e-6

# targets
GAIN_MIN_DB = 40.0
GAIN_AIM_DB = 43.0
GAIN_MAX_DB = 52.0
CP_MAX_FF = 30.0
CP_WIRING_FF = 10.0
SUPPLY_MAX_UA = 25.0
SUPPLY_AIM_UA = 22.0
PM_MIN_DEG = 60.0
UGF_MIN_HZ = 0.5e6
SETTLE_MAX_US = 1.9
# The target is an input-referred random offset sigma of 5 mV over 20 mismatch samples at tt.
# The sigma of 20 samples spreads by about 1/sqrt(38), 16 %, so the estimate aims two of
# those spreads under the target.
OFFSET_MAX_MV = 5.0
OFFSET_AIM_MV = 3.75
# the folding node may swing at most this many times the input, so that the
# Miller part of Cp across the input drain stays small
FOLD_SWING_MAX = 4.0

# headroom left across the folding sources and the bottom mirror by the cascode bias
PSOURCE_HEADROOM = 0.35
MIRROR_HEADROOM = 0.3

CASCODE_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
MIRROR_LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
ATTEMPTS = 3


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    kind: str
    finger: float
    l: float
    gm_id: float


ROLES = {
    "reference": Role("n", 1.0, 1.0, 18.0),
    "pair": Role("n", 2.0, 0.5, 18.0),
    "psource": Role("p", 1.0, 0.5, 12.0),
    "pcascode": Role("p", 2.0, 0.0, 12.0),
    "ncascode": Role("n", 1.0, 0.0, 20.0),
    "mirror": Role("n", 1.0, 0.0, 12.0),
}


TUNED = ("ROLES", "CASCODE_LENGTHS", "MIRROR_LENGTHS", "PSOURCE_HEADROOM", "MIRROR_HEADROOM", "GAIN_AIM_DB",
         "GAIN_MAX_DB", "FOLD_SWING_MAX", "SLEW_AIM", "RANGE_FIGURES")


def setting(kit, name):
    """A sizing setting, from the kit's OTA_SETTINGS where it gives one (the default for no kit)."""
    if name not in TUNED:
        raise SizingError(f"'{name}' is not a sizing setting that a kit can tune")
    value = getattr(kit, "OTA_SETTINGS", {}).get(name, globals()[name])
    if name == "ROLES":
        # a kit gives its roles as plain (kind, finger, l, gm/ID) tuples
        try:
            value = {role: one if isinstance(one, Role) else Role(*one) for role, one in value.items()}
        except TypeError as error:
            raise SizingError(f"kit {getattr(kit, 'NAME', kit)}: bad OTA roles: {error}") from None
        missing = set(ROLES) - set(value)
        if missing:
            raise SizingError(f"kit {getattr(kit, 'NAME', kit)} gives no OTA role {', '.join(sorted(missing))}")
    return value


@dataclass(frozen=True)
class Plan:
    pair_current: float
    tail_units: int
    cascode_length: tuple  # (pcascode, ncascode, mirror) in um

    @property
    def tail_current(self):
        return 2 * self.pair_current

    @property
    def psource_current(self):
        return self.tail_current + FOLD_SPARE

    @property
    def cascode_current(self):
        return self.psource_current - self.pair_current

    @property
    def supply_estimate(self):
        return 2 * self.psource_current + 3 * BRANCH


def size_ota(kit, run_folder):
    """Sizes the OTA for the kit and returns (sizes, figures)."""
    corners = kit_corners(kit)
    run_folder = Path(run_folder)
    tables = gmid.build(kit, run_folder / "gmid", corners)

    pair_current = pair_bias(kit, tables)
    offsets = {corner: 0.0 for corner in corners}
    tried = []
    for attempt in range(ATTEMPTS):
        lengths = pick_lengths(kit, tables, pair_current, offsets)
        if lengths in tried:
            break
        tried.append(lengths)
        plan = Plan(pair_current, round(2 * pair_current / BRANCH), lengths)
        sizes = devices(kit, tables, plan)
        estimated = {corner: estimate_gain_db(tables, sizes, plan, corner) for corner in corners}
        results = check(kit, sizes, run_folder / f"check{attempt + 1}")
        missed = unmet(results, kit)
        if not missed:
            offset = offset_estimate(kit, tables, sizes, plan) if estimates_offset(kit) else None
            return sizes, figures(results, estimated, offset)
        offsets = {corner: results[corner]["dc_gain_db"] - estimated[corner] for corner in corners}
    raise SizingError("no sizing met the OTA targets; last check: " + "; ".join(missed))


def kit_corners(kit):
    corners = getattr(kit, "CORNERS", None)
    if not isinstance(corners, dict) or set(corners) != set(CORNER_NAMES):
        raise SizingError(f"kit {getattr(kit, 'NAME', kit)} must define the corners {', '.join(CORNER_NAMES)}")
    return CORNER_NAMES


# currents and widths

def pair_bias(kit, tables):
    """Current of one input device, in whole branch units for the tail.

    The tail must reach the unity-gain frequency aim and slew the heaviest load at the
    slew aim; the supply estimate must stay inside its aim.
    """
    role = setting(kit, "ROLES")["pair"]
    ugf = 2 * math.pi * UGF_AIM * LOAD / role.gm_id
    slew = setting(kit, "SLEW_AIM") * LOAD / 2
    units = max(2, math.ceil(2 * max(ugf, slew) / BRANCH - 1e-9))
    pair_current = units * BRANCH / 2
    supply = Plan(pair_current, units, ()).supply_estimate * 1e6
    if supply > SUPPLY_AIM_UA:
        raise SizingError(f"a pair current of {pair_current * 1e6:g} uA needs about {supply:.3g} uA of supply, "
                          f"over the aim of {SUPPLY_AIM_UA:g} uA")
    return pair_current


def fingers(tables, role, l, current, corner="tt", rounding=round):
    point = gmid.curve(tables, corner, role.kind, role.finger, l).at_gm_id(role.gm_id)
    return max(1, int(rounding(current / point["id_w"] / role.finger)))


def devices(kit, tables, plan):
    pcascode_l, ncascode_l, mirror_l = plan.cascode_length
    roles = setting(kit, "ROLES")
    reference, pair, psource = roles["reference"], roles["pair"], roles["psource"]
    # one unit of fingers carries one branch current; the reference diode takes two units
    units_n = fingers(tables, reference, reference.l, BRANCH)
    units_p = fingers(tables, psource, psource.l, BRANCH)
    psource_units = round(plan.psource_current / BRANCH)
    pair_fingers = fingers(tables, pair, pair.l, plan.pair_current, rounding=math.ceil)
    cascode = plan.cascode_current

    found = {}
    found["mtail"] = ota.Size(reference.finger, reference.l, plan.tail_units * units_n)
    found["mb1"] = ota.Size(reference.finger, reference.l, round(REFERENCE / BRANCH) * units_n)
    for name in ("mb2", "mb4"):
        found[name] = ota.Size(reference.finger, reference.l, units_n)
    found["minp"] = found["minn"] = ota.Size(pair.finger, pair.l, pair_fingers)
    found["mb3"] = found["mb6"] = ota.Size(psource.finger, psource.l, units_p)
    found["mps1"] = found["mps2"] = ota.Size(psource.finger, psource.l, psource_units * units_p)

    for name, role, l in (("mpc", "pcascode", pcascode_l), ("mnc", "ncascode", ncascode_l), ("mnm", "mirror", mirror_l)):
        size = ota.Size(roles[role].finger, l, fingers(tables, roles[role], l, cascode))
        found[f"{name}1"] = found[f"{name}2"] = size

    pcascode_vgs = operating_point(tables, "tt", "p", found["mpc1"], cascode)["vgs"]
    ncascode_vgs = operating_point(tables, "tt", "n", found["mnc1"], cascode)["vgs"]
    found["mb5"] = diode(kit, tables, "p", BRANCH, pcascode_vgs + setting(kit, "PSOURCE_HEADROOM"))
    found["mb7"] = diode(kit, tables, "n", BRANCH, ncascode_vgs + setting(kit, "MIRROR_HEADROOM"))
    return {one.name: snapped(kit, found[one.name]) for one in ota.DEVICES}


def diode(kit, tables, kind, current, vgs):
    """The one-finger device whose gate voltage at the current is nearest the target."""
    choices = []
    for finger, l in product(gmid.fingers(kit), gmid.lengths(kit)):
        try:
            point = gmid.curve(tables, "tt", kind, finger, l).at_density(current / finger)
        except gmid.TableError:
            continue
        choices.append((round(abs(point["vgs"] - vgs), 4), finger * l, finger, l))
    if not choices:
        raise SizingError(f"no {kind}fet diode reaches {vgs:.3f} V at {current * 1e6:g} uA")
    _, _, finger, l = min(choices)
    return ota.Size(finger, l, 1)


def snapped(kit, size):
    w = max(kit.W_MIN, round(size.w / kit.GRID) * kit.GRID)
    l = max(kit.L_MIN, round(size.l / kit.GRID) * kit.GRID)
    return ota.Size(round(w, 6), round(l, 6), size.nf)


def operating_point(tables, corner, kind, size, current):
    curve = gmid.curve(tables, corner, kind, size.w, size.l)
    return curve.at_density(current / size.total_width)


# gain

def cascode_gain(gm1, gds1, gds_psource, gm_pcascode, gds_pcascode, gm_ncascode, gds_ncascode, gds_mirror):
    """Low-frequency gain of the folded cascode from small-signal parameters."""
    folding = 1 / (gds1 + gds_psource)
    upper = folding + 1 / gds_pcascode + gm_pcascode * folding / gds_pcascode
    lower = 1 / gds_mirror + 1 / gds_ncascode + gm_ncascode / (gds_ncascode * gds_mirror)
    return gm1 * upper * lower / (upper + lower)


def small_signals(tables, sizes, plan, corner):
    """(gm, gds) of the devices in the signal path from the tables at their bias currents."""
    currents = {"minn": plan.pair_current, "mps2": plan.psource_current, "mpc2": plan.cascode_current,
                "mnc2": plan.cascode_current, "mnm2": plan.cascode_current}
    found = {}
    for name, current in currents.items():
        point = operating_point(tables, corner, ota.device(name).kind, sizes[name], current)
        found[name] = (point["gm_id"] * current, point["gds_id"] * current)
    return found


def estimate_gain_db(tables, sizes, plan, corner):
    signals = small_signals(tables, sizes, plan, corner)
    gm1, gds1 = signals["minn"]
    gm_pcascode, gds_pcascode = signals["mpc2"]
    gm_ncascode, gds_ncascode = signals["mnc2"]
    gain = cascode_gain(gm1, gds1, signals["mps2"][1], gm_pcascode, gds_pcascode, gm_ncascode, gds_ncascode,
                        signals["mnm2"][1])
    return 20 * math.log10(gain)


def folding_swing(gm1, gds1, gds_psource, gm_pcascode, gds_pcascode, gm_ncascode, gds_ncascode, gds_mirror):
    """Low-frequency swing of the folding node per volt at the input.

    The PMOS cascode, loaded at its drain by the NMOS cascode mirror, shows
    (R_load + ro)/(1 + gm ro) at its source; the input and the folding source are in parallel.
    """
    lower = 1 / gds_mirror + 1 / gds_ncascode + gm_ncascode / (gds_ncascode * gds_mirror)
    into_cascode = (lower + 1 / gds_pcascode) / (1 + gm_pcascode / gds_pcascode)
    return gm1 / (gds1 + gds_psource + 1 / into_cascode)


def estimate_swing(tables, sizes, plan, corner):
    signals = small_signals(tables, sizes, plan, corner)
    return folding_swing(*signals["minn"], signals["mps2"][1], *signals["mpc2"], *signals["mnc2"],
                         signals["mnm2"][1])


def pick_lengths(kit, tables, pair_current, offsets):
    """Cascode and mirror lengths that centre the estimated gain in its window at every corner."""
    best = None
    cascodes, mirrors = setting(kit, "CASCODE_LENGTHS"), setting(kit, "MIRROR_LENGTHS")
    aim, top = setting(kit, "GAIN_AIM_DB"), setting(kit, "GAIN_MAX_DB")
    matched = estimates_offset(kit)
    for lengths in product(cascodes, cascodes, mirrors):
        plan = Plan(pair_current, round(2 * pair_current / BRANCH), lengths)
        try:
            sizes = devices(kit, tables, plan)
            gains = {corner: estimate_gain_db(tables, sizes, plan, corner) + offset
                     for corner, offset in offsets.items()}
            swing = max(estimate_swing(tables, sizes, plan, corner) for corner in offsets)
        except (gmid.TableError, SizingError):
            continue
        if swing > setting(kit, "FOLD_SWING_MAX"):
            continue
        if input_capacitance_ff(tables, sizes, pair_current) > CP_MAX_FF - CP_WIRING_FF:
            continue
        if matched and offset_missed(offset_estimate(kit, tables, sizes, plan), OFFSET_AIM_MV):
            continue
        margin = min(min(gain - aim, top - gain) for gain in gains.values())
        area = sum(size.total_width * size.l for size in sizes.values())
        candidate = (-round(margin, 2), round(area, 3), lengths)
        if best is None or candidate < best:
            best = candidate
    if best is None:
        kept = f" and keep the offset sigma under {OFFSET_AIM_MV:g} mV" if matched else ""
        raise SizingError(f"no cascode and mirror lengths fit the gm/ID tables{kept}")
    return best[2]


def input_capacitance_ff(tables, sizes, pair_current):
    point = operating_point(tables, "tt", "n", sizes["minn"], pair_current)
    return point["cgg_w"] * sizes["minn"].total_width * 1e15


# random offset

# devices whose threshold mismatch reaches the input, by role, with the one of each pair
# whose gm the tables give at its bias
OFFSET_ROLES = (("pair", "minn"), ("psource", "mps2"), ("mirror", "mnm2"))
FACTORS = ("per_l", "per_w", "per_area")


def estimates_offset(kit):
    """Whether the kit gives the threshold mismatch that the offset estimate needs; without
    it (SG13G2 so far) the sizing does not estimate the offset."""
    return getattr(kit, "VTH_MISMATCH", None) is not None


def mismatch_coefficients(kit, kind):
    """The kit's threshold-mismatch coefficients of one fet kind, checked."""
    name = getattr(kit, "NAME", kit)
    table = getattr(kit, "VTH_MISMATCH", None)
    if not isinstance(table, dict):
        raise SizingError(f"kit {name} gives no threshold mismatch coefficients (VTH_MISMATCH)")
    entry = table.get(kind)
    if not isinstance(entry, dict):
        raise SizingError(f"kit {name} gives no {kind}fet threshold mismatch coefficients")
    avt = entry.get("avt")
    if isinstance(avt, bool) or not isinstance(avt, (int, float)) or not 0 < avt < 0.1:
        raise SizingError(f"kit {name}: {kind}fet avt must be a number of V um between 0 and 0.1, not {avt!r}")
    unknown = set(entry) - {"avt", *FACTORS}
    if unknown:
        raise SizingError(f"kit {name}: unknown {kind}fet mismatch entries {', '.join(sorted(unknown))}")
    for factor in FACTORS:
        pair = entry.get(factor, (0.0, 1.0))
        if (not isinstance(pair, (tuple, list)) or len(pair) != 2
                or not all(isinstance(one, (int, float)) and not isinstance(one, bool) for one in pair)):
            raise SizingError(f"kit {name}: {kind}fet {factor} must be a (coefficient, constant) pair, not {pair!r}")
    return entry


def threshold_sigma(kit, kind, size):
    """Sigma of one device's threshold shift in V, from its total width and length."""
    entry = mismatch_coefficients(kit, kind)
    w, l = size.total_width, size.l
    sigma = entry["avt"] / math.sqrt(w * l)
    for factor, over in zip(FACTORS, (l, w, w * l)):
        coefficient, constant = entry.get(factor, (0.0, 1.0))
        sigma *= coefficient / over + constant
    return sigma


def offset_estimate(kit, tables, sizes, plan, corner="tt"):
    """Input-referred random offset sigma in mV, in all and from each pair of devices.

    Each pair adds sqrt(2) times its threshold sigma scaled by its gm over the input pair's.
    """
    currents = {"pair": plan.pair_current, "psource": plan.psource_current, "mirror": plan.cascode_current}
    gm = {}
    for role, name in OFFSET_ROLES:
        point = operating_point(tables, corner, ota.device(name).kind, sizes[name], currents[role])
        gm[role] = point["gm_id"] * currents[role]
    found = {}
    for role, name in OFFSET_ROLES:
        sigma = threshold_sigma(kit, ota.device(name).kind, sizes[name])
        found[role] = 1e3 * math.sqrt(2) * sigma * gm[role] / gm["pair"]
    found["total"] = math.sqrt(sum(found[role] ** 2 for role, _ in OFFSET_ROLES))
    return found


def offset_missed(estimate, aim):
    """What the estimate misses against the aim in mV, or None."""
    if estimate["total"] > aim:
        parts = ", ".join(f"{role} {estimate[role]:.2f}" for role, _ in OFFSET_ROLES)
        return f"estimated offset sigma {estimate['total']:.2f} mV over the aim of {aim:g} mV ({parts})"
    return None


# check with the testbench

def bench_deck(kit, sizes, corner, subcircuit=None):
    """The OTA bench at a corner, on the OTA written from `sizes` or on the given subcircuit lines."""
    if not BENCH.is_file():
        raise SizingError(f"no testbench at {BENCH}")
    bench = BENCH.read_text().splitlines()
    process, supply, temperature = kit.CORNERS[corner]
    head = [bench[0], *kit.model_lines(process), *getattr(kit, "SIZING_OPTIONS", ()), f".param vdd={supply:g}",
            f".temp {temperature:g}", *(subcircuit or netlist.ota_subckt(kit, sizes))]
    return "\n".join(head + bench[1:]) + "\n"


def check(kit, sizes, folder):
    results = {}
    for corner in kit_corners(kit):
        run = spice.run(bench_deck(kit, sizes, corner), Path(folder) / corner, kit=kit)
        results[corner] = run.figures(BENCH_FIGURES)
    return results


def worst(values, lowest=True):
    """(corner, value) of the lowest or the highest value; the first corner wins a tie."""
    if not values:
        raise SizingError("no values to compare")
    pick = min if lowest else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def unmet(results, kit=None):
    aim, top = setting(kit, "GAIN_AIM_DB"), setting(kit, "GAIN_MAX_DB")
    low, high = setting(kit, "RANGE_FIGURES")

    def column(name):
        missing = [corner for corner, figures in results.items() if name not in figures]
        if missing:
            raise SizingError(f"the bench gave no {name} at {', '.join(missing)}")
        return {corner: figures[name] for corner, figures in results.items()}

    missed = []
    # settling is the project's own aim: a 0.3 V step must settle within one quarter of the
    # 128 kHz period (1.95 us) with a little to spare
    limits = (("dc_gain_db", True, GAIN_MIN_DB), (low, True, GAIN_MIN_DB), (high, True, GAIN_MIN_DB), ("pm_deg", True, PM_MIN_DEG), ("ugf_hz", True, UGF_MIN_HZ),
              ("dc_gain_db", False, top), ("cp_ff", False, CP_MAX_FF - CP_WIRING_FF),
              ("supply_ua", False, SUPPLY_MAX_UA), ("settle_rise_us", False, SETTLE_MAX_US),
              ("settle_fall_us", False, SETTLE_MAX_US))
    for name, lowest, limit in limits:
        corner, value = worst(column(name), lowest)
        if (value < limit) if lowest else (value > limit):
            missed.append(f"{name} = {value:.4g} at {corner} ({'min' if lowest else 'max'} {limit:g})")
    if "slow" in results and results["slow"]["dc_gain_db"] < aim:
        missed.append(f"dc_gain_db = {results['slow']['dc_gain_db']:.4g} at slow (aim {aim:g})")
    return missed


def figures(results, estimated, offset=None):
    rounding = {"dc_gain_db": 2, "gain_low_db": 2, "gain_high_db": 2, "gain_low_150mv_db": 2,
                "gain_high_150mv_db": 2, "pm_deg": 1, "pm_light_deg": 1,
                "cp_ff": 2, "supply_ua": 2,
                "settle_rise_us": 2, "settle_fall_us": 2}
    found = {}
    for corner, values in results.items():
        found[f"estimated_gain_db_{corner}"] = round(estimated[corner], 2)
        for name in BENCH_FIGURES:
            value = values[name]
            found[f"{name}_{corner}"] = round(value, rounding[name]) if name in rounding else float(f"{value:.3g}")
    if offset is not None:
        found["offset_sigma_estimated_mv"] = round(offset["total"], 2)
        for role, _ in OFFSET_ROLES:
            found[f"offset_{role}_estimated_mv"] = round(offset[role], 2)
    return found


# integrator

PAPER_FS = 128e3
PAPER_K = 1 / 25
TIME_CONSTANT = (1 + PAPER_K) / (PAPER_K**2 * PAPER_FS)
GAIN_SHARE = 0.0015
RANDOM_SHARE = {"sky130": 0.0015, "sg13g2": 0.0025}
OFFSET_BUDGET = 0.3
TRIM_STEP = 1 / 32
TRIM_BITS = 4
TRIM_CENTRE = 8
STEP_LIMIT = 0.01
# share of the x switch's channel charge that lands on the op-amp side when it opens; a
# split of 30/70 to 70/30 was assumed first, and with the half-size dummy it leaves up to 0.2
# of the channel charge there
SPLIT_LIMITS = (0.3, 0.7)
# The transistor-level offset bench found 0 to 5 % on the op-amp side, since x carries far
# more capacitance than the op-amp input, so the x switch has no dummy, which would take back
# half its own charge from the op-amp input.
X_SPLIT = (0.0, 0.1)
# x switch width in kit minimum widths: at 1 the step error reached +5.3 % at ss, 1.62 V,
# -40 C, and at 2 the offset ratio reached 1.44 at the fast corner
X_WIDTH_MINIMA = 1.5


def k_for(time_constant, fs):
    """k of C2 = 1/k units for a time constant (1+k)/(k**2 fs)."""
    if not fs > 0:
        raise SizingError(f"the sampling frequency must be positive, not {fs}")
    if not time_constant > 0:
        raise SizingError(f"the time constant must be positive, not {time_constant}")
    product = fs * time_constant
    k = (1 + math.sqrt(1 + 4 * product)) / (2 * product)
    return check_k(k)


def check_k(k):
    if not 0 < k < 1:
        raise SizingError(f"k must lie between 0 and 1, not {k}")
    return k


def check_gain(gain):
    if not gain > 1:
        raise SizingError(f"the op-amp gain A must exceed 1, not {gain}")
    return gain


def whole_units(k):
    """C2 in whole units and the k it gives."""
    units = max(2, round(1 / check_k(k)))
    return units, 1 / units


def gain_errors(k, gain):
    """(model, Table 1) step gain error of the compensated circuit at DC."""
    check_k(k)
    check_gain(gain)
    model = reconstruction.step_error(k, gain)
    table = float(equations.gain_error_value("proposed", k, 1 / gain, 1e-6))
    return model, table


def smallest_gain(k, share=GAIN_SHARE):
    """Smallest A whose gain error, the worse of the model and Table 1, fits the share."""
    if not 0 < share < 1:
        raise SizingError(f"the gain-error share must lie between 0 and 1, not {share}")

    def error(gain):
        return max(abs(one) for one in gain_errors(k, gain))

    low, high = 1.0 + 1e-9, 2.0
    while error(high) > share:
        low, high = high, high * 2
        if high > 1e9:
            raise SizingError(f"no gain up to 1e9 keeps the gain error inside {share:g}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if error(middle) > share else (low, middle)
    return high


def trim_plan(units, step=TRIM_STEP, bits=TRIM_BITS, centre=TRIM_CENTRE):
    """Fixed part of C2 and the binary trim so that code `centre` gives exactly `units`."""
    fixed = units - centre * step
    if fixed <= 0:
        raise SizingError(f"a trim centre of {centre} steps does not fit in {units} units")
    return {"fixed": fixed, "bits": [step * 2**bit for bit in range(bits)], "step": step, "centre": centre}


def c2_at(trim, code):
    if not 0 <= code < 2**len(trim["bits"]):
        raise SizingError(f"trim code {code} is outside 0 to {2**len(trim['bits']) - 1}")
    return trim["fixed"] + sum(value for bit, value in enumerate(trim["bits"]) if code >> bit & 1)


def trim_error(trim, code, units):
    """Relative change of the step increment C1 C3/(C2 (C2 + C3)) at a code against C2 = units."""
    c2 = c2_at(trim, code)
    return (units * (units + 1)) / (c2 * (c2 + 1)) - 1


def offset_limits(k, unit, cp, channel, gain_max, split=SPLIT_LIMITS, dummy=True):
    """Offset-ratio terms of the accepted charge model with Ch of one unit, the worst split of
    the x switch's channel charge (shares on the op-amp side), and the limits they leave. A
    half-size dummy takes back half of the channel charge from the op-amp side."""
    terms = reconstruction.offset_coefficients(k)
    if not all(0 <= share <= 1 for share in split):
        raise SizingError(f"the shares of the channel charge must lie between 0 and 1, not {split}")
    x_side = max(1 - share for share in split) * channel
    taken = 0.5 if dummy else 0.0
    op_side = max(abs(share - taken) for share in split) * channel
    cp_term = terms["cp"] * cp / unit
    x_term = terms["x"] * x_side / unit
    op_term = terms["op"] * gain_max * op_side / unit
    spare = OFFSET_BUDGET - cp_term - x_term
    return {
        "cp_coefficient": terms["cp"],
        "x_coefficient": terms["x"],
        "op_coefficient": terms["op"],
        "cq_x": x_side,
        "cq_op": op_side,
        "cp_term": cp_term,
        "x_term": x_term,
        "op_term": op_term,
        "ratio": 1 + cp_term + x_term + op_term,
        "gain_max": spare * unit / (abs(terms["op"]) * op_side) if op_side > 0 else math.inf,
        "cp_max": OFFSET_BUDGET * unit / terms["cp"],
        "within": cp_term + x_term + abs(op_term) <= OFFSET_BUDGET,
    }


def ota_extremes(figures):
    """Highest DC gain (as A) and largest input capacitance over the corners of the OTA
    sizing figures; a missing corner is an error."""
    gains, capacitances = {}, {}
    for corner in CORNER_NAMES:
        try:
            gains[corner] = figures[f"dc_gain_db_{corner}"]
            capacitances[corner] = figures[f"cp_ff_{corner}"]
        except KeyError as error:
            raise SizingError(f"the OTA figures have no {error.args[0]}") from None
    gain_corner, gain_db = worst(gains, lowest=False)
    cp_corner, cp_ff = worst(capacitances, lowest=False)
    return {"gain_max": 10 ** (gain_db / 20), "gain_max_db": gain_db, "gain_corner": gain_corner,
            "gain_min_db": worst(gains)[1], "cp": (cp_ff + CP_WIRING_FF) * 1e-15, "cp_corner": cp_corner}


def size_integrator(kit, folder, ota_figures, time_constant=TIME_CONSTANT, fs=PAPER_FS):
    """k, the smallest gain, the unit capacitor, the trim and the switches of the integrator."""
    from . import capacitors, switches

    k_exact = k_for(time_constant, fs)
    units, k = whole_units(k_exact)
    gain_min = smallest_gain(k)
    model_error, table_error = gain_errors(k, gain_min)

    if kit.NAME not in RANDOM_SHARE:
        raise SizingError(f"no random-mismatch share for kit '{kit.NAME}'")
    unit = capacitors.size_unit(kit, RANDOM_SHARE[kit.NAME], second=units)
    trim = trim_plan(units)

    found, _ = switches.size_switches(kit, unit.capacitance, Path(folder) / "switches")
    ota = ota_extremes(ota_figures)
    # the x switch, whose channel charge scales from the settled size
    settled = found["x"]
    x_width = round(round(X_WIDTH_MINIMA * kit.W_MIN / kit.GRID) * kit.GRID, 6)
    x_kind = getattr(kit, "X_SWITCH_KIND", "n")
    if x_kind not in ("n", "tg"):
        raise SizingError(f"kit '{kit.NAME}' gives the x switch as '{x_kind}', and it must be 'n' or 'tg'")
    x_pmos = x_width if x_kind == "tg" else 0.0
    # a gate's two channels both count, as if their charges did not cancel
    x_channel = settled.charge * (x_width + x_pmos) / settled.width
    offset = offset_limits(k, unit.capacitance, ota["cp"], x_channel, ota["gain_max"], split=X_SPLIT, dummy=False)

    result = {
        "fs_hz": fs,
        "time_constant_s": (1 + k) / (k**2 * fs),
        "k": k,
        "c2_units": units,
        "gain_min": gain_min,
        "gain_min_db": 20 * math.log10(gain_min),
        "gain_error_model_pct": 100 * model_error,
        "gain_error_table_pct": 100 * table_error,
        "unit_side_um": unit.side,
        "unit_ff": unit.capacitance * 1e15,
        "unit_sigma_pct": 100 * unit.sigma,
        "increment_sigma_pct": 100 * unit.increment_sigma,
        "unit_limited_by": unit.limited_by,
        "trim_fixed_units": trim["fixed"],
        "trim_bits_units": trim["bits"],
        "trim_error_code0_pct": 100 * trim_error(trim, 0, units),
        "trim_error_code15_pct": 100 * trim_error(trim, 2**TRIM_BITS - 1, units),
        "ota_gain_max_db": ota["gain_max_db"],
        "ota_gain_min_db": ota["gain_min_db"],
        "cp_ff": ota["cp"] * 1e15,
        "cq_channel_ff": x_channel * 1e15,
        "cq_x_ff": offset["cq_x"] * 1e15,
        "cq_op_ff": offset["cq_op"] * 1e15,
        "offset_cp_coefficient": offset["cp_coefficient"],
        "offset_x_coefficient": offset["x_coefficient"],
        "offset_op_coefficient": offset["op_coefficient"],
        "offset_cp_term": offset["cp_term"],
        "offset_x_term": offset["x_term"],
        "offset_op_term": offset["op_term"],
        "offset_ratio": offset["ratio"],
        "offset_gain_max": offset["gain_max"],
        "offset_cp_max_ff": offset["cp_max"] * 1e15,
    }
    older = getattr(kit, "MIM_MISMATCH_OLDER", None)
    if older is not None:
        sigma = capacitors.increment_sigma(capacitors.unit_sigma(capacitors.matching_area(kit, unit.side, unit.side),
                                                                 older), second=units)
        others = STEP_LIMIT - RANDOM_SHARE[kit.NAME]
        result["older_increment_sigma_pct"] = 100 * sigma
        result["older_step_yield_pct"] = 100 * capacitors.step_yield(STEP_LIMIT, sigma, others)
        result["step_yield_pct"] = 100 * capacitors.step_yield(STEP_LIMIT, unit.increment_sigma, others)
    switch_table = {role: {"kind": one.kind, "w": one.width, "w_pmos": one.pmos_width, "nf": one.fingers,
                           "l": one.length, "w_dummy": one.dummy_width, "ron_ohm": one.ron,
                           "ron_corner": one.corner, "tau_ns": one.tau * 1e9, "tau_limit_ns": one.tau_limit * 1e9}
                    for role, one in found.items()}

    # The trim switches are static and in series with at most a quarter unit, so they are the
    # smallest gate.
    switch_table["x"] = {"kind": x_kind, "w": x_width, "w_pmos": x_pmos, "nf": 1, "l": kit.L_MIN, "w_dummy": 0.0,
                         "settling_w": settled.width, "settling_ron_ohm": settled.ron}
    c2 = (trim["fixed"] + sum(trim["bits"])) * unit.capacitance
    switch_table["reset"] = switches.size_reset(kit, c2, Path(folder) / "reset", found["vref"].width, period=1 / fs)
    pmos = round(kit.W_MIN * switches.PMOS_RATIOS[kit.NAME] / kit.GRID) * kit.GRID
    switch_table["trim"] = {"kind": "tg", "w": kit.W_MIN, "w_pmos": round(pmos, 6), "nf": 1, "l": kit.L_MIN,
                            "w_dummy": 0.0}
    return result, switch_table


def integrator_unmet(result):
    missed = []
    if result["ota_gain_min_db"] < result["gain_min_db"]:
        missed.append(f"OTA gain {result['ota_gain_min_db']:.4g} dB is under the {result['gain_min_db']:.4g} dB "
                      f"that the gain-error share needs")
    terms = (result["offset_cp_term"], result["offset_x_term"], abs(result["offset_op_term"]))
    if sum(terms) > OFFSET_BUDGET:
        missed.append(f"offset terms {' + '.join(f'{one:.3g}' for one in terms)} "
                      f"exceed the budget of {OFFSET_BUDGET:g}")
    return missed
