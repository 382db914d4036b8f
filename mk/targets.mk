# Stage: the project's figures against its stated targets (targets.tsv; targets/README.md).
# Each rule below measures figures from what this build just made or ran (never from a
# committed report) and writes them to $(FIG)/<group>.fig ("row<TAB>figure<TAB>value");
# `make test` measures its own wall and CPU time into $(FIG)/ci.fig, and tests/summarise.sh
# prints the rows of targets.tsv not met (targets/unmet.tcl) before its closing line.  A row
# that nothing measured, or a figure without a row, is a failure.  `make release` refuses
# while any row is unmet (mk/release.mk).
FIG      := $(BUILD)/results/figures
KIT_LEF  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
# every cell of cells/ and its kind in compare/pairs.txt (ff flop, fa adder)
fig_kind  = $(word 2,$(call cmp_row,$(1)))
FIG_ADDERS := $(foreach c,$(CELLS),$(if $(filter fa,$(call fig_kind,$(c))),$(c)))
FIG_RES  := $(FIG)/cells.res $(FIG)/adders.res $(FIG)/block.res
TEST_RESULTS += $(FIG_RES)

# ---- library cells: area against the kit equivalent, width, met1 shapes, generator time ---
$(FIG)/cells.res: $(foreach c,$(CELLS),$(BUILD)/layout/$(c)/$(c).mag $(BUILD)/views/lef/$(c).lef) \
    targets/measure_cells.tcl compare/pairs.txt
	@tests/record.sh $@ "figures: area/kit, width, met1 shapes, generator CPU of every cell of cells/" \
	    tclsh targets/measure_cells.tcl $(FIG)/cells.fig $(KIT_LEF) compare/pairs.txt $(BUILD)/views/lef \
	    $(foreach c,$(CELLS),$(BUILD)/layout/$(c)/$(c).metrics)

# ---- adders: delay and energy against fa_1 on the compare stage's bench --------------------
$(FIG)/adders.res: $(foreach k,$(CMP_CORNERS),$(foreach c,$(FIG_ADDERS),$(CMP)/knurl/$(c)/$(k).txt) \
    $(CMP)/kit/sky130_fd_sc_hd__fa_1/$(k).txt) targets/measure_adders.tcl compare/check_lib.tcl compare/pairs.txt
	@tests/record.sh $@ "figures: delay and energy of every adder against fa_1 (compare bench, tt and ss)" \
	    tclsh targets/measure_adders.tcl $(FIG)/adders.fig $(CMP) compare/pairs.txt "$(CMP_CORNERS)" $(FIG_ADDERS)

# ---- characterisation CPU (issue 16) -------------------------------------------------------
# Each .cell recipe (mk/views.mk) runs under targets/timed_shell.sh, which records the CPU the
# recipe took beside the .cell (<cell>.cell.cpu): the figure is their sum over every library
# cell and corner, i.e. the CPU that made the current Liberty.  `private`: the recipes of the
# .cell's prerequisites run under the normal shell.
$(BUILD)/views/lib/%.cell: private SHELL := $(TOP)/targets/timed_shell.sh
$(BUILD)/views/lib/%.cell: private .SHELLFLAGS = $@ -c
FIG_RES += $(FIG)/views.res
TEST_RESULTS += $(FIG)/views.res
$(FIG)/views.res: $(foreach k,$(LIB_CORNERS),$(foreach c,$(VIEW_CELLS),$(BUILD)/views/lib/$(k)/$(c).cell)) targets/measure_views.sh
	@tests/record.sh $@ "figures: characteriser CPU of every library cell and corner" \
	    targets/measure_views.sh $(FIG)/views.fig $(filter %.cell,$^)

# ---- block: max routable utilisation, checked at its edge ---------------------------------
# The whole sweep (make block-sweep, 33 routes) is too costly for CI; each map is routed at its
# reported maximum (it must route clean) and one step above (it must not).  Maxima measured with
# make block-sweep (reports/block_sweep.md); a map that moves fails its edge check until updated here.
# knurl moved 65 -> 70 % on 2026-12-17 with the denser edff_2 and sedff_1 (issue 14): it routed
# clean at 70 % and stopped in detailed placement (DPL-0036) at 75 %.  It moved back to 65 % the
# same day with the 268-site library (issue 14's early stop and met1 rule): clean at 65 %, and at
# 70 % detailed placement leaves five double-height cells unplaced (DPL-0036: fa2, fa3 and three
# flops) with the global placement density at the utilisation + 0, + 0.05, + 0.1 (the flow's)
# and + 0.15 alike.
# Cost measured on this machine: kit at 70 % 48 CPU-s, lib at 70 % 64 CPU-s, knurl at 65 %
# 195 CPU-s; one step above, placement fails (DPL-0036) within 1 s each: about 5.2 CPU minutes.
UTIL_STEP       := 5
UTIL_EDGE_kit   := 70
UTIL_EDGE_lib   := 70
UTIL_EDGE_knurl := 65
UTIL_EDGE_MAPS  := kit lib knurl
EDGE            := $(BLOCK)/edge
# edge_run(MAP, UTIL): flow/pnr.tcl at UTIL; never fails make (the exit status goes to `exit`)
define edge_run
$(EDGE)/$(1)_$(2)/exit: $(BLOCK)/$(1)/adder4.v $(BLOCK_SRC) $(KNURL_VIEWS_$(1))
	@mkdir -p $$(@D); rm -f $$(@D)/metrics.tcl $$@
	@OPENROAD=$(OPENROAD) flow/pnr.sh $$(@D) $(2) $$< $(KNURL_VIEWS_$(1)) >$$(@D)/pnr.log 2>&1; echo $$$$? >$$@
endef
edge_above = $(shell echo $$(($(UTIL_EDGE_$(1)) + $(UTIL_STEP))))
define edge_rules
$(call edge_run,$(1),$(UTIL_EDGE_$(1)))
$(call edge_run,$(1),$(call edge_above,$(1)))
$(FIG)/edge_$(1).res: $(EDGE)/$(1)_$(UTIL_EDGE_$(1))/exit $(EDGE)/$(1)_$(call edge_above,$(1))/exit \
    targets/util_edge.sh flow/check_route.tcl
	@tests/record.sh $$@ "block $(1): routes clean at its maximum $(UTIL_EDGE_$(1)) %, not at $(call edge_above,$(1)) %" \
	    targets/util_edge.sh $(1) $(UTIL_EDGE_$(1)) $(UTIL_STEP) $(EDGE)/$(1)_$(UTIL_EDGE_$(1)) \
	    $(EDGE)/$(1)_$(call edge_above,$(1)) $(BLOCK_MIN_DH_$(1)) $(FIG)/edge_$(1).edge
endef
$(foreach m,$(UTIL_EDGE_MAPS),$(eval $(call edge_rules,$(m))))
TEST_RESULTS += $(foreach m,$(UTIL_EDGE_MAPS),$(FIG)/edge_$(m).res)
# the figure: each map's verified maximum over the kit-only block's (from the runs, not from
# the edge checks' results: a result that is also another's prerequisite makes make print
# "is up to date" for it in make test)
$(FIG)/block.res: $(foreach m,$(UTIL_EDGE_MAPS),$(EDGE)/$(m)_$(UTIL_EDGE_$(m))/exit $(EDGE)/$(m)_$(call edge_above,$(m))/exit) \
    targets/measure_block.sh targets/util_edge.sh flow/check_route.tcl
	@tests/record.sh $@ "figures: block max routable utilisation of the lib and knurl maps against the kit-only block" \
	    targets/measure_block.sh $(FIG)/block.fig $(UTIL_STEP) $(foreach m,$(UTIL_EDGE_MAPS),\
	      $(m):$(UTIL_EDGE_$(m)):$(EDGE)/$(m)_$(UTIL_EDGE_$(m)):$(EDGE)/$(m)_$(call edge_above,$(m)):$(BLOCK_MIN_DH_$(m)))
# Damage: the edge check must fail when the run at the maximum did not route (the run one
# step above given in its place), and when the run above did (the run at the maximum given).
TEST_RESULTS += $(FIG)/damage_edge_low.res $(FIG)/damage_edge_high.res
$(FIG)/damage_edge_low.res: $(EDGE)/kit_$(call edge_above,kit)/exit targets/util_edge.sh tests/expect_error.sh
	@tests/record.sh $@ "damage: the edge check fails a map that does not route clean at its reported maximum" \
	    tests/expect_error.sh "does not route clean at its reported maximum" targets/util_edge.sh kit \
	    $(UTIL_EDGE_kit) $(UTIL_STEP) $(<D) $(<D) 0 $(FIG)/damage_edge_low.edge
$(FIG)/damage_edge_high.res: $(EDGE)/kit_$(UTIL_EDGE_kit)/exit targets/util_edge.sh tests/expect_error.sh
	@tests/record.sh $@ "damage: the edge check fails a map that routes clean one step above its reported maximum" \
	    tests/expect_error.sh "its maximum is above the reported" targets/util_edge.sh kit \
	    $(UTIL_EDGE_kit) $(UTIL_STEP) $(<D) $(<D) 0 $(FIG)/damage_edge_high.edge

# ---- the list itself ------------------------------------------------------------------------
# targets/unmet.tcl on fixtures (tests/cases/targets/): an unmet row is listed with its value
# and the relation that holds, a met row is not; a row nothing measured and a figure without
# a row are failures.
TGT_CASES := tests/cases/targets
TEST_RESULTS += $(FIG)/unmet_list.res $(FIG)/damage_unmeasured.res $(FIG)/damage_no_row.res $(FIG)/summary_order.res
$(FIG)/unmet_list.res: targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmet/a.fig $(TGT_CASES)/unmet.expected
	@tests/record.sh $@ "targets: the unmet list holds the unmet row with its value, not the met one" \
	    bash -c 'tclsh targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmet | diff - $(TGT_CASES)/unmet.expected'
$(FIG)/damage_unmeasured.res: targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmeasured/a.fig tests/expect_error.sh
	@tests/record.sh $@ "damage: a row of targets.tsv that nothing measured is a failure" \
	    tests/expect_error.sh "FAILED: targets: cell_b area/kit (" tclsh targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmeasured
$(FIG)/damage_no_row.res: targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/no_row/a.fig tests/expect_error.sh
	@tests/record.sh $@ "damage: a figure measured without a row in targets.tsv is a failure" \
	    tests/expect_error.sh "cell_c area/kit measured (a.fig) but targets.tsv has no row" \
	    tclsh targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/no_row
# tests/summarise.sh prints the list right before its closing line and does not count an unmet
# row as a failure (one passing result, the fixture's one unmet row).
$(FIG)/summary_order.res: tests/summarise.sh targets/unmet.tcl $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmet/a.fig
	@mkdir -p $(FIG)/summary_case; echo "PASS fixture" >$(FIG)/summary_case/a.res
	@tests/record.sh $@ "targets: summarise.sh prints the unmet rows right before the closing line, 0 failed" \
	    bash -c 'tests/summarise.sh --targets $(TGT_CASES)/targets.tsv $(TGT_CASES)/unmet $(FIG)/summary_case \
	             $(FIG)/summary_case/a.res | tail -2 | diff - <(tail -1 $(TGT_CASES)/unmet.expected; echo "1 passed, 0 failed")'
