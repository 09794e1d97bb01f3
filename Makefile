PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tubscf.toml
OUT := build/signoff

.PHONY: filter test network wiring signoff bench crossings layout merged rtl datasheet clean

# Whole filter at the typical corner, with a plot of its output samples
filter: merged
	$(SIGNOFF) sim $(CONFIG) filter --corner typical --out $(OUT)/filter
	$(PYTHON) -m measure.plot $(OUT)/filter/spec/filter/typical/filter.dat doc/filter_samples.png

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Both modes' coefficients, DC gain and amplifier 1 peak from the network's unit counts
network:
	$(PYTHON) -m measure.network cells/tubscf_sc.spice

# Wiring capacitance of the amplifier nodes in the network's extraction, which make merged writes
wiring: merged
	$(PYTHON) -m measure.wiring build/extracted/tubscf_sc.spice INN1 INN2 OUT1 OUT2

signoff: merged rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# One bench at one corner while designing: make bench BENCH=amp CORNER=slow_cold
BENCH ?= filter
CORNER ?= typical
bench: merged rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT)/$(BENCH)-$(CORNER)

# Each block's shortest bench once at the crossings that the three corners leave out. Every run
# finishes and prints its figures, and then the target fails if any run failed, missed a row or
# printed no figures.
CROSSING_CONFIG := crossings/tubscf_crossings.toml
CROSSING_BENCHES := amp amp_loop switch clkgen testmux recovery filter filter_fsel offset_fsel
CROSSING_OUT ?= build/crossings
JOBS ?= 4
crossings: merged rtl
	mkdir -p $(CROSSING_OUT)
	for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench slow_hot --corner slow_cold --at temp=85"; \
	  echo "$$bench fast_cold --corner fast_hot --at temp=-40"; \
	  echo "$$bench fast_hot_low --corner fast_hot --at vdd=1.62"; \
	  echo "$$bench slow_passives_low --corner slow_passives_low"; \
	  echo "$$bench fast_passives_high --corner fast_passives_high"; \
	done | xargs -P $(JOBS) -L 1 sh -c \
	  'log=$(CROSSING_OUT)/$$0-$$1.log; \
	   $(SIGNOFF) sim $(CROSSING_CONFIG) $$0 $$2 $$3 $$4 $$5 --out $(CROSSING_OUT)/$$0-$$1 > $$log 2>&1; \
	   status=$$?; \
	   grep -E "^($$0 |row )" $$log; \
	   if ! grep -qE "^$$0 [^:]*: [A-Za-z_][A-Za-z0-9_]*=[-+.0-9]" $$log; then \
	     echo "$$0 $$1: no figures, see $$log"; exit 1; \
	   fi; \
	   if [ $$status -ne 0 ]; then echo "$$0 $$1: signoff sim exited with $$status, see $$log"; exit 1; fi' \
	  || { echo "crossings: a run failed, missed a row or printed no figures" >&2; exit 1; }

# Drawn blocks; Magic's cell views, logs and GDS stay in build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	for block in tubscf_core tubscf_sc; do \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/$$block.tcl > $$block.log 2>&1) || exit 1; \
	  test -s build/layout/$$block.gds || exit 1; \
	done

# The drawn blocks' extractions as the whole filter simulates them: signoff's extraction of each block
# with its parallel fingers merged into one instance (build/layout/BLOCK_merged.spice). signoff matches
# each against the schematic and against its own extraction's capacitance. Apart from layout, because
# the extraction runs the match and a layout that LVS refuses must still build.
merged: layout
	for block in tubscf_core tubscf_sc; do \
	  $(SIGNOFF) extract signoff/$$block.toml $$block > build/layout/$$block.extract.log 2>&1 \
	    || { cat build/layout/$$block.extract.log; exit 1; }; \
	  $(PYTHON) -m layout.merge_fingers build/extracted/$$block.spice build/layout/$${block}_merged.spice || exit 1; \
	done

# Datasheet tables and frequency response from the last make signoff
datasheet:
	$(PYTHON) -m measure.datasheet $(OUT)/tubscf --core $(OUT)/tubscf_core signoff/tubscf_core.toml \
	  --network $(OUT)/tubscf_sc signoff/tubscf_sc.toml

# Sequencer RTL compiled for ngspice's d_cosim
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tubscf_seq.vvp rtl/tubscf_seq.sv

clean:
	rm -rf build
