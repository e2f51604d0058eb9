# nundrift-sizer

nundrift-sizer sizes and builds the blocks of a gain- and offset-compensated
very-large-time-constant switched-capacitor integrator (after Radev and
Ivanov) and the 4:1 analog input mux that feeds it, on SKY130 at 1.8 V and
SG13G2 at 1.2 V. Each block is sized from the specification, written as a
SPICE netlist and drawn as GDS, then judged by the sign-off command.

## Use

On a fresh machine with the tools below, two commands do all set-up:

    make            # size the SKY130 OTA and integrator, write their netlists, the clock generator's and the sizes to design/sky130/, the OTA's GDS to build/
    make test       # unit tests, then a fresh sizing, build and signoff run for each kit

`make` is the main job on its embedded default (`KIT=sky130`). It first
installs the package with its dependencies and test extra
(`pip install -e ".[test]"`, once, recorded in `build/.installed`), then
runs `nundrift size --kit sky130`, which builds gm/ID tables with ngspice,
sizes the OTA, then sizes the integrator for the paper's case (k, the
smallest op-amp gain, the unit capacitor, the trim and the switches, from
the equation engine and the reconstructed charge model) and prints a short
table, and `nundrift build --kit sky130`, which writes the OTA and
integrator netlists, the clock generator `clkgen` with its drivers sized
for the integrator's switches, the kit's bench settings (input levels and
solver tolerances of the integrator benches), the ideal phase sources of
the integrator benches (`design/phases.spice`, the same on both kits), and
the OTA layout. `make KIT=sg13g2` does the same for SG13G2, where the OTA
and the integrator are built on the schematic and have no layout or clock
generator yet.
`make test` does the same install when it has not been done, runs the
unit tests across the cores (pytest-xdist, one worker a core;
`make test JOBS=2` sets the number of workers), and ends with the sign-off
runs of both kits at once (`make signoffs`), each after a fresh sizing and
build of its kit; it fails when either run fails. The project's own ngspice
runs write sign-off's start-up lines for their kit into the run folder's
`.spiceinit` (`ngbehavior=hsa` on SKY130, the compiled models on SG13G2),
so that their figures compare with sign-off's. The unit tests run each
ngspice deck once a session, whichever worker asks first: `tests/conftest.py`
points `NUNDRIFT_RUN_CACHE` at `build/run_cache` and empties it at the start,
and a run whose deck, included files, start-up lines, name and ngspice version
match a stored run takes the stored output and files. The fresh sizings of
`make test` take runs from the same store; sign-off's own runs never do, and
`nundrift` run by hand does not see it. Every make target puts this
tree's `src/` first on the Python path, so a clone never runs the sources
of another clone's editable install. `.ci/run` installs the system tools
with apt and then calls `make test`.

`nundrift calibrate --kit sky130` is the trim calibration. It runs the
step bench at trim code 8 on the committed schematic (or reads the slopes
from a step-bench log given with `--response`), picks the code that
cancels the gain error, and confirms it with one more run at that code.
`--corner` chooses the corner and `--sweep` also simulates all 16 codes in
one ngspice session.
Its runs are kept in `build/sky130/calibrate/`.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows on extracted netlists |
| ngspice | gm/ID tables and the sizing checks |
| KLayout (Python module `klayout`) | layout generators and the own layout checks |
| Magic, netgen | called by `signoff` |
| process kits under `$PDK_ROOT` | `sky130A` and `ihp-sg13g2` (its ngspice models and the PSP OSDI file) |

Python 3.11 with sympy, numpy and klayout, and pytest with pytest-xdist for
the tests, as `pyproject.toml` lists them. Every package the specification names is
served, so none stands in for another.

## Sign-off

`signoff run signoff/nundrift_sky130.toml` judges the SKY130 design and
`signoff run signoff/nundrift_sg13g2.toml` the SG13G2 one. Only a run whose
last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which holds every row not yet met and every part of the
specification not yet built, each with its reason. `make test` prints it.

The specification limits in `signoff/*.limits.toml` are copied unchanged
from the project's lock.

## Layout of the repository

| folder | contents |
|---|---|
| `src/nundrift/` | the sizing tool, kit data, netlist writers, layout generators, own checks |
| `design/<kit>/` | committed sizes, netlists and bench settings, written by `make`; `design/phases.spice` holds the ideal phases of both kits |
| `benches/` | ngspice testbenches that `signoff` runs (`ota_ac`, `int_step_cells` with `int_step` and `clk_supply`, `int_offset`, `int_trim`, `clk_gap`, `clk_drives_integrator` with its replay into `int_step` and `int_offset`) |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest; `tests/cases/` for inputs the project writes, `tests/faults/` for the fault patches |
| `doc/` | design notes, the design review table, the OTA study, the reconstruction, the integrator sizing, the clock generator, bench times |
| `study/` | probe cells and scripts behind the topology choices of the OTA study, the SG13G2 integrator's crossings and the SKY130 offset factor on the generator's phases with the extracted OTA, not part of any signed-off block |
