"""Command line: nundrift size|build|calibrate --kit KIT."""

import argparse
import sys
from pathlib import Path

from . import calibrate as calibration
from . import capacitors, charge, clkgen, gmid, kits, netlist, reconstruction, sizes, sizing, spice, switches, transistor


def committed_sizes(root, kit):
    return root / "design" / kit.NAME / "sizes.toml"


def built_sizes(root, kit):
    return root / "build" / kit.NAME / "sizes.toml"


INTEGRATOR_SHOWN = (
    ("k", "k", "{:.6g}"), ("C2", "c2_units", "{} units"), ("time constant", "time_constant_s", "{:.4g} s"),
    ("smallest A", "gain_min_db", "{:.1f} dB"), ("unit capacitor", "unit_ff", "{:.1f} fF"),
    ("unit side", "unit_side_um", "{:.3f} um"), ("increment sigma", "increment_sigma_pct", "{:.4f} %"),
    ("trim fixed part", "trim_fixed_units", "{} units"), ("Cp with wiring", "cp_ff", "{:.1f} fF"),
    ("x switch channel charge", "cq_channel_ff", "{:.3g} fF/V"), ("on x, worst split", "cq_x_ff", "{:.3g} fF/V"),
    ("on the op-amp side", "cq_op_ff", "{:.3g} fF/V"), ("gamma/(k/A)", "offset_ratio", "{:.3f}"),
    ("A_max for the offset budget", "offset_gain_max", "{:.0f}"), ("Cp_max", "offset_cp_max_ff", "{:.1f} fF"),
)


def size(kit, root):
    if not getattr(kit, "OTA_SIZING", False):
        raise sizing.SizingError(f"the OTA sizing has no data for kit '{kit.NAME}' yet")
    folder = root / "build" / kit.NAME / "sizing"
    found, figures = sizing.size_ota(kit, folder)
    integrator, switches = sizing.size_integrator(kit, folder, figures)
    path = built_sizes(root, kit)
    sizes.write_ota(path, kit.NAME, found, f"nundrift size --kit {kit.NAME}", figures, integrator, switches)
    print(f"wrote {path.relative_to(root)}")
    for name, value in figures.items():
        print(f"  {name:24s} {value:10.4g}")
    print("integrator")
    for label, key, form in INTEGRATOR_SHOWN:
        print(f"  {label:36s} {form.format(integrator[key])}")
    gain_term = integrator["offset_op_coefficient"]
    print(f"  {'offset model':36s} gamma/(k/A) = 1 + {integrator['offset_cp_coefficient']:.3f} Cp/Ch "
          f"+ {integrator['offset_x_coefficient']:.3f} Cq_x/Ch "
          f"{'-' if gain_term < 0 else '+'} {abs(gain_term):.3f} A Cq_op/Ch (Ch = one unit)")
    if "older_step_yield_pct" in integrator:
        print(f"  {'step-error yield':36s} {integrator['step_yield_pct']:.2f} % "
              f"({integrator['older_step_yield_pct']:.1f} % under the older MIM mismatch figure)")
    for role, table in switches.items():
        shown = f"  switch {role:29s} {table['kind']} w {table['w']:g} um, l {table['l']:g} um"
        if "ron_ohm" in table:
            shown += f", Ron {table['ron_ohm'] / 1e3:.3g} kOhm at {table['ron_corner']}"
        print(shown)
    for line in sizing.integrator_unmet(integrator):
        print(f"  not met: {line}")


PHASES_COMMAND = "nundrift build, with any --kit (the ideal phases are the same on every kit)"


def build(kit, root):
    named, found = sizes.read_ota(committed_sizes(root, kit))
    if named != kit.NAME:
        raise sizes.SizesError(f"the sizes file is for kit '{named}', not '{kit.NAME}'")

    path = committed_sizes(root, kit)
    table, switch_tables = sizes.read_integrator(path)
    switch_sizes = sizes.read_switches(path, switch_tables)

    command = f"nundrift build --kit {kit.NAME}"
    folder = root / "build" / kit.NAME
    spice = netlist.write_ota(kit, found, folder / "spice" / "ota.spice", command)
    integrator = netlist.write_integrator(kit, table, switch_sizes, folder / "spice" / "integrator.spice", command)
    settings = netlist.write_bench_settings(kit, folder / "spice" / "bench.spice", command)
    # the ideal phases have the architecture's timing on every kit, and one committed copy
    phases = clkgen.write_phases(folder / "spice" / "phases.spice", PHASES_COMMAND)
    print(f"wrote {settings.relative_to(root)} and {phases.relative_to(root)}")
    if hasattr(kit, "CLOCK_DELAY"):
        clock = clkgen.write_clkgen(kit, integrator, folder / "spice" / "clkgen.spice", command)
        loads = clkgen.write_loads(kit, integrator, folder / "spice" / "clkload.spice", command)
        print(f"wrote {clock.relative_to(root)} and {loads.relative_to(root)}")
    if not getattr(kit, "LAYOUT", False):
        print(f"wrote {spice.relative_to(root)} and {integrator.relative_to(root)}; "
              f"kit {kit.NAME} has no layout generator yet, so no GDS")
        return
    from .layout import ota as ota_layout

    gds = ota_layout.build(kit, found, folder / "gds" / "ota.gds")
    print(f"wrote {spice.relative_to(root)}, {integrator.relative_to(root)} and {gds.relative_to(root)}")


def calibrate(kit, root, corner, response, swept):
    if corner not in kit.CORNERS:
        raise transistor.BenchError(f"kit '{kit.NAME}' has no corner '{corner}'")
    folder = root / "build" / kit.NAME / "calibrate" / corner
    plan, (rise, fall), choice, confirmed = calibration.calibrate(kit, root, folder, corner, response)
    print(f"step response at code {plan.centre} ({corner}): slopes {1e3 * rise:+.6f} and {1e3 * fall:+.6f} mV "
          f"a period at +-{kit.STEP_SWING:g} V")
    print(choice.describe(plan))
    print(f"confirmed at code {choice.code}: step error {100 * confirmed:+.4f} %")
    if swept:
        _, errors = calibration.sweep(kit, root, folder / "sweep", corner)
        print(f"{'code':>4s}  {'C2 units':>9s}  {'predicted':>10s}  {'simulated':>10s}")
        for code, error in errors.items():
            print(f"{code:4d}  {plan.c2(code):9.5f}  {100 * plan.predicted(choice.error, code):+9.4f}%  "
                  f"{100 * error:+9.4f}%")
        best = calibration.best_code(errors)
        print(f"the sweep's best code is {best}; the calibration chose {choice.code}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nundrift")
    parser.add_argument("command", choices=("size", "build", "calibrate"))
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--corner", default="tt", help="calibrate: the corner of the runs")
    parser.add_argument("--response", help="calibrate: a step-bench log to read instead of a run at code 8")
    parser.add_argument("--sweep", action="store_true", help="calibrate: also simulate every code")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        root = Path(args.root).resolve()
        if args.command == "calibrate":
            calibrate(kit, root, args.corner, args.response, args.sweep)
        else:
            {"size": size, "build": build}[args.command](kit, root)
    except (kits.UnknownKit, sizes.SizesError, sizing.SizingError, gmid.TableError, spice.SpiceError,
            capacitors.CapacitorError, switches.SwitchError, charge.ChargeError,
            reconstruction.ReconstructionError, netlist.NetlistError, clkgen.ClockError, transistor.BenchError,
            calibration.CalibrationError, FileNotFoundError) as error:
        print(f"nundrift: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
