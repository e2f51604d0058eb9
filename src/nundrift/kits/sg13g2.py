"""IHP SG13G2 at 1.2 V."""

from . import pdk_root

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
VDD = 1.2
VREF = VDD / 2

# process, supply, temperature
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "slow": ("ss", 1.08, 125),
    "fast": ("ff", 1.32, -40),
}

# capacitor corner that signoff pairs with each process
CAP_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# input levels of the integrator benches, with the margins of SKY130's at the low supply: the
# step bench's swing keeps vin 0.11 V inside the rails at 1.08 V, and the offset bench's vin
# step 0.09 V
STEP_SWING = 0.43
GAIN_STEP = 0.45
OFFSET_VOS = 0.05
# The PSP models leave up to 16 uV a period of error in the output's slope at reltol = 1e-5,
# frozen into the charge of the floating op-amp input at the end of e; 1e-6 holds the offset
# ratio within 0.004 of runs at 5e-7 and 3e-7. The looser charge and truncation tolerances take
# about half the run time of 1e-18 C and trtol = 7. At tt, slow and fast they move the figures by
# at most 0.002 % and 0.004 from 1e-16 C and trtol = 20, which lie within 0.013 % and 0.004 of
# 1e-18 C and trtol = 7. 1e-14 C and trtol = 100 moved the step error at tt by 0.037 %.
BENCH_RELTOL = 1e-6
BENCH_CHGTOL = 1e-15
BENCH_TRTOL = 50
# The offset bench takes 1e-14 C and trtol = 100, a third less time, within 0.021 of 1e-16 C and
# trtol = 20 at tt, slow and fast; its window is 0.83 wide.
OFFSET_CHGTOL = 1e-14
OFFSET_TRTOL = 100

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM = "cap_cmim"

# minimum gate length and active width (layout rules Gat.a and Act.a)
L_MIN = 0.13
W_MIN = 0.15
GRID = 0.005

# MIM capacitor, from models/cornerCAP.lib (cap_carea) and models/capacitors_mod.lib (CJSW)
MIM_AREA_CAP = 1.5e-15
MIM_PERIMETER_CAP = 40e-18
MIM_EDGE = 0.0

# Relative sigma times um, per device. cap_carea_mm in models/capacitors_mod_mismatch.lib is
# agauss(1, 0.01, 1), and its excess over 1 is divided by sqrt(l*w) in um.
MIM_MISMATCH = 0.01

# MIM.a sets the minimum. The maximum is the side of a square at the MIM.g limit of 5625 um2 per MIM.
MIM_SIDE_MIN = 1.14
MIM_SIDE_MAX = 75.0


def model_folder():
    path = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise FileNotFoundError(f"no ngspice models at {path}")
    return path


def model_file(name):
    path = model_folder() / "models" / name
    if not path.is_file():
        raise FileNotFoundError(f"no model file at {path}")
    return path


def osdi_file(name="psp103.osdi"):
    path = model_folder() / "osdi" / name
    if not path.is_file():
        raise FileNotFoundError(f"no OSDI module at {path}")
    return path


def init_lines():
    """Sign-off's start-up lines for this kit: every compiled model of the kit, in name order. The
    MOS models are PSP 103 in OSDI form, which must be loaded before the netlist is parsed."""
    folder = model_folder() / "osdi"
    found = sorted(folder.glob("*.osdi")) if folder.is_dir() else []
    if not found:
        raise FileNotFoundError(f"no OSDI modules in {folder}")
    return [f"osdi {path}" for path in found]


def suffix(process, mismatch):
    if process not in CAP_CORNERS:
        raise ValueError(f"sg13g2 has no process '{process}'; known: {', '.join(CAP_CORNERS)}")
    return "_mismatch" if mismatch else ""


def model_lines(process, mismatch=False):
    ending = suffix(process, mismatch)
    return [f".lib {model_file('cornerMOSlv.lib')} mos_{process}{ending}",
            *mim_model_lines(process, mismatch)]


def mim_model_lines(process, mismatch=False):
    ending = suffix(process, mismatch)
    return [f".lib {model_file('cornerCAP.lib')} cap_{CAP_CORNERS[process]}{ending}"]


def mim_instance(name, plus, minus, width, length):
    return f"x{name} {plus} {minus} {MIM} w={width}u l={length}u"


# gm/ID tables: finger widths and lengths swept, and PSP's name for the drain current
GMID_FINGERS = (0.15, 1.0, 2.0)
GMID_LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
OP_COLUMNS = {"id": "ids"}

# Some candidates of the sizing ring under trapezoidal integration with the PSP models, and
# their step transient then takes minutes at the slow corner; gear takes seconds.
SIZING_OPTIONS = (".options method=gear",)

# The x switch is a gate of two devices of 1.5 times the minimum width. An NMOS alone conducts
# too little at mid-rail of 1.2 V, and its offset factor reached 1.60 at slow and 1.64 at fast.
X_SWITCH_KIND = "tg"

# One unit from vout to vss. In 2o, C1's bottom plate hangs on a near-threshold NMOS at ss,
# 1.08 V, -40 C, vout then carries only tens of fF, and the op-amp oscillated at about 75 MHz
# (phase margin 38 degrees at 0.3 pF and 55 at 0.5 pF).
OUTPUT_LOAD_UNITS = 1

# OTA sizing: the folded cascode at 1.2 V leaves about 0.2 V across each source and mirror
OTA_SIZING = True
OTA_SETTINGS = {
    "ROLES": {
        "reference": ("n", 1.0, 2.0, 18.0),
        "pair": ("n", 2.0, 0.5, 22.0),
        "psource": ("p", 1.0, 1.0, 14.0),
        "pcascode": ("p", 2.0, 0.0, 16.0),
        "ncascode": ("n", 1.0, 0.0, 20.0),
        "mirror": ("n", 1.0, 0.0, 16.0),
    },
    "CASCODE_LENGTHS": (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0),
    "MIRROR_LENGTHS": (0.25, 0.5, 1.0, 2.0, 4.0),
    "PSOURCE_HEADROOM": 0.2,
    "MIRROR_HEADROOM": 0.2,
    "SLEW_AIM": 0.7e6,
    "RANGE_FIGURES": ("gain_low_150mv_db", "gain_high_150mv_db"),
}
