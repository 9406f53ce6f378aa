# karingdeck: cells, views and checks

PYTHON ?= python3
SIGNOFF ?= signoff
OPENROAD ?= openroad
# ngspice runs at once in the characterisers. nproc alone would follow OMP_NUM_THREADS, which .ci/run sets to 1.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

CELLS := kahv_inv_1 kahv_tap kahv_fill_1 kahv_pfal_inv_1 kahv_pfal_and2_1
KIND_kahv_tap := tap
KIND_kahv_fill_1 := fill

CORNERS := typ_3p30V_25C slow_3p00V_125C

REQUIREMENTS := build/.requirements
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kahv_site.lef
NETLISTS := $(CELLS:%=build/extracted/%.spice)
STATIC_LIB := $(CORNERS:%=build/lib/kahv_%.lib)
PC_LIB := $(CORNERS:%=build/lib/kahv_pc_%.lib)
LIB := $(STATIC_LIB) $(PC_LIB)
VERILOG := build/verilog/kahv.v
LAYOUT_LIB := $(wildcard layout/*.py) rules/table.py rules/kahv_rules.csv
QA_DECKS := decks/run_qa.py decks/guard_ring.drc decks/ring_ties.lvs decks/ring_supplies.csv decks/nets.rb \
	decks/power_clock.lvs decks/power_clocks.csv decks/balance.py rules/kahv_rules.csv
STDCELL_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
IO_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
CHAR_LIB := char/characterise.py char/waveform.py char/functions.py char/static.toml \
	char/templates/header.sp.j2 char/templates/static.sp.j2 char/templates/fo4.sp.j2 \
	char/templates/static.lib.j2 cells/kahv_cells.csv signoff/kahv.limits.toml
CHAR_PC := char/power_clocked.py char/power_clocked.toml char/constraints.toml char/characterise.py char/waveform.py \
	char/functions.py char/templates/header.sp.j2 char/templates/pc.sp.j2 char/templates/pc.lib.j2 cells/kahv_cells.csv \
	signoff/kahv.limits.toml rules/table.py rules/kahv_rules.csv
DATASHEETS := $(CELLS:%=build/doc/cells/%.md)
DATASHEET_SOURCES := char/datasheet.py char/liberty.py char/functions.py char/figures.py char/characterise.py \
	char/power_clocked.py char/static.toml char/power_clocked.toml char/pc_charge.toml char/trapezoid.toml \
	char/templates/datasheet.md.j2 char/templates/energy.svg.j2 cells/kahv_cells.csv signoff/kahv.limits.toml

# step timing
timed = @start=$$(date +%s); $(1); status=$$?; echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lef extract lib verilog figures datasheets qa stdcell-qa views check test signoff study energy pc-charge \
	trapezoid constraints block block-qa io-qa io-qa-drivers gui clean
.DELETE_ON_ERROR:

all: $(REQUIREMENTS) cells lef lib verilog figures datasheets qa stdcell-qa io-qa io-qa-drivers block block-qa

# Python packages, installed before anything that runs Python
$(REQUIREMENTS): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

$(GDS) $(LEF) $(NETLISTS) $(LIB) $(VERILOG) $(DATASHEETS) build/qa/kahv/result.txt build/doc/stdcell_qa.md build/doc/io_qa.md \
	build/doc/io_qa_drivers.md build/block/central.gds build/qa/central/result.txt: | $(REQUIREMENTS)
figures test study energy constraints pc-charge trapezoid: | $(REQUIREMENTS)

cells: $(GDS)

lef: $(LEF)

extract: $(NETLISTS)

lib: $(LIB)

verilog: $(VERILOG)

build/gds/%.gds: layout/cells/%.py $(LAYOUT_LIB)
	$(PYTHON) layout/cells/$*.py $@

build/lef/kahv_site.lef: layout/lef.py rules/kahv_rules.csv
	$(PYTHON) layout/lef.py --site $@

build/lef/%.lef: build/gds/%.gds cells/%.cdl layout/lef.py
	$(PYTHON) layout/lef.py --gds $< --cdl cells/$*.cdl --cell $* --kind $(or $(KIND_$*),core) --out $@

# signoff extract writes every cell's netlist in one run
$(NETLISTS) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/kahv.toml
	$(SIGNOFF) extract signoff/kahv.toml

$(STATIC_LIB) &: $(NETLISTS) $(LEF) $(CHAR_LIB)
	$(PYTHON) char/characterise.py --netlists build/extracted --lef build/lef --work build/char --out build/lib --jobs $(JOBS)

$(PC_LIB) &: $(NETLISTS) $(LEF) $(CHAR_PC)
	$(PYTHON) char/power_clocked.py --netlists build/extracted --lef build/lef --work build/char_pc --out build/lib --jobs $(JOBS)

$(VERILOG): $(LIB) char/verilog.py char/liberty.py char/power_clocked.toml char/templates/kahv.v.j2 cells/kahv_cells.csv
	$(PYTHON) char/verilog.py --lib build/lib --out $@

figures: $(LIB)
	@$(PYTHON) char/figures.py --lib build/lib --summary build/char/summary.json

# one page per cell, with the energy plot of each power-clocked cell beside it
datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(LIB) $(LEF) $(DATASHEET_SOURCES)
	$(call timed,$(PYTHON) char/datasheet.py --lib build/lib --lef build/lef --out build/doc/cells,datasheets)

# QA decks on the project cells: any finding fails the build
qa: build/qa/kahv/result.txt

build/qa/kahv/result.txt: $(GDS) $(QA_DECKS)
	@mkdir -p $(@D)
	$(call timed,$(PYTHON) decks/run_qa.py --work $(@D) $(GDS) > $@.part; status=$$?; cat $@.part; test $$status -eq 0,qa)
	@mv $@.part $@

# The kit's cells have no guard rings, so their findings are listed and not gated, and a run that
# finds nothing has not worked.
stdcell-qa: build/doc/stdcell_qa.md

build/doc/stdcell_qa.md: $(QA_DECKS) $(STDCELL_GDS)
	@mkdir -p build/qa/sg13g2_stdcell
	$(call timed,$(PYTHON) decks/run_qa.py --listed --work build/qa/sg13g2_stdcell --markdown $@ --title sg13g2_stdcell \
		--made-by 'make stdcell-qa' $(STDCELL_GDS) > build/qa/sg13g2_stdcell/result.txt; status=$$?; tail -n 5 build/qa/sg13g2_stdcell/result.txt; \
		test $$status -eq 0,stdcell-qa)

# The kit's IO cells, checked with their own supply names and listed as the stdcell library is
IO_QA_NOTE := The whole-library run took 72 s on 2 cores (`taskset -c 0,1 /usr/bin/time -v make io-qa`), \
	with 0.87 GiB in its largest process. Its four decks run at once and held 1.8 GiB together at their peak \
	in a second, sampled run. The CI budget is 60 minutes on 2 cores, so `make` includes it.

io-qa: build/doc/io_qa.md

build/doc/io_qa.md: $(QA_DECKS) decks/io_supplies.csv $(IO_GDS)
	@mkdir -p $(@D) build/qa/sg13g2_io
	$(call timed,$(PYTHON) decks/run_qa.py --listed --supplies decks/io_supplies.csv --work build/qa/sg13g2_io \
		--markdown $@ --title sg13g2_io --made-by 'make io-qa' --note '$(IO_QA_NOTE)' $(IO_GDS) \
		> build/qa/sg13g2_io/result.txt; status=$$?; tail -n 5 build/qa/sg13g2_io/result.txt; test $$status -eq 0,io-qa)

# The 3.3 V output drivers of the IO cells alone. The whole-library run finds nothing inside them, so this
# run is gated.
IO_DRIVERS := sg13g2_Clamp_[NP]2N2D sg13g2_Clamp_[NP]8N8D sg13g2_Clamp_[NP]15N15D

io-qa-drivers: build/doc/io_qa_drivers.md

build/doc/io_qa_drivers.md: $(QA_DECKS) decks/io_supplies.csv $(IO_GDS)
	@mkdir -p $(@D) build/qa/sg13g2_io_drivers
	$(call timed,$(PYTHON) decks/run_qa.py $(IO_DRIVERS:%=--scope '%') --supplies decks/io_supplies.csv \
		--work build/qa/sg13g2_io_drivers --markdown $@ --title 'sg13g2_io output drivers' \
		--made-by 'make io-qa-drivers' $(IO_GDS) > build/qa/sg13g2_io_drivers/result.txt; status=$$?; \
		tail -n 5 build/qa/sg13g2_io_drivers/result.txt; test $$status -eq 0,io-qa-drivers)

# copy the rebuilt views over the committed ones
views: all
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp build/doc/stdcell_qa.md build/doc/io_qa.md build/doc/io_qa_drivers.md doc/
	mkdir -p doc/cells
	cp build/doc/cells/*.md build/doc/cells/*.svg doc/cells/

check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

test:
	$(call timed,$(PYTHON) -m pytest -q tests,pytest)

signoff: all
	$(call timed,$(SIGNOFF) run signoff/kahv.toml,signoff)

# central block, placed and routed on the committed views
BLOCK_VIEWS := $(CELLS:%=lef/%.lef) lef/kahv_site.lef lib/kahv_typ_3p30V_25C.lib lib/kahv_pc_typ_3p30V_25C.lib

block: build/block/central.gds

build/block/central.odb build/block/central.def &: block/flow.tcl block/central.v $(BLOCK_VIEWS)
	@mkdir -p build/block
	$(call timed,$(OPENROAD) -exit block/flow.tcl > build/block/flow.log 2>&1; status=$$?; tail -n 3 build/block/flow.log; test $$status -eq 0,block)

build/block/central.gds: build/block/central.def $(GDS) block/stream.py decks/balance.py
	$(PYTHON) block/stream.py --def $< --gds build/gds --out $@

# QA decks on the routed block, with its DEF for the balance deck's pairs: any finding fails the build
block-qa: build/qa/central/result.txt

build/qa/central/result.txt: build/block/central.gds build/block/central.def $(QA_DECKS)
	@mkdir -p $(@D)
	$(call timed,$(PYTHON) decks/run_qa.py --def build/block/central.def --work $(@D) \
		build/block/central.gds > $@.part; status=$$?; \
		cat $@.part; test $$status -eq 0,block-qa)
	@mv $@.part $@

study:
	$(PYTHON) char/study/run_study.py

# energy study of the PFAL cells against their static references: sweep, estimates, cross-check and sizing
energy: $(NETLISTS)
	$(call timed,$(PYTHON) char/energy.py --netlists build/extracted --work build/energy --jobs $(JOBS),energy)

# Setup and hold edges of the power-clocked cells, bisected on the extracted netlists. The edge file is
# committed and the power-clocked Liberty files are built from it, because the bisections take too long for
# every build; sign-off's benches check the values that come out.
constraints: $(NETLISTS)
	$(call timed,$(PYTHON) char/setup_hold.py bisect --netlists build/extracted --work build/setup_hold --jobs $(JOBS),constraints)

# Charge drawn from PC per data value, with and without the extracted wiring. The spreads go to a committed
# file that the datasheets read, because the runs take a minute.
pc-charge: $(NETLISTS)
	$(call timed,$(PYTHON) char/pc_charge.py --jobs $(JOBS) --toml char/pc_charge.toml,pc-charge)

# worst figures of the PFAL trapezoid bench on the extracted netlists, committed for the datasheets as well
trapezoid: $(NETLISTS)
	$(call timed,$(PYTHON) char/benches/run_trapezoid.py --netlists build/extracted --work build/trapezoid \
		--jobs $(JOBS) --toml char/trapezoid.toml,trapezoid)

clean:
	rm -rf build

# The QA decks in KLayout's Tools menu: an autorun macro that runs them on the open layout
KLAYOUT_MACROS ?= $(or $(KLAYOUT_HOME),$(HOME)/.klayout)/macros

gui: decks/gui/kahv_qa.lym
	@mkdir -p $(KLAYOUT_MACROS)
	sed 's#@DECKS@#$(CURDIR)/decks#' decks/gui/kahv_qa.lym > $(KLAYOUT_MACROS)/kahv_qa.lym
	@echo "installed $(KLAYOUT_MACROS)/kahv_qa.lym; restart KLayout to find the decks in its Tools menu"
