# Sampler build, tests and sign-off. Run from the project root.

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp

RTL_BUILD = build/rtl
COSIM = $(RTL_BUILD)/trim_search_cosim.vvp

.PHONY: all rtl cells search-bench search-reset test check typical crossings signoff clean

all: rtl cells

# LOGIC
rtl: $(COSIM)

$(COSIM): rtl/trim_search_cosim.sv rtl/trim_search.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ rtl/trim_search_cosim.sv rtl/trim_search.sv

$(RTL_BUILD)/tb_trim_search.vvp: rtl/trim_search.sv rtl/tb_trim_search.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/trim_search.sv rtl/tb_trim_search.sv

$(RTL_BUILD)/tb_trim_reset.vvp: rtl/trim_search.sv rtl/tb_trim_reset.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/trim_search.sv rtl/tb_trim_reset.sv

search-bench: $(RTL_BUILD)/tb_trim_search.vvp
	$(VVP) -n $<

search-reset: $(RTL_BUILD)/tb_trim_reset.vvp
	$(VVP) -n $<

# GENERATED NETLIST
# The trim array is typed out by its script; the check fails when the committed copy is stale.
cells:
	tclsh scripts/trimdac.tcl
	git diff --exit-code -- cells/trimdac.spice

# CROSSINGS
# The shortest bench of every block at the corners that the supply, temperature and passive
# ranges allow beyond the signed-off four. Not part of CI; the figures are kept in doc/crossings.rst.
CROSSINGS = slow_cold_high,fast_hot_low,fast_slow_passives,slow_fast_passives
CROSSING_BENCHES = bootswitch_ron passgate_ron nocg_timing comparator_decide vtrh_supply loop cmloop noise function trim

crossings: rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: test cells signoff

typical: rtl
	signoff sim signoff/sampler.toml function --corner typical

signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
