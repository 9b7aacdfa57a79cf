# PIERT 8-bit SAR ADC

PYTHON ?= python3
CONFIGS := signoff/piert.toml signoff/cdac_array.toml
BUILD := build

.PHONY: typical test build rtl array unit signoff drift trim bist datasheet clean

typical: rtl
	signoff sim signoff/piert.toml conversion --corner tt_27C_1v80

# BUILD

build: rtl array

rtl: $(BUILD)/rtl/piert_sar_cosim.vvp

$(BUILD)/rtl/piert_sar_cosim.vvp: rtl/piert_sar.sv rtl/piert_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s piert_sar_cosim -o $@ $^
	TMPDIR=/tmp yosys -q -p "read_slang rtl/piert_sar.sv; synth -top piert_sar; check -assert"

# the committed array netlist must be what its generator writes
array:
	mkdir -p $(BUILD)
	$(PYTHON) tools/gen_cdac_array.py $(BUILD)/piert_cdac_array.spice
	cmp $(BUILD)/piert_cdac_array.spice circuit/piert_cdac_array.spice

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

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory build unit signoff || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; echo "make test took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# SWEEPS

# the nominal instance over the supply and temperature box at each corner; run
# outside CI after a circuit change, it rewrites doc/drift.rst
drift:
	$(PYTHON) -m piert.drift

# NOT BUILT YET

trim bist datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf $(BUILD)
