PYTHON ?= python3
CORNER ?= tt
BLOCKS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard circuits/*/*.sch)))))

.PHONY: all build netlists kit loop plots benches test signoff check clean
all: build loop bench-ring plots

build: netlists logic

netlists: kit
	$(PYTHON) tools/netlist.py

kit:
	$(PYTHON) tools/kitcells.py

include logic/logic.mk

# typical closed loop on transistors
loop: build
	$(PYTHON) benches/loop_frac.py --corner $(CORNER)

plots: build
	$(PYTHON) tools/plots.py

bench-%: netlists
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
