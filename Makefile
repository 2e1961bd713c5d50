# ----------------------------------------------------------------------
# Makefile   views, tests and sign-off runs of Plecta
# ----------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
OPENVAF  := openvaf
BUILD    := build

# ---------------------------------------------------------------- primitive instances

# Cells of the track-and-hold that the instances below do not cover;
# blocks/th/sizes.tcl names them, and make th draws them again when the
# sizing renames one.
TH_CELLS := plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none \
            plecta_mim_cc_1x1_u0p09_r0 \
            plecta_mim_cc_1x1_u0p15_r0 \
            plecta_mim_cc_1x1_u0p25_r0 \
            plecta_mim_cc_1x1_u0p5_r0 \
            plecta_nsw_w0p5_l0p15_f1_d1_none \
            plecta_nsw_w15_l0p15_f4_d2_none \
            plecta_nsw_w1_l0p15_f1_d1_none \
            plecta_nsw_w2_l0p15_f1_d1_none \
            plecta_nsw_w4_l0p15_f1_d1_none \
            plecta_nsw_w6p5_l0p15_f2_d1_none \
            plecta_nsw_w7_l0p15_f2_d1_none \
            plecta_psw_w0p42_l0p15_f1_d1_none \
            plecta_psw_w13_l0p15_f4_d1_none \
            plecta_psw_w14_l0p15_f4_d1_none \
            plecta_psw_w2_l0p15_f1_d1_none \
            plecta_psw_w4_l0p15_f1_d1_none

plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none_ARGS := prims/dnw_ring.tcl content=plecta_nsw_w15_l0p15_f4_d2_none
plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none_NEEDS := $(BUILD)/stamp/plecta_nsw_w15_l0p15_f4_d2_none
plecta_mim_cc_1x1_u0p09_r0_ARGS                     := prims/mim_array.tcl groups=1 units=1 unit=0.09 ring=0
plecta_mim_cc_1x1_u0p15_r0_ARGS                     := prims/mim_array.tcl groups=1 units=1 unit=0.15 ring=0
plecta_mim_cc_1x1_u0p25_r0_ARGS                     := prims/mim_array.tcl groups=1 units=1 unit=0.25 ring=0
plecta_mim_cc_1x1_u0p5_r0_ARGS                      := prims/mim_array.tcl groups=1 units=1 unit=0.5 ring=0
plecta_nsw_w0p5_l0p15_f1_d1_none_ARGS               := prims/switch_pair.tcl type=n w=0.5 l=0.15 fingers=1 devices=1
plecta_nsw_w15_l0p15_f4_d2_none_ARGS                := prims/switch_pair.tcl type=n w=15 l=0.15 fingers=4 devices=2
plecta_nsw_w1_l0p15_f1_d1_none_ARGS                 := prims/switch_pair.tcl type=n w=1 l=0.15 fingers=1 devices=1
plecta_nsw_w2_l0p15_f1_d1_none_ARGS                 := prims/switch_pair.tcl type=n w=2 l=0.15 fingers=1 devices=1
plecta_nsw_w4_l0p15_f1_d1_none_ARGS                 := prims/switch_pair.tcl type=n w=4 l=0.15 fingers=1 devices=1
plecta_nsw_w6p5_l0p15_f2_d1_none_ARGS               := prims/switch_pair.tcl type=n w=6.5 l=0.15 fingers=2 devices=1
plecta_nsw_w7_l0p15_f2_d1_none_ARGS                 := prims/switch_pair.tcl type=n w=7 l=0.15 fingers=2 devices=1
plecta_psw_w0p42_l0p15_f1_d1_none_ARGS              := prims/switch_pair.tcl type=p w=0.42 l=0.15 fingers=1 devices=1
plecta_psw_w13_l0p15_f4_d1_none_ARGS                := prims/switch_pair.tcl type=p w=13 l=0.15 fingers=4 devices=1
plecta_psw_w14_l0p15_f4_d1_none_ARGS                := prims/switch_pair.tcl type=p w=14 l=0.15 fingers=4 devices=1
plecta_psw_w2_l0p15_f1_d1_none_ARGS                 := prims/switch_pair.tcl type=p w=2 l=0.15 fingers=1 devices=1
plecta_psw_w4_l0p15_f1_d1_none_ARGS                 := prims/switch_pair.tcl type=p w=4 l=0.15 fingers=1 devices=1

# Each instance is a cell name and the generator call that draws it.
# The signoff configurations list the same cell names.
PRIM_CELLS := plecta_mim_cc_2x2_u1p0_r1 \
              plecta_nsw_w10_l0p15_f2_d2_none \
              plecta_psw_w6_l0p5_f2_d2_none \
              plecta_res_xhpo_w5p73_l25_s8_g2_d1 \
              plecta_nmirror_w2_l16_f1_r4_d1 \
              plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1 \
              plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none \
              $(TH_CELLS)

plecta_mim_cc_2x2_u1p0_r1_ARGS       := prims/mim_array.tcl groups=2 units=2 unit=1.0 ring=1
plecta_nsw_w10_l0p15_f2_d2_none_ARGS := prims/switch_pair.tcl type=n w=10 l=0.15 fingers=2 devices=2
plecta_psw_w6_l0p5_f2_d2_none_ARGS   := prims/switch_pair.tcl type=p w=6 l=0.5 fingers=2 devices=2
plecta_res_xhpo_w5p73_l25_s8_g2_d1_ARGS := prims/res_array.tcl width=5.73 length=25 segments=8 groups=2 dummies=1
plecta_nmirror_w2_l16_f1_r4_d1_ARGS     := prims/mirror.tcl type=n w=2 l=16 fingers=1 ratio=4 dummies=1

# A ring cell around a content cell is drawn after its content.
plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1_ARGS := prims/ptap_ring.tcl content=plecta_nmirror_w2_l16_f1_r4_d1
plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1_NEEDS := $(BUILD)/stamp/plecta_nmirror_w2_l16_f1_r4_d1
plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none_ARGS := prims/dnw_ring.tcl content=plecta_nsw_w10_l0p15_f2_d2_none
plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none_NEEDS := $(BUILD)/stamp/plecta_nsw_w10_l0p15_f2_d2_none

VIEW_KINDS := sym lef spice

# ---------------------------------------------------------------- targets

.PHONY: all prims views check-rings probe-rings lock sizing devices th model fit check-model test signoff-rc characterise grid crossings clean

all: prims th model

prims: $(PRIM_CELLS:%=$(BUILD)/stamp/%)

# A generator writes the cell named by its parameters; the stamp is only
# made when that name is the one expected here.
.SECONDEXPANSION:
$(BUILD)/stamp/%: prims/lib.tcl sizing/sampling.tcl $$(firstword $$($$*_ARGS)) $$($$*_NEEDS)
	@mkdir -p $(BUILD)/stamp $(BUILD)/log
	@echo "draw $*"
	@$(MAGIC) $($*_ARGS) </dev/null >$(BUILD)/log/$*.log 2>&1 \
	    || { tail -n 20 $(BUILD)/log/$*.log; exit 1; }
	@for kind in gds $(VIEW_KINDS); do \
	    test -s $(BUILD)/$$kind/$*.$$kind \
	        || { echo "$*: no $$kind view written"; exit 1; }; \
	done
	@touch $@

# Copies fresh views over the committed ones; run after a generator change
# and commit the result (signoff's rebuilt check compares the two).
views: prims th
	@for cell in $(PRIM_CELLS); do \
	    for kind in $(VIEW_KINDS); do \
	        mkdir -p views/$$kind; \
	        cp $(BUILD)/$$kind/$$cell.$$kind views/$$kind/; \
	    done; \
	done
	cp $(BUILD)/th/plecta_th.sch $(BUILD)/th/plecta_th.sym blocks/th/
	cp $(BUILD)/th/plecta_th.lef blocks/th/
	cp $(BUILD)/th/stress.sp benches/stress.sp

# ---------------------------------------------------------------- ring check

# Every primitive holds a tap ring or a dummy ring, but the single MiM
# cells drawn with ring=0 (C1 to C6 of the track-and-hold), whose match
# does not matter.
RING_CELLS := $(filter-out plecta_mim_%_r0,$(PRIM_CELLS))

# The track-and-hold's layout declares no ring of its own; the check
# follows it into every library cell that it places.
check-rings: prims th
	@tclsh checks/ring_check.tcl $(RING_CELLS:%=$(BUILD)/mag/%.mag) $(BUILD)/mag/plecta_th.mag

# A score, not a gate: random ring deletions against the check.
probe-rings: prims
	@tclsh tests/probes/ring_probe.tcl $(BUILD)/probe $(RING_CELLS:%=$(BUILD)/mag/%.mag)

# ---------------------------------------------------------------- sizing

# Device figures from ngspice, then the block sizes and doc/sizing.rst.
# The track-and-hold's sizing draws its library cells with Magic for
# their area, each run in a folder of its own.
# Commit the four generated files with their generators.
devices:
	@mkdir -p $(BUILD)/devices
	tclsh sizing/device_figures.tcl sizing/devices.tcl $(BUILD)/devices

sizing: devices
	tclsh sizing/th_sizes.tcl blocks/th/sizes.tcl $(BUILD)/cells/th
	tclsh sizing/cfe_sizes.tcl blocks/cfe/sizes.tcl
	tclsh sizing/doc.tcl doc/sizing.rst $(BUILD)/cells/doc

lock:
	rsync -rl --exclude pending ../shared/lock/signoff/ signoff/

# ---------------------------------------------------------------- track-and-hold schematic

# The schematic and its symbol are drawn again from the sizes on every
# run, so a sizing change reaches the netlist; make views copies both to
# blocks/th, where they are committed with their generator. The symbol
# must sit beside the schematic, because xschem takes a top-level
# subcircuit's port order from it.
TH_SIZES  ?= blocks/th/sizes.tcl
TH_SOURCE ?= $(BUILD)/th
TH_BUILD  ?= $(BUILD)/th
TH_LAYOUT ?= $(BUILD)

XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
          --tcl 'set undo_type memory; set top_is_subckt 1'

# xschem runs that start together under a HOME without .xschem can exit
# 1 with no netlist, so the folder is made first. A symbol that xschem
# can't find only leaves an "IS MISSING" comment and exit 0.
# The netlist names the library cells without their subcircuits and is
# kept as xschem wrote it for LVS; plecta_th_bench.spice includes it
# after the cells' SPICE views, so a bench can load the block alone.
# The sizes follow the sizing code; the device figures they read are
# committed, so no simulation runs here.
blocks/th/sizes.tcl: sizing/th_sizes.tcl sizing/sampling.tcl sizing/devices.tcl
	tclsh sizing/th_sizes.tcl $@ $(BUILD)/cells/th

th: $(TH_SIZES)
	@tclsh blocks/th/draw_cells.tcl $(TH_SIZES)
	tclsh blocks/th/schematic.tcl $(TH_SIZES) $(TH_SOURCE)
	@mkdir -p $(TH_BUILD) "$$HOME/.xschem"
	@rm -f $(TH_BUILD)/plecta_th.spice $(TH_BUILD)/plecta_th_bench.spice
	@$(XSCHEM) -o $(TH_BUILD) -N plecta_th.spice $(TH_SOURCE)/plecta_th.sch \
	    >$(TH_BUILD)/xschem.log 2>&1 \
	    || { cat $(TH_BUILD)/xschem.log; exit 1; }
	@grep -q '^\.subckt plecta_th ' $(TH_BUILD)/plecta_th.spice \
	    || { echo "th: xschem wrote no subcircuit plecta_th"; cat $(TH_BUILD)/xschem.log; exit 1; }
	@! grep 'IS MISSING' $(TH_BUILD)/plecta_th.spice \
	    || { echo "th: xschem found no symbol for the cells above"; exit 1; }
	@echo "netlist $(TH_BUILD)/plecta_th.spice"
	tclsh blocks/th/bench_netlist.tcl $(TH_BUILD)/plecta_th.spice $(TH_BUILD)/plecta_th_bench.spice
	tclsh benches/stress_deck.tcl $(TH_BUILD)/plecta_th.spice $(TH_BUILD)/stress.sp \
	    $$(ls views/spice/*.spice build/spice/*.spice)
	@mkdir -p $(TH_LAYOUT)/log
	@rm -f $(TH_LAYOUT)/mag/plecta_th.mag $(TH_LAYOUT)/gds/plecta_th.gds $(TH_LAYOUT)/th/plecta_th.lef
	@$(MAGIC) blocks/th/layout.tcl $(TH_SIZES) $(TH_LAYOUT) </dev/null >$(TH_LAYOUT)/log/plecta_th_layout.log 2>&1 \
	    || { grep -v '^ ' $(TH_LAYOUT)/log/plecta_th_layout.log | tail -n 20; exit 1; }
	@for view in mag/plecta_th.mag gds/plecta_th.gds th/plecta_th.lef; do \
	    test -s $(TH_LAYOUT)/$$view || { echo "th: layout.tcl wrote no $$view"; exit 1; }; \
	done
	@echo "layout $(TH_LAYOUT)/gds/plecta_th.gds"

# ---------------------------------------------------------------- behavioural model

# The per-corner values come from models/plecta_th_params.va, which
# openvaf finds beside the model.
model: $(BUILD)/osdi/plecta_th.osdi

$(BUILD)/osdi/plecta_th.osdi: models/plecta_th.va models/plecta_th_params.va
	@mkdir -p $(@D)
	$(OPENVAF) -o $@ models/plecta_th.va

# Refits the parameter sets on the capacitance-only extraction at the CI
# corners; commit what it writes.
fit: all
	tclsh models/fit.tcl

# The model against the block's figures of the CI sign-off run, which
# make test runs first.
check-model: model
	tclsh checks/model_agreement.tcl

test: all
	tclsh tests/all.tcl

# The track-and-hold's rows on Magic's rc extraction, outside CI, as the
# run plecta_th-rc (build/signoff/plecta_th-rc): its netlist simulates six
# to thirteen times slower than the capacitance-only one.
signoff-rc: all
	signoff run signoff/plecta_th.toml -D parasitics=rc -D variant=-rc

# The track-and-hold over the full grid, outside CI, as the run
# plecta_th_pvt (build/signoff/plecta_th_pvt), on every core that this
# process may use, then the crossings; doc/th_grid.tcl types the grid's
# table into doc/plecta_th_grid.rst and doc/th_grid_plot.tcl draws
# doc/plecta_th_grid.svg from the run's values, naming the
# commit, date, cores and minutes that build/signoff/plecta_th_pvt.run
# records. checks/stress_junction.tcl stands in for the junction goal, as
# in make test (signoff/pending, plecta_th_pvt:goals).
GRID_RUN = $(BUILD)/signoff/plecta_th_pvt.run

characterise: grid crossings
	tclsh checks/stress_junction.tcl $(BUILD)/signoff/plecta_th_pvt/spec/stress 0.3 \
	    $$(ls $(BUILD)/signoff/plecta_th_pvt/spec/stress)
	tclsh doc/th_grid.tcl $(BUILD)/signoff/plecta_th_pvt/spec/values.csv \
	    signoff/plecta_th_pvt.limits.toml "$$(cat $(GRID_RUN))" doc/plecta_th_grid.rst
	tclsh doc/th_grid_plot.tcl $(BUILD)/signoff/plecta_th_pvt/spec/values.csv doc/plecta_th_grid.svg

grid: all
	start=$$(date +%s); \
	signoff run signoff/plecta_th_pvt.toml; status=$$?; \
	echo "make characterise (signoff run plecta_th_pvt) at commit $$(git describe --always --dirty)" \
	    "on $$(date -u +%F), $$(nproc) cores, $$(( ($$(date +%s) - start + 30) / 60 )) min" > $(GRID_RUN); \
	exit $$status

# The shortest bench that runs the clock, feedthrough, at the crossings,
# all at 1.62 V: slow and cold, slow and hot (ss and sf at 125 C, where a
# switch is slowest), fast and hot, and the passives against the
# transistors (ss_rc_low, ff_rc_high), each at -40 and 125 C.
crossings: all
	signoff sim signoff/plecta_th_pvt.toml feedthrough --corner ss,sf,ff,ss_rc_low,ff_rc_high \
	    --at temp=-40,125 --at vdd=1.62 --out $(BUILD)/signoff/plecta_th_crossings

clean:
	rm -rf $(BUILD)
