KIT ?= sky130
KITS = sky130 sg13g2
PYTHON ?= python3
# one worker a core that this process may run on, which taskset and containers narrow
JOBS ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")

# cells whose schematics each kit commits, the input levels of its integrator benches and the
# gate loads of its clock bench; the ideal phases are the same on every kit and have one copy
CELLS_sky130 = ota integrator clkgen
CELLS_sg13g2 = ota integrator
VIEWS_sky130 = bench clkload
VIEWS_sg13g2 = bench

# this tree's sources come first, ahead of an editable install made from another clone
export PYTHONPATH := $(CURDIR)/src
export OMP_NUM_THREADS := 1

INSTALLED = build/.installed

.PHONY: all sizes design build test signoff signoffs $(addprefix signoff-,$(KITS)) clean

all: sizes design

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(@D) && touch $@

sizes: $(INSTALLED)
	$(PYTHON) -m nundrift.cli size --kit $(KIT)
	cp build/$(KIT)/sizes.toml design/$(KIT)/sizes.toml

build: $(INSTALLED)
	$(PYTHON) -m nundrift.cli build --kit $(KIT)

design: build
	cp $(foreach cell,$(CELLS_$(KIT)) $(VIEWS_$(KIT)),build/$(KIT)/spice/$(cell).spice) design/$(KIT)/
	cp build/$(KIT)/spice/phases.spice design/

signoff: build
	signoff run signoff/nundrift_$(KIT).toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# a fresh sizing for the rebuilt check, the build, and the kit's sign-off run, which never
# takes the store of runs that `make test` hands to the sizing
$(addprefix signoff-,$(KITS)): signoff-%: $(INSTALLED)
	$(PYTHON) -m nundrift.cli size --kit $*
	$(PYTHON) -m nundrift.cli build --kit $*
	env -u NUNDRIFT_RUN_CACHE signoff run signoff/nundrift_$*.toml

# both kits at once, sharing the cores; each run's output is printed whole when it ends
signoffs: $(INSTALLED)
	$(MAKE) --no-print-directory -j2 -O $(addprefix signoff-,$(KITS)); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# The unit tests empty build/run_cache at their start and store each ngspice run there, and
# the sizing of each kit that follows takes the runs it repeats from it.
test: $(INSTALLED)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal tests
	NUNDRIFT_RUN_CACHE=$(CURDIR)/build/run_cache $(MAKE) --no-print-directory signoffs

clean:
	rm -rf build
