"""SKY130 at 1.8 V."""

from . import pdk_root

NAME = "sky130"
OTA_SIZING = True
LAYOUT = True
SIGNOFF_KIT = "sky130"
VDD = 1.8
VREF = VDD / 2

# process, supply, temperature, and sky130's res/cap corner
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "slow": ("ss", 1.62, 125),
    "fast": ("ff", 1.98, -40),
}

# input levels of the integrator benches: the step bench's swing about vref keeps vin 0.11 V
# inside the rails at 1.62 V; the offset bench's vin step moves the output by about k times it
STEP_SWING = 0.7
GAIN_STEP = 0.75
OFFSET_VOS = 0.05
BENCH_RELTOL = 1e-5
BENCH_CHGTOL = 1e-18
BENCH_TRTOL = 7
OFFSET_CHGTOL = 1e-18
OFFSET_TRTOL = 7

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

L_MIN = 0.15
W_MIN = 0.42
GRID = 0.005


# threshold mismatch of the core fets: sigma = avt/sqrt(W L) in V with W and L in um,
# sw_mm_vth0_sky130_fd_pr__nfet_01v8 and __pfet_01v8 in combined/continuous/models_global.spice.
# The nfet's delvto in combined/continuous/models_fet.spice scales its random part by
# (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), given as (coefficient, constant)
# pairs over l, w and w l; the pfet adds its random part unscaled.
VTH_MISMATCH = {
    "n": {"avt": 3.356e-3, "per_l": (0.064, 0.992), "per_w": (0.245, 0.965), "per_area": (0.056, 0.999)},
    "p": {"avt": 5.856e-3},
}


# OTA sizing for matching: a pair of three fingers and long folding sources and mirror keep
# the estimated offset sigma under its aim. The gm/ID tables see the mirror at 0.4 V, far
# above the headroom the cascode bias leaves it, so they overstate its output resistance
# and with it the gain and the folding swing; the sizing corrects the gain from the bench,
# and the bench's Cp holds the Miller part that the swing limit stands for.
OTA_SETTINGS = {
    "ROLES": {
        "reference": ("n", 1.0, 1.0, 18.0),
        "pair": ("n", 2.0, 0.5, 19.0),
        "psource": ("p", 1.0, 4.0, 8.0),
        "pcascode": ("p", 2.0, 0.0, 12.0),
        "ncascode": ("n", 1.0, 0.0, 20.0),
        "mirror": ("n", 1.0, 0.0, 10.0),
    },
    "MIRROR_LENGTHS": (4.0,),
    "FOLD_SWING_MAX": 20.0,
}


def model_library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no model library at {path}")
    return path


def model_folder():
    return model_library().parent


def model_lines(process):
    return [f".lib {model_library()} {process}"]


def init_lines():
    """Sign-off's start-up lines for this kit."""
    return ["set ngbehavior=hsa"]


# GDS layers (number, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# design rules in um, as the kit's Magic tech file and KLayout deck check them
RULES = {
    "grid": 0.005,
    "diff_width": 0.15,
    "diff_space": 0.27,
    "gate_width": 0.42,
    "tap_diff_space": 0.27,
    "tap_area": 0.0701,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_diff_extension": 0.13,
    "diff_poly_extension": 0.25,
    "poly_diff_space": 0.075,
    "poly_tap_space": 0.055,
    "licon_size": 0.17,
    "licon_space": 0.17,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_end": 0.06,
    "licon_tap_enclosure_end": 0.12,
    "licon_gate_space": 0.055,
    "licon_poly_enclosure": 0.05,
    "licon_poly_enclosure_end": 0.08,
    "licon_poly_diff_space": 0.19,
    "licon_poly_pdiff_space": 0.235,
    "npc_licon_enclosure": 0.1,
    "npc_diff_licon_space": 0.09,
    "npc_width": 0.27,
    "npc_space": 0.27,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_enclosure_end": 0.08,
    "li_area": 0.0561,
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_wide_space": 0.28,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_end": 0.06,
    "met1_area": 0.083,
    "via_size": 0.15,
    "via_space": 0.17,
    "met1_via_enclosure": 0.055,
    "met1_via_enclosure_end": 0.085,
    "met2_via_enclosure": 0.055,
    "met2_via_enclosure_end": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "met2_wide_space": 0.28,
    "met2_area": 0.0676,
    "via2_size": 0.2,
    "via2_space": 0.2,
    "met2_via2_enclosure": 0.04,
    "met2_via2_enclosure_end": 0.085,
    "met3_via2_enclosure": 0.065,
    "met3_width": 0.3,
    "met3_space": 0.3,
    "nwell_width": 0.84,
    "nwell_space": 1.27,
    "nwell_pdiff_enclosure": 0.18,
    "nwell_ndiff_space": 0.34,
    "nwell_ntap_enclosure": 0.18,
    "nwell_ptap_space": 0.13,
    "implant_diff_enclosure": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,
    "latchup_tap_distance": 15.0,
}


# MIM capacitor, from the combined library
# sw_cap_mim_ca and sw_cap_mim_dw in combined/continuous/parameters_cap_nom.spice
MIM_AREA_CAP = 2.0e-15
MIM_EDGE = 0.15
# The combined model has no perimeter term. It widens both sides by MIM_EDGE (um) instead, which
# also sets the area that the mismatch term divides by.
MIM_PERIMETER_CAP = 0.0

# relative sigma times um, per device: sw_mm_cmim in combined/continuous/models_global.spice
MIM_MISMATCH = 0.0047
# the older library hard-codes 0.01*2.8 in czero of
# libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice
MIM_MISMATCH_OLDER = 0.028

# Side limits are those of the kit's Magic device generator. The DRC deck itself only asks for
# 1.0 um (capm.1) and sets no maximum.
MIM_SIDE_MIN = 2.0
MIM_SIDE_MAX = 30.0


def mim_model_lines(process, mismatch=False):
    # the _mm sections set MC_MM_SWITCH=1, which turns on mismatch for every device, MOS included
    section = f"{process}_mm" if mismatch else process
    return [f".lib {model_library()} {section}"]


def mim_instance(name, plus, minus, width, length):
    # sizes are plain um because the combined library sets scale=1.0u
    return f"x{name} {plus} {minus} {MIM} w={width} l={length}"


# clock generator
# gate capacitance of nfet_01v8 with its channel on, from an AC run at tt (1.30 fF/um at
# L = 0.15 um and 7.12 fF/um at 1 um)
GATE_CAP_AREA = 6.85e-15
GATE_CAP_EDGE = 0.28e-15
# ohm um, from 10-90 % edges of an inverter into 50 fF at ss, 1.62 V, 125 C
DRIVE_RESISTANCE = {"n": 2.67e3, "p": 6.83e3}
CLOCK_LOGIC = {"n": 0.42, "p": 0.84}
# width, length and inverters of each delay line
CLOCK_DELAY = (0.42, 5.0, 2)
# length of the two inverters in front of each counter flop, and of the flops' keepers
CLOCK_HOLD_LENGTH = 1.0
CLOCK_KEEPER_LENGTH = 1.0
# 10-90 % edge of every output at the slow corner
CLOCK_EDGE = 0.5e-9
