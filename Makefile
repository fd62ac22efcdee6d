VENV := build/venv
PYTHON := $(VENV)/bin/python
# benches that signoff starts call python3, so the project's environment comes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
BLOCKS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard circuits/*/*.sch)))))

.PHONY: all build venv netlists kit loop plots benches test signoff check clean
all: build loop bench-ring plots

build: venv netlists logic

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: kit
	$(PYTHON) tools/netlist.py

kit: venv
	$(PYTHON) tools/kitcells.py

include logic/logic.mk

# typical closed loop on transistors
loop: build
	$(PYTHON) benches/loop_frac.py --corner $(CORNER)

plots: build
	$(PYTHON) tools/plots.py

bench-%: venv netlists
	$(PYTHON) tools/spice.py circuits/$*/bench.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCKS))

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	cat signoff/pending
	signoff run signoff/pll.toml

check: test signoff

clean:
	rm -rf build
