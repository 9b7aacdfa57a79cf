# PIERT 8-bit SAR ADC

PYTHON ?= python3
CONFIGS := signoff/piert.toml signoff/cdac_array.toml signoff/comparator.toml
BUILD := build

# make trim reads CORNER and TEMP from the command line. Make would export them to every
# recipe and hand them to sub-makes, and iverilog takes TEMP for its temporary folder,
# so neither reaches a tool.
unexport TEMP CORNER
MAKEOVERRIDES := $(filter-out TEMP=% CORNER=%,$(MAKEOVERRIDES))

.PHONY: typical test build rtl array layout picture unit signoff drift crossings trim bist datasheet clean

# The codes come from the bench's own log. signoff's exit status follows every
# row of the bench, so it is kept in the log and the conversion's result decides.
TYPICAL_RUN := $(BUILD)/signoff/piert.sim.conversion/spec/conversion/tt_27C_1v80

typical: build
	@signoff sim signoff/piert.toml conversion --corner tt_27C_1v80 > $(BUILD)/typical.log 2>&1 || true
	@if grep -q '^code_error_max = ' $(TYPICAL_RUN)/command.log 2>/dev/null; then \
		grep -E '^(level|code_error_max|analog_power_uw)' $(TYPICAL_RUN)/command.log; \
		grep -E '^row levels_typical' $(BUILD)/typical.log; \
	else \
		cat $(BUILD)/typical.log; \
		echo "make typical: the conversion did not run; see $(TYPICAL_RUN)" >&2; exit 1; \
	fi

# BUILD

build: rtl array layout

RTL := rtl/piert_clock_gate.sv rtl/piert_sar.sv rtl/piert_selftest.sv rtl/piert_logic.sv

rtl: $(BUILD)/rtl/piert_logic_cosim.vvp

$(BUILD)/rtl/piert_logic_cosim.vvp: $(RTL) rtl/piert_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s piert_logic_cosim -o $@ $^
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL); synth -top piert_logic; check -assert"

# the committed array netlist must be what its generator writes
array:
	mkdir -p $(BUILD)
	$(PYTHON) tools/gen_cdac_array.py $(BUILD)/piert_cdac_array.spice
	cmp $(BUILD)/piert_cdac_array.spice circuit/piert_cdac_array.spice

# Magic runs in batch and exits 0 after a Tcl error, which leaves no GDS behind
layout:
	mkdir -p $(BUILD)
	rm -f $(BUILD)/layout/piert_cdac_array.gds $(BUILD)/layout/piert_cdac_array.mag
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/piert_cdac_array.tcl </dev/null >$(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	test -s $(BUILD)/layout/piert_cdac_array.gds || { cat $(BUILD)/layout.log; exit 1; }
	rm -f $(BUILD)/layout/piert_comparator.gds $(BUILD)/layout/piert_comparator.mag
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/piert_comparator.tcl </dev/null >$(BUILD)/layout_comparator.log 2>&1 || { cat $(BUILD)/layout_comparator.log; exit 1; }
	test -s $(BUILD)/layout/piert_comparator.gds || { cat $(BUILD)/layout_comparator.log; exit 1; }

picture: layout
	$(PYTHON) tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py piert_comparator

# TESTS

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# The shell's times builtin counts every process that it and its children waited for,
# the simulators included. It writes to a file, because in a pipe it would run in a
# subshell and count nothing.
test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory build unit signoff || status=1; \
	$(PYTHON) tools/datasheet.py --out $(BUILD)/datasheet || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	mkdir -p $(BUILD); times > $(BUILD)/test_times.txt; \
	echo; echo "make test took $$(( $$(date +%s) - start )) s of wall time and $$($(CPU_MINUTES) $(BUILD)/test_times.txt) CPU minutes (user plus system)"; \
	exit $$status

# the four fields of times (shell and children, user and system) as minutes
CPU_MINUTES := awk '{ for (i = 1; i <= NF; i++) { split($$i, part, "m"); total += part[1] * 60 + part[2] } } END { printf "%.1f", total / 60 }'

# SWEEPS

# the nominal instance at each corner and three seeded ones at tt over the supply
# and temperature box; run outside CI after a circuit change, it rewrites doc/drift.rst
drift: build
	$(PYTHON) -m piert.drift

# each block's shortest bench at the crossings beyond the sign-off corners; a
# failing crossing still writes doc/crossings.rst, a run that could not be read does not
crossings: build
	signoff run crossings/crossings.toml > $(BUILD)/crossings.log 2>&1 || true
	tail -n 1 $(BUILD)/crossings.log
	$(PYTHON) tools/crossings_report.py $(BUILD)/signoff/crossings doc/crossings.rst

# PRODUCTION TRIM AND SELF-TEST

# CORNER and TEMP are taken from the command line only, since TEMP is often set in
# the environment as a folder name
TRIM_CORNER := $(if $(filter command line,$(origin CORNER)),$(CORNER),tt)
TRIM_TEMP := $(if $(filter command line,$(origin TEMP)),$(TEMP),27)

# the arguments are checked before anything is built or simulated
trim:
	@$(PYTHON) -m trim.oneoff --check --corner "$(TRIM_CORNER)" --temp "$(TRIM_TEMP)"
	@mkdir -p $(BUILD)
	@$(MAKE) --no-print-directory build >$(BUILD)/trim_build.log 2>&1 || { cat $(BUILD)/trim_build.log; exit 1; }
	@$(PYTHON) -m trim.oneoff --corner "$(TRIM_CORNER)" --temp "$(TRIM_TEMP)"

bist: build
	@signoff sim signoff/piert.toml bist --corner tt_27C_1v80 --samples 0 --out $(BUILD)/bist > $(BUILD)/bist.log 2>&1 || true
	@if grep -q '^verdict_match = ' $(BUILD)/bist/spec/bist/*/command.log 2>/dev/null; then \
		grep -hE '^(nominal instance|instance|full self-test|flag_|direct|verdict_match|miss:)' $(BUILD)/bist/spec/bist/*/command.log; \
	else \
		cat $(BUILD)/bist.log; \
		echo "make bist: the self-test bench did not run; see $(BUILD)/bist" >&2; exit 1; \
	fi

# DATASHEET

# every figure of the last sign-off run; with none in build/, the sign-off runs first
datasheet:
	@if [ ! -f $(BUILD)/signoff/piert/report.json ] || [ ! -f $(BUILD)/signoff/cdac_array/report.json ] \
		|| [ ! -f $(BUILD)/signoff/comparator/report.json ]; then \
		echo "make datasheet: no sign-off run in $(BUILD)/signoff, so make signoff runs first (about 25 minutes on 8 cores)"; \
		$(MAKE) --no-print-directory build signoff || true; \
	fi
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf $(BUILD)
