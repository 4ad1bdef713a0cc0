# PACEL: segmented current-steering delta-sigma DAC macro (SKY130).
# make netlist   leaf schematics (xschem) -> build/netlist/CELL.spice
# make cosim     encoder and host modulator -> build/cosim/pacel_cosim.so (Verilator, for d_cosim)
# make layout    the drawn array (Magic) -> build/layout/pacel_array.gds, and its LVS schematic
# make requirements   the Python packages the project imports (requirements.txt, pinned)
# make sim       the whole circuit plays its sine at typical; writes build/sim/sine.png
# make test      what CI runs: unit tests, then signoff run on each configuration in signoff/
# make block B=opamp_ol [C=tt_27C_1v80]   one block bench (benches/blocks/blocks.toml), a design aid
# make crossings the blocks' shortest benches at the crossings (benches/crossings/crossings.toml), outside CI
# make encoder   the encoder's cocotb bench and its Icarus reset test (tests/encoder), figures only
# make flow     the encoder through the stock OpenROAD flow (sky130hd); route and slack figures
# make model [C=tt_27C_1v80]   the real-number model bench at one corner (block runs, fit, SNDR)
# make model-records [C=...]   the model's long records (linearity, SNDR against amplitude, long spectrum, delay spread)

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := pacel_unit pacel_ls pacel_latch pacel_clkdrv pacel_bias pacel_opamp pacel_fbnet
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: requirements all netlist cosim layout sim test block crossings encoder encoder_tb encoder_reset flow clean model model-records
.NOTPARALLEL:
all: netlist cosim layout

netlist: $(NETLISTS) build/netlist/pacel_bias_brk.spice

# One xschem run at a time (known trap: parallel runs can exit 1 or cut a netlist);
# HOME may be empty in CI, so the .xschem folder is made first.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The array's schematic for LVS and for the schematic view: the unit cell's xschem netlist, whose
# .subckt lines xschem writes commented for a top cell, and the hand-written array above it.
build/netlist/pacel_array.spice: build/netlist/pacel_unit.spice spice/pacel_array.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	cat spice/pacel_array.spice >> $@

# vswh_loop's loop break: pacel_bias's netlist with the shunt MSH's gate on a port of its own (DFG)
# beside DF, nothing else changed, so that the bench can cut the wire between them (Tian's double
# injection at a true break). Fails unless exactly one gate was moved.
build/netlist/pacel_bias_brk.spice: build/netlist/pacel_bias.spice
	sed -e 's/^\*\*\.subckt pacel_bias \(.*\)$$/.subckt pacel_bias_brk \1 DF DFG/' -e 's/^\*\*\.ends/.ends/' \
	  -e '/^\.end$$/d' -e 's/^XMSH VSWH DF VDDA VDDA /XMSH VSWH DFG VDDA VDDA /' $< > $@
	@test "$$(grep -c '^XMSH VSWH DFG VDDA VDDA ' $@)" = 1 && test "$$(grep -c ' DFG' $@)" = 2 \
	  && test "$$(grep -c '^\.subckt pacel_bias_brk .* DF DFG$$' $@)" = 1 \
	  || { echo "MSH's gate was not split from DF in $@"; rm -f $@; exit 1; }

# The drawn array: one Magic Tcl script, run in batch with the kit's set-up.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pacel_array.gds build/netlist/pacel_array.spice

build/layout/pacel_array.gds: layout/pacel_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

cosim: build/cosim/pacel_cosim.so

# The bench-side digital (host modulator, encoder, the ideal path's word) compiled by Verilator into
# a shared library for ngspice's d_cosim (ngspice's vlnggen script; no -march flags).
build/cosim/pacel_cosim.so: benches/cosim/pacel_cosim.v benches/cosim/pacel_ideal_word.v rtl/pacel_encoder.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- -Wall $(abspath benches/cosim/pacel_cosim.v) $(abspath benches/cosim/pacel_ideal_word.v) $(abspath rtl/pacel_encoder.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# The Python packages that the measurement, the plots, the model's fit and the tests import, at the
# versions of requirements.txt; a no-op once they are installed.
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the project's own measurement code, then the sign-off of every configuration in
# signoff/ (each NAME.toml beside its locked NAME.limits.toml), then the open items.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

test: all requirements
	$(PYTHON) -m pytest -q tests
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  TIMEFORMAT="== CPU time of signoff run $$c: %U s user, %S s system, %R s elapsed"; \
	  time signoff run $$c || rc=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$rc

# The main job: the whole circuit plays its sine at typical; a PNG of output against ideal.
sim: all requirements
	signoff sim signoff/pacel.toml sine --corner tt_27C_1v80
	$(PYTHON) benches/plots/plot_sine.py build/signoff/pacel.sim.sine/spec/sine/tt_27C_1v80/sine.txt build/sim/sine.png

# One block bench at one corner (benches/blocks/blocks.toml: leaf blocks with bench stand-ins; not judged).
C ?= tt_27C_1v80
block: all requirements
	@test -n "$(B)" || { echo "make block B=BENCH [C=CORNER]"; exit 1; }
	signoff sim benches/blocks/blocks.toml $(B) --corner $(C)

# The crossings of the specification's ranges, each bench at each corner, one run at a time; every
# run's output is kept in build/crossings/BENCH.CORNER.txt, failures too, and the target fails if any did.
CROSS_BENCHES := bias_dc unit_mc latch_skew_mc opamp_ol opamp_fbnet loops vswh_loop
CROSS_CORNERS := ss_n40C_1v98 ff_85C_1v62 ss_n40C_1v62_rclow ff_85C_1v98_rchigh
crossings: all requirements
	@mkdir -p build/crossings; rc=0; \
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b $$c"; signoff sim benches/crossings/crossings.toml $$b --corner $$c > build/crossings/$$b.$$c.txt 2>&1 || rc=1; \
	  cat build/signoff/pacel-crossings.sim.$$b/spec/$$b/$$c*/run.log 2>/dev/null \
	    | grep -E "^[a-z_0-9]+ = |stepping failed|stepping completed|ransient op" >> build/crossings/$$b.$$c.txt; \
	  grep -E "^$$b |stepping failed" build/crossings/$$b.$$c.txt; \
	done; done; exit $$rc

# The encoder's logic benches, run as the sign-off runs them (figures on stdout, run folders in build/).
encoder: encoder_tb encoder_reset

encoder_tb: requirements
	$(PYTHON) tests/encoder/run_encoder_tb.py

encoder_reset:
	bash tests/encoder/run_reset_tb.sh

# The encoder through the stock ORFS flow, one thread; run folder build/flow. The layout picture
# (doc/encoder_layout.png is a copy) is drawn from the flow's GDS by KLayout.
PYTHON_EXE ?= python3
flow:
	flow/run.sh
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/sky130hd/pacel_encoder/base/6_final.gds build/flow/encoder_layout.png

# ---- the real-number model ----
# The model bench at one corner; its run folder keeps the parameters, the noise spectrum and the
# built model that the records use.
MODEL_RUN = build/signoff/pacel.sim.model/spec/model/$(C)
model: all requirements
	signoff sim signoff/pacel.toml model --corner $(C)

# Records too long for CI, from the model bench's run at corner C (results in build/model-records/C/
# and on the console; doc/model-records.md keeps them).
model-records: model requirements
	@mkdir -p build/model-records
	$(PYTHON) model/pacel_records.py $(MODEL_RUN) build/model-records/$(C) | tee build/model-records/$(C).txt
	$(PYTHON) model/plot_spectrum.py $(MODEL_RUN)/sine_model.txt build/model-records/$(C)/spectrum.png "PACEL model, $(C)"

clean:
	rm -rf build
