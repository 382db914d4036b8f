# Every numeric gate of the suite probed at its limit (issue 18): for each gate a case just past
# its limit on each side that applies (too high and too low), of each kind the gate judges,
# that must fail, and one just inside that must pass.  A just-past case that passes fails the
# suite (tests/expect_error.sh); reports/signoff.md lists every gate with its limit, its cases
# and how many were caught (GATE_TABLE below, signoff/report.tcl).
#
# The cases are doctored copies of outputs the suite already made (a Liberty with its tables
# scaled, a log with one slack changed, a run folder with one violation added) wherever the
# gate can judge one: they cost no new tool run.  Tools: gates/ (README.md), and the stages'
# own damage scripts (views/scale_lib.tcl, views/lef/move_pin.tcl, compare/edge_result.tcl).
# Results: build/results/gates/<gate>/<case>.res; doctored inputs: build/gates/<gate>/.
GATES_DIR := $(BUILD)/gates
comma     := ,
GR        := $(BUILD)/results/gates
# gate_case(GATE, CASE, EXPECT, DESCRIPTION, COMMAND...): the result $(GR)/GATE/CASE.res of
# COMMAND; EXPECT empty: it must pass (the case just inside), else it must fail with EXPECT in
# its message (~ for a space).  Prerequisites are given separately.
gate_run = tests/record.sh $@ "gate $(1): $(3)$(if $(2), (must fail with '$(subst ~, ,$(2))'))" \
    $(if $(2),tests/expect_error.sh "$(subst ~, ,$(2))")
# gate_pm(X, D): X + D (band edges, printed as awk prints them)
gate_pm = $(shell awk 'BEGIN { print $(1) + ($(2)) }')

# ---- Liberty re-simulation: +-10 % of the re-simulated value --------------------------------
# views/check_resim.tcl on knurl__sdff_1 (a flop: delay, transition, power, setup) and
# knurl__fa_dpl_1 (an adder: delay, transition, power) at tt, against the simulation their own
# re-simulation check made (-cached: no ngspice run).  Each kind's tables scaled by 1.11 and
# 0.89 must fail, every table scaled by 1.09 and by 0.91 must pass.
GATE_RESIM_CELLS := knurl__sdff_1 knurl__fa_dpl_1
gate_resim_kinds_knurl__sdff_1   := delay transition power constraint
gate_resim_kinds_knurl__fa_dpl_1 := delay transition power
gate_resim_what = $(if $(filter constraint,$(1)),setup,$(1))
# gate_resim(CELL, KIND, FACTOR, EXPECT)
define gate_resim
$(GATES_DIR)/resim/$(1)_tt_$(2)_$(3).lib: $(lib_file_tt) views/scale_lib.tcl
	@mkdir -p $$(@D); tclsh views/scale_lib.tcl $$< $(1) $(2) $(3) >$$@.tmp && mv $$@.tmp $$@
$(GR)/resim/$(1)_$(2)_$(3).res: $(GATES_DIR)/resim/$(1)_tt_$(2)_$(3).lib $(BUILD)/results/views/resim_$(1)_tt.res $(RESIM_SRC)
	@$$(call gate_run,resim,$(4),$(1) tt $(2) tables x $(3)) \
	  tclsh views/check_resim.tcl $$< $(1) -cached $(BUILD)/views/resim/$(1)_tt/resim.tcl
GATE_RESULTS += $(GR)/resim/$(1)_$(2)_$(3).res
gate_cases_resim += $(if $(4),past,inside):$(1)~$(2)~x$(3)=$(GR)/resim/$(1)_$(2)_$(3).res
endef
$(foreach c,$(GATE_RESIM_CELLS),$(foreach k,$(gate_resim_kinds_$(c)),\
    $(eval $(call gate_resim,$(c),$(k),1.11,FAIL~$(call gate_resim_what,$(k))~+))\
    $(eval $(call gate_resim,$(c),$(k),0.89,FAIL~$(call gate_resim_what,$(k))~-))))
$(foreach c,$(GATE_RESIM_CELLS),$(foreach f,1.09 0.91,$(eval $(call gate_resim,$(c),all,$(f),))))
gate_title_resim := Liberty re-simulation (views/check_resim.tcl)
gate_limit_resim := table within 10 % of the re-simulated value: delay, transition, internal power, setup
gate_cases_resim += past:kit~fa_1~delays~x0.5~(existing)=$(BUILD)/results/views/resim_damage_kit_fa_1.res \
                    past:knurl__sdff_1~delays~x0.5~(existing)=$(BUILD)/results/views/resim_damage_knurl__sdff_1.res

# ---- bench sanity bands: kit tt -15..15 %, kit ss -30..5 %, knurl -5..5 % ----------------------
# compare/check_lib.tcl on copies of bench results whose arcs all sit 0.1 % outside (must fail,
# every arc named) and 0.1 % inside (must pass) each edge of each band (compare/edge_result.tcl),
# for both bench kinds: an adder (six arcs) and a flop (CLK->Q rise and fall).  Kit: fa_1 and
# sdfxtp_1 at tt and ss against the kit's Liberty; knurl: knurl__fa_dpl_1 and knurl__sdff_1 at tt
# against lib/.
GATE_BAND_STEP := 0.1
gate_band_lib_kit_tt   := $(cmp_kitlib_tt)
gate_band_lib_kit_ss   := $(cmp_kitlib_ss)
gate_band_lib_knurl_tt := $(cmp_lib_tt)
gate_band_cells_kit    := sky130_fd_sc_hd__fa_1:fa sky130_fd_sc_hd__sdfxtp_1:ff
gate_band_cells_knurl  := knurl__fa_dpl_1:fa knurl__sdff_1:ff
gate_band_tol_kit_tt   := $(CMP_TOL_KIT_tt)
gate_band_tol_kit_ss   := $(CMP_TOL_KIT_ss)
gate_band_tol_knurl_tt := $(CMP_TOL_KNURL)
gate_band_arcs_fa      := 6
gate_band_arcs_ff      := 2
# gate_band(WHO, CORNER, CELL, KIND, CASE, PCT, EXPECT)
define gate_band
$(GATES_DIR)/bands/$(3)_$(2)_$(5).txt: $(CMP)/$(1)/$(3)/$(2).txt $(gate_band_lib_$(1)_$(2)) compare/edge_result.tcl compare/check_lib.tcl compare/liberty_delay.tcl
	@mkdir -p $$(@D); tclsh compare/edge_result.tcl $(gate_band_lib_$(1)_$(2)) $(3) $$< $(4) $(6) >$$@.tmp && mv $$@.tmp $$@
$(GR)/bands/$(3)_$(2)_$(5).res: $(GATES_DIR)/bands/$(3)_$(2)_$(5).txt compare/check_lib.tcl compare/liberty_delay.tcl
	@$$(call gate_run,bands,$(7),$(3) $(2) bench at $(6) % against its band $(word 1,$(gate_band_tol_$(1)_$(2))) .. $(word 2,$(gate_band_tol_$(1)_$(2))) %) \
	  tclsh compare/check_lib.tcl $(gate_band_lib_$(1)_$(2)) $(3) $$< $(4) $(gate_band_tol_$(1)_$(2))
GATE_RESULTS += $(GR)/bands/$(3)_$(2)_$(5).res
gate_cases_bands += $(if $(7),past,inside):$(patsubst sky130_fd_sc_hd__%,%,$(3))~$(2)~$(6)~%=$(GR)/bands/$(3)_$(2)_$(5).res
endef
# gate_band_edges(WHO, CORNER, CELL, KIND): both edges, each from both sides
define gate_band_edges
$(eval gb_lo := $(word 1,$(gate_band_tol_$(1)_$(2))))
$(eval gb_hi := $(word 2,$(gate_band_tol_$(1)_$(2))))
$(eval gb_out := $(gate_band_arcs_$(4))~arc(s)~outside~$(gb_lo)~%~..~$(gb_hi)~%)
$(eval $(call gate_band,$(1),$(2),$(3),$(4),lo_past,$(call gate_pm,$(gb_lo),-$(GATE_BAND_STEP)),$(gb_out)))
$(eval $(call gate_band,$(1),$(2),$(3),$(4),lo_inside,$(call gate_pm,$(gb_lo),$(GATE_BAND_STEP)),))
$(eval $(call gate_band,$(1),$(2),$(3),$(4),hi_inside,$(call gate_pm,$(gb_hi),-$(GATE_BAND_STEP)),))
$(eval $(call gate_band,$(1),$(2),$(3),$(4),hi_past,$(call gate_pm,$(gb_hi),$(GATE_BAND_STEP)),$(gb_out)))
endef
$(foreach c,$(gate_band_cells_kit),$(foreach k,tt ss,$(eval $(call gate_band_edges,kit,$(k),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c)))))))
$(foreach c,$(gate_band_cells_knurl),$(eval $(call gate_band_edges,knurl,tt,$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))))))
gate_title_bands := bench sanity bands (compare/check_lib.tcl)
gate_limit_bands := bench - Liberty: kit tt $(word 1,$(CMP_TOL_KIT_tt)) .. $(word 2,$(CMP_TOL_KIT_tt)) %, kit ss $(word 1,$(CMP_TOL_KIT_ss)) .. $(word 2,$(CMP_TOL_KIT_ss)) %, knurl $(word 1,$(CMP_TOL_KNURL)) .. $(word 2,$(CMP_TOL_KNURL)) %
gate_cases_bands += past:wrong~corner~(existing)=$(CMP_RES)/damage_wrong_corner.res

# ---- output levels of the bench: high >= 0.8 VDD, low <= 0.2 VDD ------------------------------
# Behavioural adders (tests/cases/bench_bad/weak_*_0p*.spice, run by mk/bench.mk as bad cases):
# SUM high at 0.79 VDD, SUM low at 0.21 VDD must fail; both outputs at 0.81 / 0.19 VDD pass.
$(GR)/levels/inside.res: tests/cases/bench_edge/levels_inside.spice $(BENCH_SCRIPTS)
	@$(call gate_run,levels,,adder with high 0.81 VDD and low 0.19 VDD on both outputs) \
	  bench/sim.sh --cell knurl__fa_dpl_1 --netlist $< --subckt knurl__fa_dpl_1 --corner tt --out $(GATES_DIR)/levels/inside
GATE_RESULTS += $(GR)/levels/inside.res
gate_title_levels := bench output levels (bench/sim.tcl)
gate_limit_levels := high >= 0.8 VDD, low <= 0.2 VDD at every sample
gate_cases_levels := past:high~0.79~VDD=$(BENCH_RES)/bad_weak_high_0p79.res past:low~0.21~VDD=$(BENCH_RES)/bad_weak_low_0p21.res \
                     inside:0.81~/~0.19~VDD=$(GR)/levels/inside.res past:high~0.7~VDD~(existing)=$(BENCH_RES)/bad_weak_high.res

# ---- sign-off STA: slacks >= 0, no warning, no limit violated ---------------------------------
# flow/check_sta.sh on copies of the knurl block's tt log (gates/doctor_sta.sh): worst setup or
# hold slack -0.001 ns (one printed step under 0) and one warning must fail, both at 0.000
# passes.  The spec's limits through OpenSTA itself: max fanout one under the block's largest
# fanout (read from the fanout-10 damage run's violator line) must fail, at it must pass.
GATE_STA_LOG := $(BLOCK)/knurl/sta_tt.log
# gate_sta(CASE, EXPECT, DESCRIPTION)
define gate_sta
$(GATES_DIR)/sta/$(1).log: $(GATE_STA_LOG) gates/doctor_sta.sh
	@mkdir -p $$(@D); gates/doctor_sta.sh $$< $(1) >$$@.tmp && mv $$@.tmp $$@
$(GR)/sta/$(1).res: $(GATES_DIR)/sta/$(1).log flow/check_sta.sh
	@$$(call gate_run,sta,$(2),$(3)) flow/check_sta.sh $$<
GATE_RESULTS += $(GR)/sta/$(1).res
endef
$(eval $(call gate_sta,setup_neg,check_sta:~negative~slack,worst setup slack -0.001 ns))
$(eval $(call gate_sta,hold_neg,check_sta:~negative~slack,worst hold slack -0.001 ns))
$(eval $(call gate_sta,zero,,worst setup and hold slack 0.000 ns))
$(eval $(call gate_sta,warning,OpenSTA~reported~the~lines~above,one OpenSTA warning))
# fanout: the SDC with max fanout F-1 and F, F the block's largest fanout
$(GATES_DIR)/sta/fanout_%.sdc: $(BLOCK)/spec_damage/sta_fanout.log flow/adder4.sdc
	@mkdir -p $(@D); f=$$(awk '/\(VIOLATED\)/ {print $$3; exit}' $<); [ -n "$$f" ] || { echo "no fanout violator in $<"; exit 1; }; \
	  n=$$([ $* = past ] && echo $$((f - 1)) || echo $$f); \
	  sed "s/^set_max_fanout [0-9]* /set_max_fanout $$n /" flow/adder4.sdc >$@; grep -q "set_max_fanout $$n " $@
$(GATES_DIR)/sta/fanout_%.log: $(GATES_DIR)/sta/fanout_%.sdc $(BLOCK)/knurl/routed/metrics.tcl flow/sta.tcl flow/timing_spec.tcl
	@STA_CORNER=tt STA_DIR=$(BLOCK)/knurl KNURL_LIB_DIR=lib STA_SDC=$< sta -exit -no_init flow/sta.tcl >$@ 2>&1 || true
$(GR)/sta/fanout_past.res: $(GATES_DIR)/sta/fanout_past.log flow/check_sta.sh
	@$(call gate_run,sta,check_sta:~violations~above,max fanout one under the block's largest) flow/check_sta.sh $<
$(GR)/sta/fanout_limit.res: $(GATES_DIR)/sta/fanout_limit.log flow/check_sta.sh
	@$(call gate_run,sta,,max fanout at the block's largest) flow/check_sta.sh $<
GATE_RESULTS += $(GR)/sta/fanout_past.res $(GR)/sta/fanout_limit.res
gate_title_sta := sign-off STA (flow/check_sta.sh)
gate_limit_sta := worst setup and hold slack >= 0, no warning, no max transition/capacitance/fanout violated
gate_cases_sta := past:setup~-0.001~ns=$(GR)/sta/setup_neg.res past:hold~-0.001~ns=$(GR)/sta/hold_neg.res \
                  past:one~warning=$(GR)/sta/warning.res inside:slacks~0.000=$(GR)/sta/zero.res \
                  past:fanout~limit~F-1=$(GR)/sta/fanout_past.res inside:fanout~limit~F=$(GR)/sta/fanout_limit.res \
                  past:fanout~limit~10~(existing)=$(BUILD)/results/block/damage_sta_fanout.res

# ---- routed block (plain OpenROAD): 0 DRT violations, every pin accessed, knurl cells placed ---
# flow/check_route.tcl on copies of the knurl block's metrics.tcl and pnr.log (gates/doctor_route.sh).
GATE_ROUTE_MIN := $(BLOCK_MIN_DH_knurl)
define gate_route
$(GATES_DIR)/route/$(1)/metrics.tcl: $(BLOCK)/knurl/routed/metrics.tcl gates/doctor_route.sh
	@gates/doctor_route.sh $(BLOCK)/knurl/routed $$(@D) $(1) $(GATE_ROUTE_MIN)
$(GR)/route/$(1).res: $(GATES_DIR)/route/$(1)/metrics.tcl flow/check_route.tcl
	@$$(call gate_run,route,$(2),knurl block $(3)) tclsh flow/check_route.tcl $$(<D) $(GATE_ROUTE_MIN)
GATE_RESULTS += $(GR)/route/$(1).res
endef
$(eval $(call gate_route,drt,1~detailed-route~violations,with 1 detailed-route violation left))
$(eval $(call gate_route,access,1~pins~without~an~access~point,with one pin without an access point))
$(eval $(call gate_route,dh_short,$(call gate_pm,$(GATE_ROUTE_MIN),-1)~double-height~instances,with $(call gate_pm,$(GATE_ROUTE_MIN),-1) double-height instances (want >= $(GATE_ROUTE_MIN))))
$(eval $(call gate_route,limit,,at every limit (0 violations$(comma) every pin accessed$(comma) $(GATE_ROUTE_MIN) double-height instances)))
gate_title_route := routed block (flow/check_route.tcl)
gate_limit_route := 0 DRT violations, 0 pins without access, >= $(GATE_ROUTE_MIN) double-height instances (knurl map)
gate_cases_route := past:1~violation=$(GR)/route/drt.res past:1~pin~unreachable=$(GR)/route/access.res \
                    past:$(call gate_pm,$(GATE_ROUTE_MIN),-1)~double-height=$(GR)/route/dh_short.res inside:at~the~limits=$(GR)/route/limit.res

# ---- routed block (ORFS): 0 DRT violations, every pin accessed, nothing removed, every register a knurl flop
# flow/orfs/check_run.tcl on copies of the ORFS run (gates/doctor_orfs.sh: logs and results linked).
define gate_orfs
$(GATES_DIR)/orfs/$(1)/export/metrics.tcl: $(ORFS)/export/metrics.tcl gates/doctor_orfs.sh
	@gates/doctor_orfs.sh $(ORFS_RUN) $(ORFS)/export $(GATES_DIR)/orfs/$(1) $(1) >/dev/null
$(GR)/orfs/$(1).res: $(GATES_DIR)/orfs/$(1)/export/metrics.tcl flow/orfs/check_run.tcl
	@$$(call gate_run,orfs,$(2),ORFS run $(3)) tclsh flow/orfs/check_run.tcl $(GATES_DIR)/orfs/$(1)/run $(GATES_DIR)/orfs/$(1)/export
GATE_RESULTS += $(GR)/orfs/$(1).res
endef
$(eval $(call gate_orfs,drt,1~detailed-route~violations,with 1 detailed-route violation left))
$(eval $(call gate_orfs,access,1~pins~without~an~access~point,with one pin without an access point))
$(eval $(call gate_orfs,flops_short,knurl~flops~and~0~kit~flops~in~the~final~netlist,with one knurl flop fewer than registers inferred))
$(eval $(call gate_orfs,flops_over,knurl~flops~and~0~kit~flops~in~the~final~netlist,with one knurl flop more than registers inferred))
$(eval $(call gate_orfs,removed,the~floorplan~removed~1~instances,with 1 instance removed at the floorplan))
$(eval $(call gate_orfs,none,,copied unchanged (every figure at its limit)))
gate_title_orfs := routed block through ORFS (flow/orfs/check_run.tcl)
gate_limit_orfs := 0 DRT violations, 0 pins without access, 0 instances removed, knurl flops = registers inferred
gate_cases_orfs := past:1~violation=$(GR)/orfs/drt.res past:1~pin~unreachable=$(GR)/orfs/access.res \
                   past:flops~-1=$(GR)/orfs/flops_short.res past:flops~+1=$(GR)/orfs/flops_over.res \
                   past:1~removed=$(GR)/orfs/removed.res inside:at~the~limits=$(GR)/orfs/none.res

# ---- byte equality (tests/same_bytes.sh): committed views and report, determinism -------------
# Each gate's comparison with one byte of the fresh (or rebuilt) file changed (gates/flip_byte.sh)
# must fail; the gates themselves are the cases at the limit (identical files pass).  The
# committed file is read, never a prerequisite: reports/compare_kit.md has a rule (make
# reports/compare_kit.md) that would overwrite it with the fresh one first.
# gate_bytes(CASE, COMMITTED, FRESH)
define gate_bytes
$(GATES_DIR)/bytes/$(1): $(3) gates/flip_byte.sh
	@mkdir -p $$(@D); gates/flip_byte.sh $$< $$@ >/dev/null
$(GR)/bytes/$(1).res: $(GATES_DIR)/bytes/$(1) tests/same_bytes.sh
	@$$(call gate_run,bytes,differ:~byte,$(2) against a fresh $(notdir $(3)) with one byte changed) tests/same_bytes.sh $(2) $$<
GATE_RESULTS += $(GR)/bytes/$(1).res
gate_cases_bytes += past:$(1)~one~byte=$(GR)/bytes/$(1).res
endef
GATE_PNG := $(firstword $(CMP_PNGS))
$(eval $(call gate_bytes,knurl.lef,lef/knurl.lef,$(BUILD)/views/knurl.lef))
$(foreach k,$(LIB_CORNERS),$(eval $(call gate_bytes,$(notdir $(lib_file_$(k))),$(lib_file_$(k)),$(BUILD)/views/$(notdir $(lib_file_$(k))))))
$(eval $(call gate_bytes,knurl.v,verilog/knurl.v,$(BUILD)/views/knurl.v))
$(eval $(call gate_bytes,compare_kit.md,reports/compare_kit.md,$(CMP)/compare_kit.md))
$(eval $(call gate_bytes,$(notdir $(GATE_PNG)),reports/png/$(notdir $(GATE_PNG)),$(GATE_PNG)))
$(eval $(call gate_bytes,knurl__sdff_1.mag,$(BUILD)/layout/knurl__sdff_1/knurl__sdff_1.mag,$(BUILD)/layout/knurl__sdff_1/knurl__sdff_1.mag))
$(eval $(call gate_bytes,knurl__sdff_1.gds,$(BUILD)/layout/knurl__sdff_1/knurl__sdff_1.gds,$(BUILD)/layout/knurl__sdff_1/knurl__sdff_1.gds))
$(eval $(call gate_bytes,char_inv.lib,$(BUILD)/views/char_inv/a.lib,$(BUILD)/views/char_inv/b.lib))
$(eval $(call gate_bytes,knurl__sdff_1.spice,$(BUILD)/netlist/knurl__sdff_1.spice,$(BUILD)/netlist/knurl__sdff_1.spice))
gate_title_bytes := byte equality (tests/same_bytes.sh)
gate_limit_bytes := identical bytes: committed LEF, Liberty, Verilog, compare report and PNGs against a fresh build; rebuilt layouts; the characteriser twice; netlists made in parallel
gate_cases_bytes += inside:LEF~identical~(existing)=$(BUILD)/results/views/fresh_lef.res \
                    $(foreach k,$(LIB_CORNERS),inside:Liberty~$(k)~identical~(existing)=$(BUILD)/results/views/fresh_lib_$(k).res) \
                    inside:Verilog~identical~(existing)=$(BUILD)/results/views/fresh_verilog.res \
                    inside:report~and~PNGs~identical~(existing)=$(CMP_RES)/fresh_report.res \
                    inside:knurl__sdff_1~rebuilt~identical~(existing)=$(BUILD)/results/synth/deterministic_knurl__sdff_1.res \
                    inside:characterised~twice~identical~(existing)=$(BUILD)/results/views/char_inv.res \
                    inside:netlists~in~parallel~identical~(existing)=$(BUILD)/results/harness/netlist_parallel_home.res

# ---- PNG size: under 200 kB ------------------------------------------------------------------
$(GATES_DIR)/png/%.png: $(GATE_PNG)
	@mkdir -p $(@D); cp $< $@; truncate -s $* $@
$(GR)/png/%.res: $(GATES_DIR)/png/%.png compare/png_size.sh
	@$(call gate_run,png,$(if $(filter 204800,$*),over~200~kB),a layout PNG of $* bytes) compare/png_size.sh $<
GATE_RESULTS += $(GR)/png/204800.res $(GR)/png/204799.res
gate_title_png := committed layout PNGs (compare/png_size.sh)
gate_limit_png := under 200 kB (204800 bytes)
gate_cases_png := past:204800~bytes=$(GR)/png/204800.res inside:204799~bytes=$(GR)/png/204799.res

# ---- LVS: netgen's property tolerance, 1 % on W (signoff/lvs.sh) ------------------------------
# The kit fa_1 layout against its reference with one device's W scaled (gates/scale_width.awk):
# x1.011 and x0.989 must fail on property errors, x1.009 and x0.991 must pass.
GATE_LVS_PAST   := 1.011 0.989
GATE_LVS_INSIDE := 1.009 0.991
define gate_lvs
$(SO)/ref/sky130_fd_sc_hd__fa_1__w$(1).spice: $(SO)/ref/sky130_fd_sc_hd__fa_1.spice gates/scale_width.awk
	@awk -v f=$(1) -f gates/scale_width.awk $$< >$$@.tmp && ! cmp -s $$< $$@.tmp && mv $$@.tmp $$@
$(SO)/sky130_fd_sc_hd__fa_1__dmg_w$(1)/lvs.result: $(SO_KITDIR)/mag/sky130_fd_sc_hd__fa_1.mag \
    $(SO)/ref/sky130_fd_sc_hd__fa_1__w$(1).spice $(SO_SCRIPTS)
	@signoff/lvs.sh $$< sky130_fd_sc_hd__fa_1 $$(word 2,$$^) sky130_fd_sc_hd__fa_1 $$(@D)
$(eval $(call so_result,sky130_fd_sc_hd__fa_1__dmg_w$(1),lvs,$(2)))
GATE_RESULTS += $(SO_RES)/lvs/sky130_fd_sc_hd__fa_1__dmg_w$(1).res
gate_cases_lvs += $(if $(2),past,inside):W~x$(1)=$(SO_RES)/lvs/sky130_fd_sc_hd__fa_1__dmg_w$(1).res
endef
$(foreach f,$(GATE_LVS_PAST),$(eval $(call gate_lvs,$(f),Property~errors)))
$(foreach f,$(GATE_LVS_INSIDE),$(eval $(call gate_lvs,$(f),)))
gate_title_lvs := LVS (signoff/lvs.sh, netgen with the kit's setup)
gate_limit_lvs := circuits match uniquely, no property error (W and L within 1 %)
gate_cases_lvs += past:W~0.5~m~(existing)=$(SO_RES)/lvs/sky130_fd_sc_hd__fa_1__dmg_refwidth.res

# ---- the synthesiser's own gate (knurl/check.sh): Magic and KLayout DRC 0, LVS match ----------
# On the synthesiser's inverter case: one li1 gap set to 0.165 um (li.3 0.17 um, one grid step
# under; gates/mag_spacing.py) must fail; one device's W x1.011 in the reference must fail LVS;
# the same gap at 0.170 um with W x1.009 must pass.
GATE_SYNTH_MAG := $(BUILD)/layout/synth/inv/inv.mag
GATE_SYNTH_REF := tests/cases/synth/inv.spice
$(GATES_DIR)/synth/gap_%/inv.mag: $(GATE_SYNTH_MAG) gates/mag_spacing.py
	@mkdir -p $(@D); python3 gates/mag_spacing.py $< $@ 0.17 $* >$@.txt
$(GATES_DIR)/synth/inv_w%.spice: $(GATE_SYNTH_REF) gates/scale_width.awk
	@mkdir -p $(@D); awk -v f=$* -f gates/scale_width.awk $< >$@
# gate_synth(CASE, GAP, REF, EXPECT, DESCRIPTION)
define gate_synth
$(GR)/synth_check/$(1).res: $(GATES_DIR)/synth/gap_$(2)/inv.mag $(3) knurl/check.sh signoff/drc_klayout.sh
	@$$(call gate_run,synth_check,$(4),$(5)) knurl/check.sh inv $(GATES_DIR)/synth/gap_$(2) $(3) $(GATES_DIR)/synth/work_$(1)
GATE_RESULTS += $(GR)/synth_check/$(1).res
endef
$(eval $(call gate_synth,gap_past,0.165,$(GATE_SYNTH_REF),Local~interconnect~spacing~<~0.17um~(li.3),inverter case with one li1 gap of 0.165 um))
$(eval $(call gate_synth,w_past,0.17,$(GATES_DIR)/synth/inv_w1.011.spice,LVS:~MISMATCH,inverter case against its reference with one W x1.011))
$(eval $(call gate_synth,inside,0.17,$(GATES_DIR)/synth/inv_w1.009.spice,,inverter case with one li1 gap of 0.170 um against its reference with one W x1.009))
gate_title_synth_check := the synthesiser's DRC/LVS gate (knurl/check.sh)
gate_limit_synth_check := Magic and KLayout DRC 0 (li.3: 0.17 um), netgen match without property errors (1 %)
gate_cases_synth_check := past:li1~gap~0.165~um=$(GR)/synth_check/gap_past.res past:W~x1.011=$(GR)/synth_check/w_past.res \
                          inside:gap~0.170~um~and~W~x1.009=$(GR)/synth_check/inside.res

# ---- originality: best match with a kit cell <= 0.95 (signoff/originality.py) -----------------
# fa_1 copied into a double-height cell's upper row with a strip of its diffusion taken away so
# that the match is 0.951 (must be flagged) and 0.949 (must pass): tests/cases/signoff_originality/edge_cases.py.
GATE_ORIG := knurl_case_copy_above knurl_case_copy_below
$(GATE_ORIG:%=$(SO)/cases/%.gds) &: tests/cases/signoff_originality/edge_cases.py signoff/originality.py
	@$(PYTHON_EXE) $< $(SO)/cases 0.95 0.001 >$(SO)/cases/edge_cases.txt
$(eval $(call so_result,knurl_case_copy_above,orig,copy~of~sky130_fd_sc_hd__fa_1~(match~0.951~>~0.95)))
$(eval $(call so_result,knurl_case_copy_below,orig,))
GATE_RESULTS += $(SO_RES)/orig/knurl_case_copy_above.res $(SO_RES)/orig/knurl_case_copy_below.res
gate_title_orig := originality (signoff/originality.py)
gate_limit_orig := best match with any sky130_fd_sc_hd cell <= 0.95
gate_cases_orig := past:match~0.951=$(SO_RES)/orig/knurl_case_copy_above.res inside:match~0.949=$(SO_RES)/orig/knurl_case_copy_below.res \
                   past:match~1.000~(existing)=$(SO_RES)/orig/knurl_case_mirrored_copy.res inside:match~0.541~(existing)=$(SO_RES)/orig/knurl_case_original.res

# ---- LEF pins: on the layout pin, an li1 track crossing with an mcon landing inside ------------
# views/lef/check_lef.py on lef/knurl.lef with knurl__sdff_1's pin CLK (one crossing, landing
# exactly inside) doctored by one 0.005 um grid step (views/lef/move_pin.tcl): the whole pin
# moved right or left, or its landing rectangle's top edge pulled in, must fail; its other
# rectangle's left edge pulled in (still on the layout, landing intact) must pass.
GATE_LEF_CELL := knurl__sdff_1
# gate_lef(CASE, MOVE_PIN ARGS, EXPECT, DESCRIPTION)
define gate_lef
$(GATES_DIR)/lef/$(1).lef: lef/knurl.lef views/lef/move_pin.tcl
	@mkdir -p $$(@D); tclsh views/lef/move_pin.tcl $$< CLK $(2) -macro $(GATE_LEF_CELL) >$$@.tmp && mv $$@.tmp $$@
$(GR)/lef/$(1).res: $(GATES_DIR)/lef/$(1).lef $(BUILD)/layout/$(GATE_LEF_CELL)/$(GATE_LEF_CELL).mag views/lef/check_lef.py
	@$$(call gate_run,lef,$(3),$(GATE_LEF_CELL) pin CLK $(4)) \
	  $(PYTHON_EXE) views/lef/check_lef.py $$< $(BUILD)/layout/$(GATE_LEF_CELL)/$(GATE_LEF_CELL).gds $(GATE_LEF_CELL)
GATE_RESULTS += $(GR)/lef/$(1).res
endef
$(eval $(call gate_lef,right,0.005 -rect all,pin~CLK:~LEF~shape~not~on~the~layout~pin~shape,moved 0.005 um right))
$(eval $(call gate_lef,left,-0.005 -rect all,pin~CLK:~LEF~shape~not~on~the~layout~pin~shape,moved 0.005 um left))
$(eval $(call gate_lef,landing,0 -dy -0.005 -rect 1 -edge top,pin~CLK:~no~li1~track~crossing,with its landing rectangle's top edge 0.005 um lower))
$(eval $(call gate_lef,inside,0.005 -rect 2 -edge left,,with its other rectangle's left edge 0.005 um in))
gate_title_lef := LEF pins (views/lef/check_lef.py)
gate_limit_lef := every LEF pin shape on its layout pin; an li1 track crossing with a 0.17 um mcon landing inside
gate_cases_lef := past:CLK~+0.005~um=$(GR)/lef/right.res past:CLK~-0.005~um=$(GR)/lef/left.res \
                  past:landing~-0.005~um=$(GR)/lef/landing.res inside:outer~edge~-0.005~um=$(GR)/lef/inside.res \
                  past:fa_1~B~+0.92~um~(existing)=$(BUILD)/results/views/lefdamage_sky130_fd_sc_hd__fa_1.res

# ---- LEF pins: the via on a pin's crossing has a way out on met1 -----------------------------
# views/lef/check_lef.py on lef/knurl.lef with met1 obstructions added around knurl__sdffs_1's pin
# SCD (one crossing, 8.97 4.25, all four ways free) by views/lef/block_ways.tcl, one across each
# way, 0.005 um inside the area that way needs clear (blocked) or 0.005 um outside it (free):
# all four blocked must fail; each way just free with the other three blocked must pass.
GATE_WAYS_CELL := knurl__sdffs_1
GATE_WAYS_PIN  := SCD
GATE_WAYS_AT   := 8.97 4.25
# gate_ways(CASE, "DN DS DE DW", EXPECT, DESCRIPTION)
define gate_ways
$(GATES_DIR)/ways/$(1).lef: lef/knurl.lef views/lef/block_ways.tcl
	@mkdir -p $$(@D); tclsh views/lef/block_ways.tcl $$< $(GATE_WAYS_CELL) $(GATE_WAYS_AT) "$(2)" >$$@.tmp && mv $$@.tmp $$@
$(GR)/ways/$(1).res: $(GATES_DIR)/ways/$(1).lef $(BUILD)/layout/$(GATE_WAYS_CELL)/$(GATE_WAYS_CELL).mag views/lef/check_lef.py
	@$$(call gate_run,ways,$(3),$(GATE_WAYS_CELL) pin $(GATE_WAYS_PIN) $(4)) \
	  $(PYTHON_EXE) views/lef/check_lef.py $$< $(BUILD)/layout/$(GATE_WAYS_CELL)/$(GATE_WAYS_CELL).gds $(GATE_WAYS_CELL)
GATE_RESULTS += $(GR)/ways/$(1).res
gate_cases_ways += $(if $(3),past,inside):$(subst $(eval) ,~,$(4))=$(GR)/ways/$(1).res
endef
$(eval $(call gate_ways,all_past,0.005 0.005 0.005 0.005,pin~$(GATE_WAYS_PIN):~no~track~crossing~whose~via~has~a~way~out,all four ways 0.005 um blocked))
$(eval $(call gate_ways,north_in,-0.005 0.005 0.005 0.005,,north 0.005 um free and the others blocked))
$(eval $(call gate_ways,south_in,0.005 -0.005 0.005 0.005,,south 0.005 um free and the others blocked))
$(eval $(call gate_ways,east_in,0.005 0.005 -0.005 0.005,,east 0.005 um free and the others blocked))
$(eval $(call gate_ways,west_in,0.005 0.005 0.005 -0.005,,west 0.005 um free and the others blocked))
gate_title_ways := LEF pins: a way out for the via (views/lef/check_lef.py)
gate_limit_ways := a pin crossing whose via pad clears the macro's met1 by met1.2 and whose met1 wire to the next track (north, south, east or west) does too

# ---- the synthesiser's pin way-out rule: WAYS_NEEDED ways out (knurl/route.tcl way_out) -------
# knurl/way_case.tcl: one pin (column 5, track 3) and other nets' met1 at given offsets (columns
# and tracks, in the rule's own column counts pad, ns, ew from route.tcl way_cols).  The rules
# after the reference one ask for two ways: one way left must fail, two must pass; and each
# reach (the via pad on its own track, the wire north or south, the wire east or west), on
# each side, blocked at its last column must close that way and one column further must not.
# The reference rule asks for one way: one way passes there.
# gate_pinways(CASE, NEED, OFFSETS, EXPECT, DESCRIPTION)
define gate_pinways
$(GR)/pinways/$(1).res: knurl/way_case.tcl knurl/route.tcl tech/knurl_tech.tcl
	@$$(call gate_run,pinways,$(4),$(5)) tclsh knurl/way_case.tcl $(2) $(3)
GATE_RESULTS += $(GR)/pinways/$(1).res
gate_cases_pinways += $(if $(4),past,inside):$(subst $(eval) ,~,$(5))=$(GR)/pinways/$(1).res
endef
$(eval $(call gate_pinways,one_way,2,0:-1 ew:0 -ew:0,has~1~way,two needed and only north free))
$(eval $(call gate_pinways,two_ways,2,0:-1 ew:0,,two needed and north and west free))
$(eval $(call gate_pinways,ns_last,2,ew:0 -ew:0 ns:1,has~1~way,north wire blocked at its last column east))
$(eval $(call gate_pinways,ns_beyond,2,ew:0 -ew:0 ns+1:1,,north wire met1 one column beyond its reach east))
$(eval $(call gate_pinways,ns_last_w,2,ew:0 -ew:0 -ns:-1,has~1~way,south wire blocked at its last column west))
$(eval $(call gate_pinways,ns_beyond_w,2,ew:0 -ew:0 -ns-1:-1,,south wire met1 one column beyond its reach west))
$(eval $(call gate_pinways,ew_last,2,0:1 0:-1 ew:0,has~1~way,east wire blocked at its last column))
$(eval $(call gate_pinways,ew_beyond,2,0:1 0:-1 ew+1:0,,east wire met1 one column beyond its reach))
$(eval $(call gate_pinways,ew_last_w,2,0:1 0:-1 -ew:0,has~1~way,west wire blocked at its last column))
$(eval $(call gate_pinways,ew_beyond_w,2,0:1 0:-1 -ew-1:0,,west wire met1 one column beyond its reach))
$(eval $(call gate_pinways,pad_last,2,pad:0,has~0~way,via pad blocked at its last column east))
$(eval $(call gate_pinways,pad_beyond,2,pad+1:0,,met1 one column beyond the via pad east))
$(eval $(call gate_pinways,pad_last_w,2,-pad:0,has~0~way,via pad blocked at its last column west))
$(eval $(call gate_pinways,pad_beyond_w,2,-pad-1:0,,met1 one column beyond the via pad west))
$(eval $(call gate_pinways,ref_one_way,1,0:-1 ew:0 -ew:0,,the reference rule (one needed) and only north free))
$(eval $(call gate_pinways,ref_no_way,1,0:1 0:-1 ew:0 -ew:0,has~0~way,the reference rule (one needed) and every way blocked))
gate_title_pinways := the synthesiser's pin way-out rule (knurl/route.tcl way_out, knurl/way_case.tcl)
gate_limit_pinways := ways out of a pin's via >= 2 (rules after the reference) or >= 1 (the reference rule); reach in columns: pad 1, north/south 1, east/west 3

# ---- RC extraction: at least one device, R and C (signoff/rc_check.sh) -----------------------
# The kit fa_1's RC netlist with every resistor, or every capacitor, taken out must fail; with
# one of each left it must pass.
GATE_RC_NET := $(SO)/sky130_fd_sc_hd__fa_1/rc/sky130_fd_sc_hd__fa_1.spice
$(GATES_DIR)/rc/no_R.spice: $(SO)/sky130_fd_sc_hd__fa_1/rc.result
	@mkdir -p $(@D); grep -v '^R' $(GATE_RC_NET) >$@
$(GATES_DIR)/rc/no_C.spice: $(SO)/sky130_fd_sc_hd__fa_1/rc.result
	@mkdir -p $(@D); grep -v '^C' $(GATE_RC_NET) >$@
$(GATES_DIR)/rc/one_each.spice: $(SO)/sky130_fd_sc_hd__fa_1/rc.result
	@mkdir -p $(@D); awk '/^R/ && r++ {next} /^C/ && c++ {next} {print}' $(GATE_RC_NET) >$@
$(GR)/rc/no_R.res: $(GATES_DIR)/rc/no_R.spice signoff/rc_check.sh
	@$(call gate_run,rc,RC~extraction~incomplete,fa_1 RC netlist without its resistors) signoff/rc_check.sh $< sky130_fd_sc_hd__fa_1
$(GR)/rc/no_C.res: $(GATES_DIR)/rc/no_C.spice signoff/rc_check.sh
	@$(call gate_run,rc,RC~extraction~incomplete,fa_1 RC netlist without its capacitors) signoff/rc_check.sh $< sky130_fd_sc_hd__fa_1
$(GR)/rc/one_each.res: $(GATES_DIR)/rc/one_each.spice signoff/rc_check.sh
	@$(call gate_run,rc,,fa_1 RC netlist with one resistor and one capacitor left) signoff/rc_check.sh $< sky130_fd_sc_hd__fa_1
GATE_RESULTS += $(GR)/rc/no_R.res $(GR)/rc/no_C.res $(GR)/rc/one_each.res
gate_title_rc := RC extraction (signoff/rc_check.sh)
gate_limit_rc := the cell's subcircuit with >= 1 device, >= 1 resistor, >= 1 capacitor
gate_cases_rc := past:no~R=$(GR)/rc/no_R.res past:no~C=$(GR)/rc/no_C.res inside:one~R~and~one~C=$(GR)/rc/one_each.res

# ---- the block's timing against its spec (flow/check_timing_spec.tcl) --------------------------
# The existing damage (mk/block.mk) moves the period one step up and the late derate up; here
# the other sides, and an SDC with the same numbers written otherwise, which must pass.
$(GATES_DIR)/spec/period_low.sdc: flow/adder4.sdc
	@mkdir -p $(@D); sed 's/-period 10.0 /-period 9.99 /' $< >$@; ! cmp -s $< $@
$(GATES_DIR)/spec/derate_low.sdc: flow/adder4.sdc
	@mkdir -p $(@D); sed 's/-late 1.05$$/-late 1.04/' $< >$@; ! cmp -s $< $@
$(GATES_DIR)/spec/same.sdc: flow/adder4.sdc
	@mkdir -p $(@D); sed -e 's/-period 10.0 /-period 10.000 /' -e 's/-late 1.05$$/-late 1.050/' $< >$@; ! cmp -s $< $@
$(GR)/spec/period_low.res: $(TSPEC_SRC) $(GATES_DIR)/spec/period_low.sdc $(BLOCK)/knurl/sta_ss.log
	@$(call gate_run,spec,SDC~clock_period:~9.99$(comma)~spec~10.0,SDC clock period one step (0.01 ns) under the spec) \
	  tclsh flow/check_timing_spec.tcl flow/timing_spec.tcl $(GATES_DIR)/spec/period_low.sdc $(BLOCK)/knurl/routed/pnr.log
$(GR)/spec/derate_low.res: $(TSPEC_SRC) $(GATES_DIR)/spec/derate_low.sdc $(BLOCK)/knurl/sta_ss.log
	@$(call gate_run,spec,SDC~derate_late:~1.04$(comma)~spec~1.05,SDC late derate 1.04 for the spec's 1.05) \
	  tclsh flow/check_timing_spec.tcl flow/timing_spec.tcl $(GATES_DIR)/spec/derate_low.sdc $(BLOCK)/knurl/routed/pnr.log
$(GR)/spec/same.res: $(TSPEC_SRC) $(GATES_DIR)/spec/same.sdc $(BLOCK)/knurl/sta_ss.log
	@$(call gate_run,spec,,SDC with the spec's period and derate written 10.000 and 1.050) \
	  tclsh flow/check_timing_spec.tcl flow/timing_spec.tcl $(GATES_DIR)/spec/same.sdc $(BLOCK)/knurl/routed/pnr.log
GATE_RESULTS += $(GR)/spec/period_low.res $(GR)/spec/derate_low.res $(GR)/spec/same.res
gate_title_spec := block timing as run against flow/timing_spec.tcl (flow/check_timing_spec.tcl)
gate_limit_spec := every SDC number equal to the spec's (within 1e-9); each corner's RC pair as the spec's
gate_cases_spec := past:period~9.99=$(GR)/spec/period_low.res past:period~10.01~(existing)=$(BUILD)/results/block/damage_spec_period.res \
                   past:late~derate~1.04=$(GR)/spec/derate_low.res past:late~derate~1.06~(existing)=$(BUILD)/results/block/damage_spec_derate.res \
                   inside:10.000~and~1.050=$(GR)/spec/same.res past:tt~with~max~RC~(existing)=$(BUILD)/results/block/damage_spec_tt_max_rc.res

# ---- gate-level simulation of the block: VERDICT pass and exactly N sections passed -----------
# flow/check_sim.sh on copies of the knurl block's sim.log with one section's PASS line taken
# out and with one repeated: both must fail.
$(GATES_DIR)/sim/one_less.log: $(BLOCK)/knurl/sim.log
	@mkdir -p $(@D); awk '/^PASS / && !done {done=1; next} {print}' $< >$@
$(GATES_DIR)/sim/one_more.log: $(BLOCK)/knurl/sim.log
	@mkdir -p $(@D); awk '{print} /^PASS / && !done {print; done=1}' $< >$@
$(GR)/sim/%.res: $(GATES_DIR)/sim/%.log flow/check_sim.sh
	@$(call gate_run,sim,sections~passed$(comma)~want~4,knurl block sim log with a section $(if $(filter one_less,$*),missing,counted twice)) flow/check_sim.sh $<
GATE_RESULTS += $(GR)/sim/one_less.res $(GR)/sim/one_more.res
gate_title_sim := gate-level simulation of the block (flow/check_sim.sh)
gate_limit_sim := VERDICT pass and exactly 4 sections passed (ORFS: 5)
gate_cases_sim := past:3~sections=$(GR)/sim/one_less.res past:5~sections=$(GR)/sim/one_more.res \
                  inside:4~sections~(existing)=$(BUILD)/results/block/sim_knurl.res past:scan~swap~(existing)=$(BUILD)/results/block/damage_scan_swap.res

# ---- cell DRC (signoff/drc_*.sh): its li.3 case was just past the rule before this issue -----
gate_title_drc := cell DRC (signoff/drc_magic.sh, signoff/drc_klayout.sh)
gate_limit_drc := 0 errors (li.3: li1 spacing 0.17 um)
gate_cases_drc := past:fa_1~li1~gap~0.16~um~(existing)=$(SO_RES)/magic_tap/sky130_fd_sc_hd__fa_1__dmg_spacing.res \
                  past:KLayout~(existing)=$(SO_RES)/klayout_tap/sky130_fd_sc_hd__fa_1__dmg_spacing.res \
                  inside:fa_1~as~drawn~(existing)=$(SO_RES)/magic_tap/sky130_fd_sc_hd__fa_1.res

# ---- targets.tsv: a figure against its target (targets/unmet.tcl; make release refuses an unmet row)
# Fixture tests/cases/targets/edge.tsv, one row per comparison targets.tsv uses (<=, <, >=):
# every figure one step past its limit must be listed unmet, every figure at its limit (one step
# inside the strict one) must not be.
$(GR)/targets/past.res: targets/unmet.tcl $(TGT_CASES)/edge.tsv $(TGT_CASES)/edge_past/a.fig $(TGT_CASES)/edge_past.expected
	@$(call gate_run,targets,,each comparison one step past its target listed unmet (<= 1.01/1.00$(comma) < 60/60$(comma) >= 0.99/1.00)) \
	  bash -c 'tclsh targets/unmet.tcl $(TGT_CASES)/edge.tsv $(TGT_CASES)/edge_past | diff - $(TGT_CASES)/edge_past.expected'
$(GR)/targets/at.res: targets/unmet.tcl $(TGT_CASES)/edge.tsv $(TGT_CASES)/edge_at/a.fig
	@$(call gate_run,targets,,each figure at its target (<= 1.00$(comma) < 59.99/60$(comma) >= 1.00) not listed) \
	  bash -c 'out=$$(tclsh targets/unmet.tcl $(TGT_CASES)/edge.tsv $(TGT_CASES)/edge_at) || exit 1; echo "$$out"; [ -z "$$out" ]'
GATE_RESULTS += $(GR)/targets/past.res $(GR)/targets/at.res
gate_title_targets := targets.tsv rows (targets/unmet.tcl, the list make release refuses on)
gate_limit_targets := a figure meets its row's comparison (<=, <, >=) with its target
gate_cases_targets := past:one~step~past~(le~lt~ge)=$(GR)/targets/past.res inside:at~the~limit=$(GR)/targets/at.res \
                      past:1.71~for~1.00~(existing)=$(FIG)/unmet_list.res

# ---- characteriser levels: CLK->Q windows end settled (1 % of VDD), leakage Q held (10 %) ----
# views/liberty/check_level.tcl judges one voltage (as a share of VDD, ss) by the characteriser's
# own limit procedure: each limit one step of 0.001 VDD past on the side that applies (Q short of
# its rail, rising and falling) must fail, one step inside must pass.
# gate_level(CASE, KIND, FRACTION, LEVEL, EXPECT)
define gate_level
$(GR)/char_levels/$(1).res: views/liberty/check_level.tcl views/liberty/seq.tcl
	@$$(call gate_run,char_levels,$(5),$(2) Q at $(3) VDD for level $(4)) \
	  tclsh views/liberty/check_level.tcl $(2) $(3) $(4) ss
GATE_RESULTS += $(GR)/char_levels/$(1).res
gate_cases_char_levels += $(if $(5),past,inside):$(2)~$(3)~VDD~(level~$(4))=$(GR)/char_levels/$(1).res
endef
$(eval $(call gate_level,settled_rise_past,settled,0.989,1,FAIL~settled))
$(eval $(call gate_level,settled_rise_in,settled,0.991,1,))
$(eval $(call gate_level,settled_fall_past,settled,0.011,0,FAIL~settled))
$(eval $(call gate_level,settled_fall_in,settled,0.009,0,))
$(eval $(call gate_level,held_low_past,held,0.101,0,FAIL~held))
$(eval $(call gate_level,held_low_in,held,0.099,0,))
$(eval $(call gate_level,held_high_past,held,0.899,1,FAIL~held))
$(eval $(call gate_level,held_high_in,held,0.901,1,))
gate_title_char_levels := characteriser levels (views/liberty/seq.tcl near_level)
gate_limit_char_levels := CLK->Q energy window ends with Q within 1 % of VDD of its rail; leakage Q within 10 % of VDD of the level held

# ---- the table for reports/signoff.md -------------------------------------------------------
GATE_LIST := resim bands levels char_levels sta route orfs lvs synth_check drc orig lef ways pinways rc spec sim bytes png targets
# (the sign-off cases are in TEST_RESULTS already, through so_result)
TEST_RESULTS += $(filter-out $(TEST_RESULTS),$(GATE_RESULTS))
define gate_nl


endef
# one line per gate: title|limit|label=result label=result ...
GATE_TABLE = $(foreach g,$(GATE_LIST),$(gate_title_$(g))|$(gate_limit_$(g))|$(strip $(gate_cases_$(g)))$(gate_nl))
# every result the table names, the stages' existing cases too: the committed report is complete
# (so `make`, which writes reports/signoff.md, also runs the knurl block and the ORFS run whose
# gates it lists; `make test` runs all of them anyway)
GATE_TABLE_RESULTS := $(foreach g,$(GATE_LIST),$(foreach c,$(gate_cases_$(g)),$(lastword $(subst =, ,$(c)))))
reports/signoff.md: $(GATE_TABLE_RESULTS)
.PHONY: gates
gates: $(GATE_RESULTS)
	@tests/summarise.sh $(GR) $(GATE_RESULTS)
