# Stage: library views (LEF abstract, Liberty) from the synthesised layouts.
# The checks are proven on a kit cell read from $PDK_ROOT at run time (never copied here):
# a kit abstract written by the same script must pass, and a damaged copy must fail.
KIT_GDS  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

# (raw/, lib/ and pinmoved/ are separate folders: one pattern per kind, no overlapping stems)
# LEF of a kit stand-in, written by views/lef/write_lef.tcl exactly as for knurl cells
$(BUILD)/views/kit/raw/%.lef: views/lef/write_lef.tcl
	@mkdir -p $(@D)
	@KNURL_GDS=$(KIT_GDS) KNURL_CELL=$* KNURL_OUT=$@ $(MAGIC) views/lef/write_lef.tcl >$@.log 2>&1 \
	  || { echo "write_lef $* failed, see $@.log"; exit 1; }

# Damage: pin B's first li1 rectangle moved 0.92 um (2 tracks) to the right, onto no B shape.
$(BUILD)/views/kit/pinmoved/%.lef: $(BUILD)/views/kit/raw/%.lef views/lef/move_pin.tcl
	@mkdir -p $(@D)
	@tclsh views/lef/move_pin.tcl $< B 0.92 >$@

# sdfxtp_1 is not a stand-in here: its D, SCD and SCE pins do not cover one of our li1
# track crossings with an mcon landing (knurl's pin rule is stricter than the kit's).
VIEWS_KIT := sky130_fd_sc_hd__fa_1
TEST_RESULTS += $(foreach c,$(VIEWS_KIT),$(BUILD)/results/views/lefcheck_$(c).res $(BUILD)/results/views/lefdamage_$(c).res)

# the stand-in's abstract goes through the library assembly (SITE + MACROs) before the check
$(BUILD)/views/kit/lib/%.lef: $(BUILD)/views/kit/raw/%.lef views/lef/assemble_lef.tcl tech/knurl_tech.tcl
	@mkdir -p $(@D)
	@tclsh views/lef/assemble_lef.tcl $@ $<
$(BUILD)/results/views/lefcheck_%.res: $(BUILD)/views/kit/lib/%.lef views/lef/check_lef.py
	@tests/record.sh $@ "LEF check on kit $* (assembled library LEF)" $(PYTHON_EXE) views/lef/check_lef.py $< $(KIT_GDS) $*

$(BUILD)/results/views/lefdamage_%.res: $(BUILD)/views/kit/pinmoved/%.lef views/lef/check_lef.py
	@tests/record.sh $@ "damage: LEF pin moved off its shape caught ($*)" \
	  tests/expect_error.sh "pin B: LEF shape not on the layout pin shape" \
	  $(PYTHON_EXE) views/lef/check_lef.py $< $(KIT_GDS) $*

# ---- views of knurl cells ------------------------------------------------------------------
# Cells with views: the synthesiser's clean cells (SYNTH_CELLS, mk/synth.mk).  Their layouts
# come from build/layout/<c>/, RC netlists from the sign-off stage (build/signoff/<c>/rc/).
VIEW_CELLS   ?= $(SYNTH_CELLS)
LIB_CORNERS  := tt ss
lib_file_tt  := lib/knurl__tt_025C_1v80.lib
lib_file_ss  := lib/knurl__ss_100C_1v60.lib
CHAR_SRC     := $(wildcard views/liberty/*.tcl)

$(BUILD)/views/lef/%.lef: $(BUILD)/layout/%/%.mag views/lef/write_lef.tcl
	@mkdir -p $(@D)
	@KNURL_MAG=$< KNURL_OUT=$@ $(MAGIC) views/lef/write_lef.tcl >$@.log 2>&1 || { echo "write_lef $* failed: $@.log"; exit 1; }

$(BUILD)/views/knurl.lef: $(foreach c,$(VIEW_CELLS),$(BUILD)/views/lef/$(c).lef) views/lef/assemble_lef.tcl tech/knurl_tech.tcl
	@tclsh views/lef/assemble_lef.tcl $@ $(filter %.lef,$^)

# Liberty: one cell group per cell and corner, area from the LEF SIZE.
define lib_rules
$(BUILD)/views/lib/$(1)/%.cell: cells/%/%.char.tcl $(BUILD)/signoff/%/rc.result $(BUILD)/views/lef/%.lef $(CHAR_SRC)
	@mkdir -p $$(@D)
	@tclsh views/liberty/characterise.tcl $$< $(BUILD)/signoff/$$*/rc/$$*.spice $$* $(1) $$@ \
	  $$$$(awk '/^  SIZE/ {print $$$$2*$$$$4; exit}' $(BUILD)/views/lef/$$*.lef)
$(BUILD)/views/$(notdir $(lib_file_$(1))): $(foreach c,$(VIEW_CELLS),$(BUILD)/views/lib/$(1)/$(c).cell) $(CHAR_SRC)
	@tclsh views/liberty/assemble.tcl $(1) $$@ $$(filter %.cell,$$^)
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call lib_rules,$(k))))

# `make views` writes the committed views from the build; the tests below require that the
# committed files equal a fresh build (so a stale LEF or Liberty fails CI).
VIEW_FILES := lef/knurl.lef $(foreach k,$(LIB_CORNERS),$(lib_file_$(k)))
.PHONY: views
views: $(BUILD)/views/knurl.lef $(foreach k,$(LIB_CORNERS),$(BUILD)/views/$(notdir $(lib_file_$(k))))
	@mkdir -p lef lib
	@cp $(BUILD)/views/knurl.lef lef/knurl.lef
	@$(foreach k,$(LIB_CORNERS),cp $(BUILD)/views/$(notdir $(lib_file_$(k))) $(lib_file_$(k));)
	@echo "views written: $(VIEW_FILES)"

# ---- Liberty re-simulation check, proven on a kit stand-in --------------------------------
# tests/cases/liberty/fa_1_by_knurl_tt.lib is the kit fa_1 layout characterised by
# views/liberty (our own output, kept as a test input); re-simulated on the same RC
# extraction the sign-off stage makes, it must agree within 10 %, and with its delays halved
# it must fail.
KIT_FA_RC := $(BUILD)/signoff/sky130_fd_sc_hd__fa_1/rc/sky130_fd_sc_hd__fa_1.spice
TEST_RESULTS += $(BUILD)/results/views/resim_kit_fa_1.res $(BUILD)/results/views/resim_damage_kit_fa_1.res
$(BUILD)/results/views/resim_kit_fa_1.res: tests/cases/liberty/fa_1_by_knurl_tt.lib $(BUILD)/signoff/sky130_fd_sc_hd__fa_1/rc.result $(CHAR_SRC)
	@tests/record.sh $@ "Liberty re-simulation on kit fa_1 within 10 %" \
	  tclsh views/liberty/check_resim.tcl $< sky130_fd_sc_hd__fa_1 $(KIT_FA_RC) sky130_fd_sc_hd__fa_1 tt $(BUILD)/views/resim/kit_fa_1
$(BUILD)/views/resim/fa_1_halved.lib: tests/cases/liberty/fa_1_by_knurl_tt.lib views/liberty/halve_delays.tcl
	@mkdir -p $(@D)
	@tclsh views/liberty/halve_delays.tcl $< >$@
$(BUILD)/results/views/resim_damage_kit_fa_1.res: $(BUILD)/views/resim/fa_1_halved.lib $(BUILD)/signoff/sky130_fd_sc_hd__fa_1/rc.result $(CHAR_SRC)
	@tests/record.sh $@ "damage: Liberty delay halved caught by re-simulation (kit fa_1)" \
	  tests/expect_error.sh "(-50.0 %)" \
	  tclsh views/liberty/check_resim.tcl $< sky130_fd_sc_hd__fa_1 $(KIT_FA_RC) sky130_fd_sc_hd__fa_1 tt $(BUILD)/views/resim/kit_fa_1_halved

# ---- characteriser end to end on a small case: deterministic, read by OpenSTA cleanly ----
TEST_RESULTS += $(BUILD)/results/views/char_inv.res
$(BUILD)/views/char_inv/%.lib: tests/cases/liberty/inv.char.tcl tests/cases/synth/inv.spice $(CHAR_SRC)
	@mkdir -p $(@D)
	@tclsh views/liberty/characterise.tcl $< tests/cases/synth/inv.spice inv tt $(@D)/$*.cell 7.51
	@tclsh views/liberty/assemble.tcl tt $@ $(@D)/$*.cell
$(BUILD)/results/views/char_inv.res: $(BUILD)/views/char_inv/a.lib $(BUILD)/views/char_inv/b.lib views/liberty/check_sta.sh
	@tests/record.sh $@ "characteriser: inverter case twice byte-identical, OpenSTA reads it without warnings" \
	  bash -c 'cmp $(BUILD)/views/char_inv/a.lib $(BUILD)/views/char_inv/b.lib && views/liberty/check_sta.sh $(BUILD)/views/char_inv/a.lib'
