# ----------------------------------------------------------------------------
# Makefile  Autodrop build, hop and test targets
# ----------------------------------------------------------------------------

LEAVES     := ad_bias ad_ota ad_pass ad_ladder ad_cmp_mid ad_timer ad_driver ad_dropper ad_replica
NETLISTS   := $(LEAVES:%=build/netlists/%.spice)
XSCHEMRC   := xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory'

PYTHON     ?= python3
CONFIG     := signoff/autodrop.toml

.PHONY: all netlists rtl hop test clean layout extract layout-png

all: netlists rtl layout extract

# ----------------------------------------------------------------------------
# main job: one down-hop and one up-hop at typical, with a plot of VDDINT
# ----------------------------------------------------------------------------

HOP_RUN    := build/signoff/autodrop.sim.uphop/spec/uphop

hop: all
	signoff sim $(CONFIG) uphop --corner tt --samples 0 --at cload=30p --at iload=10u
	$(PYTHON) tools/plot_hop.py $$(ls -d $(HOP_RUN)/tt*/ | head -1)uphop.txt doc/hop_tt.png

# datasheet curves at typical: down-hop, up-hop and loop gain (generated PNGs)
PLOTS      := build/plots
PLOT_SPEC   = $(PLOTS)/$(1)/spec/$(1)

.PHONY: plots
plots: all
	rm -rf $(PLOTS)
	signoff sim $(CONFIG) downhop --corner tt --samples 0 --at cload=15p,30p --at iload=10u \
	    -j 2 --out $(PLOTS)/downhop
	signoff sim $(CONFIG) uphop --corner tt --samples 0 --at cload=30p --at iload=10u,5m \
	    -j 2 --out $(PLOTS)/uphop
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at cload=30p --at iload=10u,5m \
	    --at level=1.1,1.4 -j 2 --out $(PLOTS)/loop
	$(PYTHON) tools/plot_datasheet.py downhop doc/downhop_tt.png $(call PLOT_SPEC,downhop)/tt_*
	$(PYTHON) tools/plot_datasheet.py uphop doc/uphop_tt.png $(call PLOT_SPEC,uphop)/tt_*
	$(PYTHON) tools/plot_datasheet.py loop doc/loop_tt.png $(call PLOT_SPEC,loop)/tt_*

# ----------------------------------------------------------------------------
# tests that CI runs: measurement tests, sign-off of every configuration,
# then the pending list
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	bash tools/signoff_all.sh

# schematics to netlists
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch | build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/netlists $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# block benches while designing: signoff decks by bench name,
# make bench BENCH=timer_block CORNER=tt, and the plain decks of the
# bias cell, ladder and sequencer, make block BENCH=ad_ladder CORNER=tt
.PHONY: bench
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)

BENCH      ?= timer_block
CORNER     ?= tt
PROCESS_tt := tt
PROCESS_ss_hot  := ss
PROCESS_ss_cold := ss
PROCESS_ff_cold := ff
PROCESS_ff_hot  := ff
VDD_tt     := 1.80
VDD_ss_hot := 1.71
VDD_ss_cold := 1.71
VDD_ff_cold := 1.95
VDD_ff_hot := 1.95
TEMP_tt    := 27
TEMP_ss_hot := 85
TEMP_ss_cold := -40
TEMP_ff_cold := -40
TEMP_ff_hot := 85

.PHONY: block
DRAWN      := $(patsubst xschem/%.sch,build/netlists/%.spice,$(wildcard xschem/ad_*.sch))

block: $(DRAWN) | build/blocks
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' -e 's|@PROCESS@|$(PROCESS_$(CORNER))|g' \
	    -e 's|@VDD@|$(VDD_$(CORNER))|g' -e 's|@TEMP@|$(TEMP_$(CORNER))|g' \
	    benches/blocks/$(BENCH).sp > build/blocks/$(BENCH).$(CORNER).sp
	ngspice -b build/blocks/$(BENCH).$(CORNER).sp > build/blocks/$(BENCH).$(CORNER).log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ += ' build/blocks/$(BENCH).$(CORNER).log; exit $$status

build/blocks:
	mkdir -p $@

# sequencer image and its d_cosim card
rtl: build/rtl/ad_seq.vvp build/rtl/ad_seq_cosim.spice

build/rtl/ad_seq.vvp: rtl/ad_seq.sv | build/rtl
	iverilog -g2012 -o $@ $<

# Rewritten with the image, so a copy of the tree names its own image.
build/rtl/ad_seq_cosim.spice: build/rtl/ad_seq.vvp
	echo '.model ad_seq_logic d_cosim simulation="ivlng" delay=10p sim_args=["$(CURDIR)/$<"]' > $@

build/rtl:
	mkdir -p $@

# block benches and the down-hop at the crossings of process, temperature,
# supply and passives (run outside CI)
CROSSINGS  := benches/crossings/crossings.toml
.PHONY: crossings
crossings: all
	signoff sim $(CROSSINGS) dropper_block driver_block replica_block timer_block \
	    cmp_block ota_block hold_sweep pass_device --samples 0 -j 4 --out build/crossings/blocks \
	    > build/crossings.blocks.txt; status=$$?; cat build/crossings.blocks.txt; exit $$status
	signoff sim $(CROSSINGS) downhop --samples 0 --at cload=15p,30p --at iload=10u,1m,5m -j 4 \
	    --out build/crossings/downhop > build/crossings.downhop.txt; \
	    status=$$?; cat build/crossings.downhop.txt; exit $$status

# a down-hop requested 3, 4 and 8 us after the supplies, VREF and IBIAS rise
# from 0 V over 100 ns, 15 pF and 10 uA, at every corner (run outside CI)
STARTUP    := benches/startup/startup.toml
.PHONY: hop-after-startup
hop-after-startup: all
	signoff sim $(STARTUP) hop_after_startup --samples 0 --at hopat=3005n,4005n,8005n \
	    --at cload=15p --at iload=10u -j 4 --out build/startup \
	    > build/startup.txt; status=$$?; cat build/startup.txt; exit $$status

# model's landing from 10 to 40 pF at each corner, from the parameter files
# that the model bench writes, with the transistors' landing beside it; one
# corner at a time, because each run holds two ngspice jobs (outside CI).
# The agreement row stands at tt alone, so signoff's verdict at the other
# corners is not the target's; the plot fails on a run that left no figures.
LANDING_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
.PHONY: landing
landing: all
	rm -rf build/landing
	for corner in $(LANDING_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --at cload=10p,15p,30p -j 1 \
	        --out build/landing/$$corner; \
	done
	$(PYTHON) model/plot_landing.py doc/landing_vs_cl.png build/landing/*/spec/model/*/

# ----------------------------------------------------------------------------
# drawn core: Magic script to GDS in build/layout, pictures in doc/
# ----------------------------------------------------------------------------

DRAWN_CELLS := ad_dropper ad_driver ad_replica ad_timer
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/draw.tcl | build/layout
	rm -f $@
	OUT_DIR=build/layout CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

build/layout:
	mkdir -p $@

# Extracted netlists with parallel fingers merged, which the macro's
# configuration simulates in place of the flat extraction (a third of the
# time for the same wiring capacitance)
extract: $(DRAWN_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/netlists/%.spice layout/extract.tcl | build/merged
	rm -f $@
	cd build/merged && CELL=$* GDS=../layout/$*.gds OUT=$*.spice \
	    PORTS="$$(sed -n 's/^\.subckt $* //p' ../netlists/$*.spice)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/merged/$*.log"; exit 1; }

build/merged:
	mkdir -p $@

layout-png: layout
	for cell in $(DRAWN_CELLS); do \
	    GDS=build/layout/$$cell.gds PNG=doc/layout_$$cell.png \
	    LYP=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    klayout -zz -r tools/layout_png.py || exit 1; \
	done

# ----------------------------------------------------------------------------
# sequencer through the stock OpenROAD flow, sky130hd; doc/seq_layout.png is
# generated from its routed GDS
# ----------------------------------------------------------------------------

FLOW_GDS    := build/flow/results/sky130hd/ad_seq/base/6_final.gds

.PHONY: flow flow-png

flow:
	bash flow/run.sh

flow-png:
	@test -s $(FLOW_GDS) || { echo "no routed sequencer, run make flow first"; exit 1; }
	GDS=$(FLOW_GDS) PNG=doc/seq_layout.png \
	    LYP=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    klayout -zz -r tools/layout_png.py
