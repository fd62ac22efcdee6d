PYTHON ?= python3
CORNER ?= tt
BLOCKS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard circuits/*/*.sch)))))

.PHONY: all netlists kit benches clean
all: netlists

netlists: kit
	$(PYTHON) tools/netlist.py

kit:
	$(PYTHON) tools/kitcells.py

bench-%: netlists
	$(PYTHON) tools/spice.py circuits/$*/bench.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCKS))

clean:
	rm -rf build
