# Initra UWB LNA

CONFIG := signoff/initra.toml
# The shared DAC's own bench runs with band group 1 only
BENCHES := sparam noise stability function headroom standby wake $(if $(filter signoff/initra.toml,$(CONFIG)),dac)
RUN := $(basename $(notdir $(CONFIG)))
JOBS := $(shell nproc)
CORNERS := tt ss_hot ss_cold ff_cold
CIRCUITS := $(wildcard circuit/*.spice)
# initra_core.spice and initra_hb_core.spice include their children themselves
CHILDREN := circuit/initra_cg_pair.spice circuit/initra_cs_pair.spice circuit/initra_trim_dac.spice \
	circuit/initra_hb_cg_pair.spice circuit/initra_hb_cs_pair.spice circuit/initra_hb_wires.spice

.PHONY: all build typical headroom linearity crossings pairs hb-wires layout layout-plot test check signoff plots datasheet-table model-sweeps clean

all: typical

# Parse every block with the kit's models, and compile the model
build: build/parse.log build/model/initra_lna.osdi

build/parse.log: $(CIRCUITS) scripts/parse_check.tcl
	@mkdir -p build
	tclsh scripts/parse_check.tcl $(filter-out $(CHILDREN),$(CIRCUITS)) > $@.tmp && mv $@.tmp $@
	@tail -n 1 $@

build/model/initra_lna.osdi: model/initra_lna.va
	@mkdir -p build/model
	@rm -f $@
	openvaf model/initra_lna.va -o $@
	@test -s $@

# Every bench at the typical corner in one run over the machine's cores, figures printed;
# CONFIG=signoff/initra_hb.toml runs Initra HB
typical: build layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/typical/$(RUN)

# Headroom at codes 0 and 15 at every corner; no row reads it, so signoff run leaves it out
headroom: build layout
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) headroom --corner $$corner --out build/headroom/$(RUN)/$$corner || exit 1; \
	done

# Two-tone linearity at the trim pick at every corner; no row reads it, so signoff run leaves it out
linearity: build layout
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) linearity --corner $$corner --out build/linearity/$(RUN)/$$corner || exit 1; \
	done

# Each block's benches at the crossings of the ranges, outside the sign-off; every
# result is printed and recorded in doc/crossings.rst, failures too
CROSSINGS := ss_cold_slow ff_hot_low ss_hot_rc_low ff_cold_rc_high
CROSSING_BENCHES := sparam noise function linearity dac standby wake
crossings:
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim crossings/initra_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			-j $(JOBS) --out build/crossings/$$corner || status=1; \
	done; exit $$status

# IIP3 and P1dB across the band and the two-tone spectrum of the model fitted at every
# corner; no row reads them, so signoff run leaves them out. Recorded in doc/model_sweeps.rst
model-sweeps: build/model/initra_lna.osdi layout
	tclsh scripts/model_sweeps.tcl

# Type out the pair netlists from their size table
pairs:
	tclsh scripts/write_pairs.tcl

# Type out the HB core's wire loads from the extracted band-group-1 core
hb-wires: layout
	signoff extract signoff/initra_core.toml initra_core
	tclsh scripts/wire_loads.tcl build/extracted/initra_core.spice circuit/initra_hb_wires.spice

# Drawn blocks from the kit's device generators; each Magic log goes beside its GDS
BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/initra_*.tcl))
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@

# Pictures of the drawn blocks for the documents
layout-plot: layout
	@for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$block.gds doc/plots/$${block}_layout.png || exit 1; \
	done

# The project's own tests
check:
	tclsh tests/all.tcl

# The whole sign-off, every configuration in signoff/
# Initra HB starts once band group 1 has finished its spec stage, because band group
# 1's fault stage runs a few long benches and leaves most cores idle. Started side by
# side from the beginning, 16 simulations on 8 cores took 42 minutes, longer than the
# 18 and 13 minutes of the two runs one after the other.
AMPLIFIERS := signoff/initra.toml signoff/initra_hb.toml
signoff:
	@mkdir -p build/logs
	@for config in $(filter-out $(AMPLIFIERS) %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff run signoff/initra.toml, into build/logs/initra.log"; \
	signoff run signoff/initra.toml > build/logs/initra.log 2>&1 & first=$$!; \
	while kill -0 $$first 2>/dev/null && ! grep -Eq '^(PASS|FAIL|OPEN) +spec' build/logs/initra.log; do \
		sleep 10; \
	done; \
	status=0; \
	echo "== signoff run signoff/initra_hb.toml"; \
	signoff run signoff/initra_hb.toml || status=1; \
	wait $$first || status=1; \
	echo "== signoff run signoff/initra.toml"; \
	cat build/logs/initra.log; \
	exit $$status

# The project's tests run beside the sign-off, which leaves cores idle in its tails,
# and their log is printed after it
test: build layout
	@echo "== tclsh tests/all.tcl, beside the sign-off, into build/check.log"
	@tclsh tests/all.tcl > build/check.log 2>&1 & tests=$$!; \
		status=0; $(MAKE) --no-print-directory signoff || status=1; \
		wait $$tests || status=1; \
		echo "== tclsh tests/all.tcl"; cat build/check.log; exit $$status

# Datasheet curves from every corner of the last sign-off (needs matplotlib and scikit-rf)
plots:
	python3 scripts/plot_curves.py
	python3 scripts/plot_curves.py --variant hb

# Datasheet table from the last sign-off of every configuration
datasheet-table:
	python3 scripts/datasheet_table.py

clean:
	rm -rf build
