# Initra UWB LNA

CONFIG := signoff/initra.toml
BENCHES := sparam noise stability dac function headroom
CORNERS := tt ss_hot ss_cold ff_cold
CIRCUITS := $(wildcard circuit/*.spice)

.PHONY: all build typical headroom linearity test check signoff plots clean

all: typical

# Parse every block with the kit's models
build: build/parse.log

build/parse.log: $(CIRCUITS) scripts/parse_check.tcl
	@mkdir -p build
	tclsh scripts/parse_check.tcl $(CIRCUITS) > $@.tmp && mv $@.tmp $@
	@tail -n 1 $@

# Every bench at the typical corner, figures printed
typical: build
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Headroom at codes 0 and 15 at every corner; no row reads it, so signoff run leaves it out
headroom:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) headroom --corner $$corner --out build/headroom/$$corner || exit 1; \
	done

# Two-tone linearity at the trim pick at every corner; no row reads it, so signoff run leaves it out
linearity:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) linearity --corner $$corner --out build/linearity/$$corner || exit 1; \
	done

# The project's own tests
check:
	tclsh tests/all.tcl

# The whole sign-off, every configuration in signoff/
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: build check signoff

# Datasheet curves from the tt runs of the last sign-off (needs matplotlib)
plots:
	python3 scripts/plot_curves.py

clean:
	rm -rf build
