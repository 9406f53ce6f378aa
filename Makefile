# karingdeck: cells, views and checks

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := kahv_inv_1 kahv_tap kahv_fill_1
KIND_kahv_tap := tap
KIND_kahv_fill_1 := fill

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kahv_site.lef
LAYOUT_LIB := $(wildcard layout/*.py) rules/table.py rules/kahv_rules.csv

# step timing
timed = @start=$$(date +%s); $(1); status=$$?; echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lef views check test signoff study clean

all: cells lef

cells: $(GDS)

lef: $(LEF)

build/gds/%.gds: layout/cells/%.py $(LAYOUT_LIB)
	$(PYTHON) layout/cells/$*.py $@

build/lef/kahv_site.lef: layout/lef.py rules/kahv_rules.csv
	$(PYTHON) layout/lef.py --site $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl layout/lef.py
	$(PYTHON) layout/lef.py --gds $< --cdl cells/$*.cdl --cell $* --kind $(or $(KIND_$*),core) --out $@

# copy the rebuilt views over the committed ones
views: all
	cp $(LEF) lef/

check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

test:
	$(call timed,$(PYTHON) -m pytest -q tests,pytest)

signoff: all
	$(call timed,$(SIGNOFF) run signoff/kahv.toml,signoff)

study:
	$(PYTHON) char/study/run_study.py

clean:
	rm -rf build
