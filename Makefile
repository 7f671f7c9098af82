# PAUTA build and test

TCLSH ?= tclsh
SIGNOFF ?= signoff

PAUTA := bin/pauta lib/pauta/main.tcl
NETLIST_LIB := lib/pauta/design.tcl lib/pauta/netlist.tcl
LAYOUT_LIB := $(wildcard lib/pauta/*.tcl)
DESIGNS := signoff/pauta_osc signoff/pauta_ls

.PHONY: all cells test clean

all: build/cells/pauta_cmp.spice build/gds/pauta_cmp.gds

# Netlists, built fresh; the committed copies in cells/ are checked against them by [[rebuilt]]
build/cells/pauta_cmp.spice: design/pauta_cmp.tcl $(PAUTA) $(NETLIST_LIB)
	@mkdir -p build/cells
	$(TCLSH) bin/pauta netlist design/pauta_cmp.tcl -o $@

# Refresh the committed netlists after a design change
cells: build/cells/pauta_cmp.spice
	cp build/cells/pauta_cmp.spice cells/pauta_cmp.spice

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

clean:
	rm -rf build
