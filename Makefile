# PAUTA build and test

TCLSH ?= tclsh
SIGNOFF ?= signoff

PAUTA := bin/pauta lib/pauta/main.tcl
NETLIST_LIB := lib/pauta/design.tcl lib/pauta/netlist.tcl lib/pauta/files.tcl
LAYOUT_LIB := $(wildcard lib/pauta/*.tcl lib/pauta/layout/*.tcl)
TABLE_LIB := lib/pauta/tables.tcl lib/pauta/spice.tcl lib/pauta/files.tcl
DESIGNS := signoff/pauta_osc signoff/pauta_ls

# Every table, and the ones that CI rebuilds for signoff's [[rebuilt]] check
TABLES = $(shell $(TCLSH) bin/pauta tables -names)
REBUILT_TABLES := nfet_01v8_lvt/w0p42/ss_m20 pfet_01v8_lvt/w4/ff_85 pfet_01v8_lvt/w4/tt_27 nfet_03v3_nvt/w1/tt_27 passives/tt_27

.PHONY: all cells tables timing test study-supply study-draws study-tc study-counts study-noise clean

OSC_CELLS := pauta_osc pauta_iref pauta_vref pauta_pulse
OSC_LIB := lib/pauta/osc.tcl lib/pauta/timing.tcl lib/pauta/tables.tcl $(NETLIST_LIB)
TIMING_TABLES := tables/pauta_cmp/timing.csv tables/pauta_pulse/timing.csv \
	tables/pauta_cmp/timing_extracted.csv tables/pauta_pulse/timing_extracted.csv

all: build/cells/pauta_cmp.spice $(OSC_CELLS:%=build/cells/%.spice) build/tables/pauta_osc/lockrange.csv \
	build/tables/pauta_osc/noise.csv build/gds/pauta_cmp.gds $(REBUILT_TABLES:%=build/tables/%.csv)

# Netlists, built fresh; the committed copies in cells/ are checked against them by [[rebuilt]]
build/cells/pauta_cmp.spice: design/pauta_cmp.tcl $(PAUTA) $(NETLIST_LIB)
	@mkdir -p build/cells
	$(TCLSH) bin/pauta netlist design/pauta_cmp.tcl -o $@

# The sizing run writes the oscillator's four cells and its report in one go
$(OSC_CELLS:%=build/cells/%.spice) build/doc/sizing.rst &: design/pauta_osc.tcl cells/pauta_cmp.spice $(TIMING_TABLES) $(PAUTA) $(OSC_LIB)
	@mkdir -p build/cells build/doc
	$(TCLSH) bin/pauta size design/pauta_osc.tcl -cells build/cells -report build/doc/sizing.rst

# Lock edges of the phase map at each corner, from the sized cells
build/tables/pauta_osc/lockrange.csv: build/cells/pauta_cmp.spice $(OSC_CELLS:%=build/cells/%.spice) design/pauta_osc.tcl \
		$(TIMING_TABLES) $(PAUTA) $(OSC_LIB) lib/pauta/phasemap.tcl
	@mkdir -p build/tables/pauta_osc
	$(TCLSH) bin/pauta lockrange -cells build/cells -o $@

# trnoise sources of the oscillator from .noise of the sized cells at every point, 9 ngspice runs
build/tables/pauta_osc/noise.csv: build/cells/pauta_cmp.spice $(OSC_CELLS:%=build/cells/%.spice) design/pauta_osc.tcl \
		$(TIMING_TABLES) $(PAUTA) $(OSC_LIB) lib/pauta/noise.tcl
	@mkdir -p build/tables/pauta_osc
	$(TCLSH) bin/pauta noise -cells build/cells -o $@

# Refresh the committed netlists, the sizing report, the lock edges and the noise sources after a design change
cells: build/cells/pauta_cmp.spice $(OSC_CELLS:%=build/cells/%.spice) build/doc/sizing.rst build/tables/pauta_osc/lockrange.csv \
		build/tables/pauta_osc/noise.csv
	cp build/cells/pauta_cmp.spice cells/pauta_cmp.spice
	for cell in $(OSC_CELLS); do cp build/cells/$$cell.spice cells/$$cell.spice || exit 1; done
	cp build/doc/sizing.rst doc/sizing.rst
	mkdir -p tables/pauta_osc
	cp build/tables/pauta_osc/lockrange.csv tables/pauta_osc/lockrange.csv
	cp build/tables/pauta_osc/noise.csv tables/pauta_osc/noise.csv

# The comparator's and the pulse generator's timing at the oscillator's operating point, on the
# comparator's schematic and on its netlist extracted from the layout, 36 ngspice runs; after a
# change of either cell run it, then make cells, and repeat once so the tables and the cells agree
timing: build/extracted/pauta_cmp.spice
	$(TCLSH) bin/pauta cmptiming
	$(TCLSH) bin/pauta cmptiming -cell build/extracted/pauta_cmp.spice \
		-o tables/pauta_cmp/timing_extracted.csv -pulse tables/pauta_pulse/timing_extracted.csv

# The comparator as signoff extracts it from its layout
build/extracted/pauta_cmp.spice: build/gds/pauta_cmp.gds
	rm -f $@
	$(SIGNOFF) extract -j 2 signoff/pauta_osc.toml pauta_cmp --out build/extract --to build/extracted
	test -s $@

# Device and passive tables, one ngspice run each, so make -j runs them side by side
build/tables/%.csv: $(PAUTA) $(TABLE_LIB)
	$(TCLSH) bin/pauta tables -dir build/tables $*

# Rebuild every table and refresh the committed copies in tables/
tables:
	@test -n "$(TABLES)" || { echo "make tables: bin/pauta tables -names listed no tables"; exit 1; }
	$(MAKE) $(TABLES:%=build/tables/%.csv)
	@for name in $(TABLES); do \
		mkdir -p tables/$$(dirname $$name) && cp build/tables/$$name.csv tables/$$name.csv || exit 1; \
	done
	@echo "make tables: copied $(words $(TABLES)) tables into tables/"

# Layouts
build/gds/pauta_cmp.gds: design/pauta_cmp.tcl $(PAUTA) $(LAYOUT_LIB)
	$(TCLSH) bin/pauta layout design/pauta_cmp.tcl
	test -s $@

# Unit tests, then every signoff run whole; OPEN passes because its open items are in signoff/pending
test: all
	@mkdir -p build
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	for config in $(DESIGNS); do \
		name=$$(basename $$config); \
		report=build/signoff-$$name.txt; \
		echo "== $(SIGNOFF) run $$config.toml"; \
		rm -f $$report build/signoff-$$name.status; \
		{ $(SIGNOFF) run $$config.toml 2>&1; echo $$? > build/signoff-$$name.status; } | tee $$report; \
		code=$$(cat build/signoff-$$name.status 2>/dev/null || echo missing); \
		verdict=$$(tail -n 1 $$report); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "make test: $$name ended with \"$$verdict\""; status=1 ;; \
		esac; \
		if [ "$$code" != 0 ]; then echo "make test: $(SIGNOFF) run $$config.toml exited with $$code"; status=1; fi; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Bench supply on the oscillator with the comparator extracted from its layout, beside the schematic one
study-supply:
	SIGNOFF="$(SIGNOFF)" $(TCLSH) design/study/supply/run.tcl

# Bench jitter against a copy with the comparator's source at its reference input, the hand
# figure, and five runs of the noise check, at tt, 27 C, 1.0 V; CORES=N sets the cores
study-noise:
	$(TCLSH) design/study/noise/run.tcl

# Wide mismatch draws of bench freq on the schematic at five points, about 480 runs; CORES=N sets the cores
study-draws:
	SIGNOFF="$(SIGNOFF)" $(TCLSH) design/study/draws/run.tcl

# Bench freq at two cold points and the hot end on a copy of the cells whose resistors carry
# the kit's coefficients at that temperature, against the corrected frequency of the plain run
study-tc:
	SIGNOFF="$(SIGNOFF)" $(TCLSH) design/study/tc/run.tcl

# The edges of bench freq at three points, 70 periods long, and the counts of benches freq and
# current that keep their figures within half of 0.05 % and 0.5 % of the long mean
study-counts:
	$(TCLSH) design/study/counts/run.tcl

clean:
	rm -rf build
