PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tubscf.toml
OUT := build/signoff

.PHONY: filter test signoff bench crossings clean

# Whole filter at the typical corner, with a plot of its output samples
filter:
	$(SIGNOFF) sim $(CONFIG) filter --corner typical --out $(OUT)/filter
	$(PYTHON) -m measure.plot $(OUT)/filter/spec/filter/typical/filter.dat doc/filter_samples.png

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# One bench at one corner while designing: make bench BENCH=amp CORNER=slow_cold
BENCH ?= filter
CORNER ?= typical
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT)/$(BENCH)-$(CORNER)

clean:
	rm -rf build
