PYTHON ?= python3
# the Python with the klayout module, for the layout picture
PYTHON_EXE ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SIGNOFF = signoff
CONFIG = signoff/firma.toml
# sign-off runs at most two simulations side by side. Each simulation's CPU time grows with the
# others that share the cache and memory: with eight on 8 cores each ramp took 5.6 to 6.2
# CPU-minutes, with four 4.6 to 5.1 on the schematic leaves and 4.8 to 6.0 on the extracted ones,
# where the whole CI run took 130.8 CPU-minutes (Design failures, Leaf layouts)
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

.PHONY: all rtl flow routed array gates layout png weights ramp sine sine_corners sine_no_delay logic curves offset crossings duty metastability wires tolerance tolerance_power test pytest signoff clean FORCE

all: rtl flow routed layout

rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

array: spice/cap_array.spice

spice/cap_array.spice: scripts/cap_array.py
	$(PYTHON) scripts/cap_array.py > $@

# drawn leaves, each from the kit's generators; Magic writes the GDS that sign-off reads
LAYOUT_CELLS = cap_array bootstrap_switch comparator comparator_clock
LAYOUT_PICTURES = $(LAYOUT_CELLS:%=doc/%.png)

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  grep -q "^$$cell written" build/layout/$$cell.log || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

png: $(LAYOUT_PICTURES)

$(LAYOUT_PICTURES): doc/%.png: layout scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/$*.gds $@

# bit weights and top-plate parasitic of the extracted array
weights: layout
	$(SIGNOFF) extract signoff/cap_array.toml cap_array
	$(PYTHON) -m firma.array_weights build/extracted/cap_array.spice --layout build/layout/cap_array.mag

# controller through the stock OpenROAD flow, once for every build
FLOW_RESULTS = build/flow/results/sky130hd/sar_ctrl/base

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/sar_ctrl.sv flow/run.sh flow/config.mk flow/sar_ctrl.sdc \
		flow/post_floorplan.tcl flow/pre_cts.tcl flow/post_cts.tcl flow/post_global_route.tcl signoff/firma.limits.toml
	flow/run.sh

# routed controller at transistor level with its clock tree, for the power bench
routed: build/sar_ctrl_routed.spice

build/sar_ctrl_routed.spice: $(FLOW_RESULTS)/6_final.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice sar_ctrl $@ \
		--ports rtl/sar_ctrl.sv --spef $(FLOW_RESULTS)/6_final.spef

# Yosys's netlist at transistor level, with no clock tree
gates: build/sar_ctrl_gates.spice

$(LIBERTY):
	mkdir -p build/lib
	ln -sf $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/sar_ctrl_gates.v: rtl/sar_ctrl.sv scripts/synth_ctrl.ys $(LIBERTY)
	TMPDIR=/tmp yosys -q -l build/synth_ctrl.log -s scripts/synth_ctrl.ys

build/sar_ctrl_gates.spice: build/sar_ctrl_gates.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice sar_ctrl $@

# whole converter at the typical corner: eight codes and their errors
ramp: rtl layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --samples 0 --out build/ramp_tt

# the converter and the model on a coherent sine at ss, as in CI; at tt and ff once
# outside CI, about 9 CPU-minutes a corner; and at ss with the model's turn-off
# delay set to zero, which the bench must catch
sine: rtl layout
	$(SIGNOFF) sim $(CONFIG) sine --corner ss --samples 0 --out build/sine_ss

SINE_CORNERS = tt ff

sine_corners: rtl layout
	$(MAKE) -j2 $(foreach corner,$(SINE_CORNERS),build/sine_$(corner).log)

build/sine_%.log: FORCE
	$(SIGNOFF) sim $(CONFIG) sine --corner $* --samples 0 --out build/sine_$* > $@ 2>&1

sine_no_delay: rtl layout
	$(SIGNOFF) run studies/sine_no_delay.toml

# controller's self-checking bench and reset test around the ideal model
logic:
	$(PYTHON) -m firma.logic_bench build/logic

# longer records of the model on the parameters of fresh model bench runs, and the
# datasheet's curves; outside CI, about 7 CPU-minutes a corner and 5 for the records
CURVE_CORNERS = tt ss ff

curves: rtl layout
	mkdir -p build/curves
	$(MAKE) -j3 $(foreach corner,$(CURVE_CORNERS),build/curves/model_$(corner).log)
	$(PYTHON) -m firma.model_curves build/curves/model_ss/spec/model/ss build/curves/ss
	$(PYTHON) -m firma.datasheet_plots build/curves doc

build/curves/model_%.log: FORCE
	$(SIGNOFF) sim $(CONFIG) model --corner $* --samples 0 --out build/curves/model_$* > $@ 2>&1

# each transient at the deck's own tolerance against the same deck at the
# configuration's reltol; outside CI, since the reference runs take about 20 CPU-minutes each
TOLERANCE_CORNERS = tt ss ff
TOLERANCE_RUNS = $(foreach corner,$(TOLERANCE_CORNERS),build/tolerance/$(corner)_reference) \
	$(foreach corner,$(TOLERANCE_CORNERS),build/tolerance/$(corner))
TOLERANCE_JOBS ?= 3

tolerance: all
	$(MAKE) -j$(TOLERANCE_JOBS) $(TOLERANCE_RUNS)
	$(PYTHON) -m firma.tolerance ramp build/tolerance $(TOLERANCE_CORNERS)

tolerance_power: all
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

# every drawn leaf's own configuration, then the converter's; a failed leaf stops nothing after it
signoff: all
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/$$cell.toml || status=1; \
	done; \
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG) || status=1; \
	exit $$status

# runs outside CI, recorded in the README
offset: layout
	$(SIGNOFF) sim studies/comparator_offset.toml comparator_offset --corner tt --samples 30 --at ramp_reach=40e-3 --out build/offset

crossings: all
	$(SIGNOFF) run studies/crossings.toml

# msb settling with the array's routes as the kit's metal resistors, at ss and at ss and 125 C
wires: layout
	$(SIGNOFF) run studies/wires.toml

# window of late decisions and their rate at mid-scale, from three short benches at ss
METASTABILITY = build/metastability

metastability: layout
	$(SIGNOFF) sim $(CONFIG) comparator --corner ss --samples 0 --out $(METASTABILITY)/comparator
	$(SIGNOFF) sim $(CONFIG) comparator_noise --corner ss --samples 0 --out $(METASTABILITY)/noise
	$(SIGNOFF) sim $(CONFIG) settle --corner ss --samples 0 --out $(METASTABILITY)/settle
	$(PYTHON) -m firma.metastability $(METASTABILITY)/comparator/spec/comparator/ss/run.log \
		$(METASTABILITY)/noise/spec/comparator_noise/ss/post.log $(METASTABILITY)/settle/spec/settle/ss/run.log

duty: all
	$(SIGNOFF) run studies/duty.toml

test: all pytest signoff

clean:
	rm -rf build
