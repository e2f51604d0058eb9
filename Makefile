KIT ?= sky130
PYTHON ?= python3
JOBS ?= auto

# this tree's sources come first, ahead of an editable install made from another clone
export PYTHONPATH := $(CURDIR)/src
export OMP_NUM_THREADS := 1

INSTALLED = build/.installed

.PHONY: all sizes design build test signoff clean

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
	cp build/$(KIT)/spice/ota.spice build/$(KIT)/spice/integrator.spice design/$(KIT)/

signoff: build
	signoff run signoff/nundrift_$(KIT).toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: $(INSTALLED)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal tests
	$(PYTHON) -m nundrift.cli size --kit $(KIT)
	$(MAKE) signoff

clean:
	rm -rf build
