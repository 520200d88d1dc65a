PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SIGNOFF = signoff
CONFIG = signoff/firma.toml

.PHONY: all rtl array gates ramp tolerance tolerance_power test pytest signoff clean FORCE

all: rtl gates

rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

array: spice/cap_array.spice

spice/cap_array.spice: scripts/cap_array.py
	$(PYTHON) scripts/cap_array.py > $@

# controller on kit cells at transistor level, for the power bench; no clock tree yet
gates: build/sar_ctrl_gates.spice

$(LIBERTY):
	mkdir -p build/lib
	ln -sf $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/sar_ctrl_gates.v: rtl/sar_ctrl.sv scripts/synth_ctrl.ys $(LIBERTY)
	TMPDIR=/tmp yosys -q -l build/synth_ctrl.log -s scripts/synth_ctrl.ys

build/sar_ctrl_gates.spice: build/sar_ctrl_gates.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice sar_ctrl $@

# whole converter at the typical corner: eight codes and their errors
ramp: rtl
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --out build/ramp_tt

# each transient at the deck's own tolerance against the same deck at the
# configuration's reltol; outside CI, since the reference runs take about 20 CPU-minutes each
TOLERANCE_CORNERS = tt ss ff
TOLERANCE_RUNS = $(foreach corner,$(TOLERANCE_CORNERS),build/tolerance/$(corner)_reference) \
	$(foreach corner,$(TOLERANCE_CORNERS),build/tolerance/$(corner))
TOLERANCE_JOBS ?= 3

tolerance: rtl
	$(MAKE) -j$(TOLERANCE_JOBS) $(TOLERANCE_RUNS)
	$(PYTHON) -m firma.tolerance ramp build/tolerance $(TOLERANCE_CORNERS)

tolerance_power: gates
	$(MAKE) -j2 build/tolerance/power_reference build/tolerance/power
	$(PYTHON) -m firma.tolerance power build/tolerance

tolerance_bench = $(if $(findstring power,$*),power,ramp)
tolerance_corner = $(if $(findstring power,$*),tt,$(firstword $(subst _, ,$*)))
tolerance_at = $(if $(findstring _reference,$*),--at tolerance_reference=1)

# a missed row must not stop the comparison, so the exit status is kept for it
build/tolerance/%: FORCE
	mkdir -p build/tolerance
	$(SIGNOFF) sim $(CONFIG) $(tolerance_bench) --corner $(tolerance_corner) --samples 0 $(tolerance_at) \
		--out $@ > $@.out 2>&1; echo $$? > $@.status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
