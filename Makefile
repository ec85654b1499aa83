XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/test_counter.so
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= python3
LAYOUT_BLOCKS := slicer class_d integrator_pair ramp_sinks integrator pwm_ramp ugb_rc phase_balance
LAYOUT_CELLS := $(LAYOUT_BLOCKS) phase_unit
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: all netlists cosim tone0 test signoff crossed dc_hold integrator_gain balance_kick plots clean layout layout-drc layout-space layout-lvs layout-plot

all: netlists cosim tone0

netlists: $(NETLISTS)

cosim: $(COSIM)

# each run gets its own undo store, since runs started together otherwise cut netlists short
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# vlnggen names its library after a .v source, and these are .sv, so the library comes out as .so
$(COSIM): rtl/test_counter.sv rtl/test_counter_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/test_counter_cosim.sv ../../rtl/test_counter.sv > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

tone0: netlists cosim
	signoff sim signoff/newsa.toml tone0 --corner typical

test: netlists cosim
	python3 -m pytest -q tests
	$(MAKE) layout-space
	$(MAKE) signoff

# the configurations run side by side, each printing its report once it ends, since the short
# ones then fill the cores that the last long runs of newsa leave idle
signoff: netlists cosim layout
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/signoff/$${entry#*:}.log; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# crossed corners of the block benches, recorded in doc/design_review.rst and not part of ci;
# a missed row is a finding to record, so the target reports it and goes on
crossed: netlists
	-signoff run records/crossed.toml --out build/crossed
	cat build/crossed/spec/table.md

# 20 us of the whole amplifier, too long for CI
dc_hold: netlists cosim layout
	signoff sim records/long.toml dc_hold --corner typical --out build/records/dc_hold

# the in-circuit integrator gain takes 1.9 us of three phase units, so it is a record
integrator_gain: netlists
	for corner in typical slow_hot slow_cold fast_cold; do \
	  for bench in integrator_gain averaged_gain; do \
	    signoff sim records/long.toml $$bench --corner $$corner --out build/records/$${bench}_$$corner || exit 1; \
	  done; \
	done

# together-mode kick of the four balances on the whole amplifier, read by hand against
# balance_margin_together
balance_kick: netlists cosim layout
	signoff sim records/long.toml balance_kick --corner slow_cold --out build/records/balance_kick

clean:
	rm -rf build

layout: $(LAYOUT_GDS) build/layout/phase_unit.schematic.spice build/layout/phase_unit.pex.spice

# the schematic that signoff/phase_unit.toml compares, without the estimated wire loads
build/layout/phase_unit.schematic.spice: netlist/phase_unit.spice $(NETLISTS) layout/lvs_schematic.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/lvs_schematic.py phase_unit - $@

# the phase unit that signoff simulates; magic's own netlist leaves each rppd body a node with
# only capacitors, which made the phase_ramp bench ten times slower
# the resistors on intp and intn stay in four sections each, since the ramp sees their spread
# capacitance; joined whole they read kpwm 6 % high (doc/notes.rst)
build/layout/phase_unit.pex.spice: build/layout/phase_unit.gds layout/extract.tcl layout/reduce_pex.py
	LAYOUT_CELL=phase_unit LAYOUT_EXTRACT=pex magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  < /dev/null > build/layout/phase_unit.pex.log 2>&1 || { cat build/layout/phase_unit.pex.log; exit 1; }
	$(PYTHON_EXE) layout/reduce_pex.py build/layout/pex/phase_unit.spice \
	  build/layout/pex/phase_unit/phase_unit_flat.ext $@ --cell phase_unit \
	  --join --keep intp --keep intn --sections 4

# magic goes on reading stdin after a script error, hence /dev/null
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl) layout/fix_gds.py
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log
	$(PYTHON_EXE) layout/fix_gds.py build/layout/$*/$*.magic.gds $@

# density rules need the chip's fill, so blocks are checked without them; the deck's
# wide-line spacing rules report nothing, so layout/wide_space.py checks those
layout-drc: $(LAYOUT_GDS) layout-space
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  rm -rf build/layout/drc/$$cell; \
	  $(PYTHON_EXE) $(KLAYOUT_DRC) --path=build/layout/$$cell.gds --topcell=$$cell --mp=1 --no_density \
	    --run_dir=build/layout/drc/$$cell > build/layout/drc-$$cell.log 2>&1 \
	    && echo "$$cell: DRC clean" || { echo "$$cell: DRC failed, see build/layout/drc-$$cell.log"; status=1; }; \
	done; exit $$status

layout-space: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/wide_space.py $(LAYOUT_GDS)

layout-lvs: $(LAYOUT_GDS) netlists
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  out=build/layout/lvs/$$cell.out; mkdir -p build/layout/lvs; rm -f $$out; \
	  schematic=build/layout/lvs/$$cell.schematic.spice; \
	  $(PYTHON_EXE) layout/lvs_schematic.py $$cell build/layout/$$cell/$$cell.dummies $$schematic && \
	  LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null \
	    > build/layout/lvs/$$cell.magic.log 2>&1 \
	  && netgen -batch lvs "build/layout/lvs/$$cell/$$cell.spice $$cell" "$$schematic $$cell" \
	    $(NETGEN_SETUP) $$out > build/layout/lvs/$$cell.netgen.log 2>&1; \
	  if grep -q '^Final result: Circuits match uniquely' $$out 2>/dev/null \
	    && ! grep -q 'Property errors were found' $$out; then echo "$$cell: LVS match"; \
	  else echo "$$cell: LVS failed, see $$out"; status=1; fi; \
	done; exit $$status

plots:
	python3 -m newsa.plots build/signoff/newsa/spec/tone0/typical_vdd_1.08 doc/tone0_spectrum.png

layout-plot: build/layout/phase_unit.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/phase_unit_layout.png
