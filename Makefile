XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/test_counter.so

.PHONY: all netlists cosim tone0 test signoff plots clean dc_hold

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
	$(MAKE) signoff

signoff: netlists cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# 20 us of the whole amplifier, too long for CI
dc_hold: netlists cosim
	signoff sim records/long.toml dc_hold --corner typical --out build/records/dc_hold

clean:
	rm -rf build

plots:
	python3 -m newsa.plots build/signoff/newsa/spec/tone0/typical_vdd_1.08 doc/tone0_spectrum.png
