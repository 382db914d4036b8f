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
# Cells with views: clean cells of the synthesiser (SYNTH_CELLS, mk/synth.mk).  Their layouts
# come from build/layout/<c>/, RC netlists from the sign-off stage (build/signoff/<c>/rc/).
# Cells with committed views: every clean cell.  CI re-characterises each to prove the committed
# files fresh.  With ngspice's idle threads waiting passively (Makefile: OMP_WAIT_POLICY) an
# adder or a flop costs about a CPU-minute or a few per corner (views/README.md).
# (:=, not ?=: the environment cannot narrow the cells whose views are built and checked)
VIEW_CELLS   := $(SYNTH_CELLS)
LIB_CORNERS  := tt ss
lib_file_tt  := lib/knurl__tt_025C_1v80.lib
lib_file_ss  := lib/knurl__ss_100C_1v60.lib
# the characteriser's sources (its checks and tools are not: changing them re-runs no cell)
CHAR_TOOLS   := views/liberty/cost.tcl views/liberty/compare_lib.tcl views/liberty/nudge_lib.tcl views/liberty/check_level.tcl \
                views/liberty/check_threads.tcl views/liberty/halve_delays.tcl
CHAR_SRC     := $(filter-out $(CHAR_TOOLS),$(wildcard views/liberty/*.tcl))

# one explicit rule per cell (a pattern cannot repeat the stem in build/layout/<c>/<c>.mag)
define lef_rule
$(BUILD)/views/lef/$(1).lef: $(BUILD)/layout/$(1)/$(1).mag views/lef/write_lef.tcl
	@mkdir -p $$(@D)
	@KNURL_MAG=$$< KNURL_OUT=$$@ $(MAGIC) views/lef/write_lef.tcl >$$@.log 2>&1 || { echo "write_lef $(1) failed: $$@.log"; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call lef_rule,$(c))))

# The list of cells with views, rewritten only when it changes: a cell taken out of
# VIEW_CELLS must rebuild the assembled views (no file of it is newer then).
$(BUILD)/views/cells.list: FORCE
	@mkdir -p $(@D); echo "$(VIEW_CELLS)" | cmp -s - $@ || echo "$(VIEW_CELLS)" >$@
.PHONY: FORCE
FORCE:

$(BUILD)/views/knurl.lef: $(BUILD)/views/cells.list $(foreach c,$(VIEW_CELLS),$(BUILD)/views/lef/$(c).lef) views/lef/assemble_lef.tcl tech/knurl_tech.tcl
	@tclsh views/lef/assemble_lef.tcl $@ $(filter %.lef,$^)

# Liberty: one cell group per cell and corner, area from the LEF SIZE.
# (one explicit rule per cell and corner: a pattern cannot repeat the stem in cells/<c>/<c>.char.tcl)
# The characteriser runs its first ngspice process in the rule's own job slot and takes every
# further one from make's jobserver (views/liberty/jobs.tcl), so `make -jN` runs at most N
# simulations in all; its run folder <cell>.cell.d keeps cost.tsv (views/liberty/cost.tcl).
define lib_cell_rule
$(BUILD)/views/lib/$(1)/$(2).cell: cells/$(2)/$(2).char.tcl $(BUILD)/signoff/$(2)/rc.result $(BUILD)/views/lef/$(2).lef $(CHAR_SRC)
	@mkdir -p $$(@D)
	@nice -n 10 tclsh views/liberty/characterise.tcl $$< $(BUILD)/signoff/$(2)/rc/$(2).spice $(2) $(1) $$@ \
	  $$$$(awk '/^  SIZE/ {print $$$$2*$$$$4; exit}' $(BUILD)/views/lef/$(2).lef)
endef
$(foreach k,$(LIB_CORNERS),$(foreach c,$(CELLS),$(eval $(call lib_cell_rule,$(k),$(c)))))
define lib_rules
$(BUILD)/views/$(notdir $(lib_file_$(1))): $(BUILD)/views/cells.list $(foreach c,$(VIEW_CELLS),$(BUILD)/views/lib/$(1)/$(c).cell) $(CHAR_SRC)
	@tclsh views/liberty/assemble.tcl $(1) $$@ $$(filter %.cell,$$^)
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call lib_rules,$(k))))

# `make views` writes the committed views from the build; the tests below require that the
# committed files equal a fresh build (so a stale LEF or Liberty fails CI).
VIEW_FILES := lef/knurl.lef $(foreach k,$(LIB_CORNERS),$(lib_file_$(k))) verilog/knurl.v
# Verilog: the cells' behavioural models (the ones the benches use), in name order
$(BUILD)/views/knurl.v: $(BUILD)/views/cells.list $(foreach c,$(VIEW_CELLS),cells/$(c)/$(c).v)
	@{ echo "// knurl library: behavioural models of the cells with views (make views), from cells/<c>/<c>.v"; \
	   for f in $(sort $(filter %.v,$^)); do echo; cat $$f; done; } >$@
.PHONY: views
views: $(BUILD)/views/knurl.lef $(foreach k,$(LIB_CORNERS),$(BUILD)/views/$(notdir $(lib_file_$(k)))) $(BUILD)/views/knurl.v
	@mkdir -p lef lib verilog
	@cp $(BUILD)/views/knurl.lef lef/knurl.lef
	@cp $(BUILD)/views/knurl.v verilog/knurl.v
	@$(foreach k,$(LIB_CORNERS),cp $(BUILD)/views/$(notdir $(lib_file_$(k))) $(lib_file_$(k));)
	@echo "views written: $(VIEW_FILES)"

# ---- Liberty re-simulation check, proven on a kit stand-in --------------------------------
# tests/cases/liberty/fa_1_by_knurl_tt.lib is the kit fa_1 layout characterised by
# views/liberty (our own output, kept as a test input); re-simulated on the same RC
# extraction the sign-off stage makes, it must agree within 10 %, and with its delays halved
# it must fail.  views/check_resim.tcl keeps what it simulated (RUNDIR/resim.tcl): a damaged
# copy of the Liberty is judged against that run (-cached), without a new ngspice run.
# (check_resim.tcl and scale_lib.tcl live outside views/liberty/: every file there is a
# characterisation input, CHAR_SRC, and a change to a check must not re-characterise.)
RESIM_SRC := views/check_resim.tcl $(CHAR_SRC)
KIT_FA_RC := $(BUILD)/signoff/sky130_fd_sc_hd__fa_1/rc/sky130_fd_sc_hd__fa_1.spice
TEST_RESULTS += $(BUILD)/results/views/resim_kit_fa_1.res $(BUILD)/results/views/resim_damage_kit_fa_1.res
$(BUILD)/results/views/resim_kit_fa_1.res: tests/cases/liberty/fa_1_by_knurl_tt.lib $(BUILD)/signoff/sky130_fd_sc_hd__fa_1/rc.result $(RESIM_SRC)
	@rm -rf $(BUILD)/views/resim/kit_fa_1; mkdir -p $(BUILD)/views/resim/kit_fa_1
	@tests/record.sh $@ "Liberty re-simulation on kit fa_1 within 10 % (delay, transition, power)" \
	  tclsh views/check_resim.tcl $< sky130_fd_sc_hd__fa_1 $(KIT_FA_RC) sky130_fd_sc_hd__fa_1 tt $(BUILD)/views/resim/kit_fa_1
$(BUILD)/views/resim/fa_1_halved.lib: tests/cases/liberty/fa_1_by_knurl_tt.lib views/scale_lib.tcl
	@mkdir -p $(@D)
	@tclsh views/scale_lib.tcl $< sky130_fd_sc_hd__fa_1 delay 0.5 >$@
$(BUILD)/results/views/resim_damage_kit_fa_1.res: $(BUILD)/views/resim/fa_1_halved.lib $(BUILD)/results/views/resim_kit_fa_1.res $(RESIM_SRC)
	@tests/record.sh $@ "damage: Liberty delay halved caught by re-simulation (kit fa_1)" \
	  tests/expect_error.sh "FAIL delay -49.9 %" \
	  tclsh views/check_resim.tcl $< sky130_fd_sc_hd__fa_1 -cached $(BUILD)/views/resim/kit_fa_1/resim.tcl

# ---- characteriser end to end on a small case: deterministic, read by OpenSTA cleanly ----
TEST_RESULTS += $(BUILD)/results/views/char_inv.res
# (a with one ngspice process, b with three: which process runs which point never shows)
$(BUILD)/views/char_inv/%.lib: tests/cases/liberty/inv.char.tcl tests/cases/synth/inv.spice $(CHAR_SRC)
	@mkdir -p $(@D)
	@KNURL_CHAR_JOBS=$(if $(filter a,$*),1,3) tclsh views/liberty/characterise.tcl $< tests/cases/synth/inv.spice inv tt $(@D)/$*.cell 7.51
	@tclsh views/liberty/assemble.tcl tt $@ $(@D)/$*.cell
$(BUILD)/results/views/char_inv.res: $(BUILD)/views/char_inv/a.lib $(BUILD)/views/char_inv/b.lib views/liberty/check_sta.sh tests/same_bytes.sh
	@tests/record.sh $@ "characteriser: inverter case byte-identical with 1 and 3 ngspice processes, OpenSTA reads it without warnings" \
	  bash -c 'tests/same_bytes.sh $(BUILD)/views/char_inv/b.lib $(BUILD)/views/char_inv/a.lib && views/liberty/check_sta.sh $(BUILD)/views/char_inv/a.lib'

# ---- one thread per ngspice process, and no more processes than make's job slots ----------
# check_threads: a persistent worker and a batch deck, each after a transient, have one
# thread; damage: a .spiceinit with num_threads=2 must be caught.  check_jobs: two inverter
# characterisations allowed 4 processes each run at most 2 at once under make -j2; damage:
# the same with make's variables hidden from them.
TEST_RESULTS += $(BUILD)/results/views/threads.res $(BUILD)/results/views/threads_damage.res \
                $(BUILD)/results/views/jobs.res $(BUILD)/results/views/jobs_damage.res
$(BUILD)/results/views/threads.res: views/liberty/check_threads.tcl $(CHAR_SRC)
	@tests/record.sh $@ "every ngspice process of the characteriser single-threaded" \
	  tclsh views/liberty/check_threads.tcl tests/cases/liberty/inv.char.tcl tests/cases/synth/inv.spice inv $(BUILD)/views/threads
$(BUILD)/results/views/threads_damage.res: views/liberty/check_threads.tcl $(CHAR_SRC) tests/expect_error.sh
	@tests/record.sh $@ "damage: ngspice with num_threads=2 caught" \
	  tests/expect_error.sh "ngspice worker ran 2 threads" \
	  tclsh views/liberty/check_threads.tcl tests/cases/liberty/inv.char.tcl tests/cases/synth/inv.spice inv $(BUILD)/views/threads_damage 2
$(BUILD)/results/views/jobs.res: views/liberty/check_jobs.sh tests/cases/jobs/jobs.mk $(CHAR_SRC)
	@tests/record.sh $@ "characteriser under make -j2: at most 2 ngspice processes at once" \
	  views/liberty/check_jobs.sh $(BUILD)/views/jobs
$(BUILD)/results/views/jobs_damage.res: views/liberty/check_jobs.sh tests/cases/jobs/jobs.mk $(CHAR_SRC) tests/expect_error.sh
	@tests/record.sh $@ "damage: characterisers blind to make's jobserver caught" \
	  tests/expect_error.sh "more than make's 2 job slots" \
	  views/liberty/check_jobs.sh $(BUILD)/views/jobs_damage hide

# ---- Liberty against the batch-deck characteriser's (issue 16) ----------------------------
# tests/cases/liberty/batch_decks/ holds lib/ as the batch-deck characteriser wrote it (one
# ngspice process per table point; main 8898a89).  The committed Liberty must stay within
# its bands of those values (views/liberty/compare_lib.tcl: delays and transitions 0.5 %,
# power, leakage and capacitance 2 %, constraints one search step); the comparison prints
# the largest change per entry type.  Damage: delays + 1 %, setup - 0.02 ns (a flop's
# constraint may grow since issue 15's worst state, not shrink; its power and leakage are libbench's).
# Only cells whose RC netlist is the one the reference was characterised from (rc.md5) are
# compared (views/lib_reference.tcl): a layout changed since (issue 14's denser cells) makes
# other values, not a characteriser's error; the check prints which cells it left out.
LIB_BEFORE := tests/cases/liberty/batch_decks
define lib_vs_batch_rule
TEST_RESULTS += $(BUILD)/results/views/lib_vs_batch_$(1).res
$(BUILD)/views/lib_before/$(notdir $(lib_file_$(1))): $(LIB_BEFORE)/$(notdir $(lib_file_$(1))) $(LIB_BEFORE)/rc.md5 views/lib_reference.tcl \
    $(foreach c,$(VIEW_CELLS),$(BUILD)/signoff/$(c)/rc.result)
	@tclsh views/lib_reference.tcl $$< $(LIB_BEFORE)/rc.md5 $(BUILD)/signoff $$@
$(BUILD)/results/views/lib_vs_batch_$(1).res: $(lib_file_$(1)) $(BUILD)/views/lib_before/$(notdir $(lib_file_$(1))) views/liberty/compare_lib.tcl views/liberty/seq.tcl
	@tests/record.sh $$@ "committed $(lib_file_$(1)) within the bands of the batch-deck characteriser's values (cells whose layout is unchanged since)" \
	  bash -c 'cat $(BUILD)/views/lib_before/$(notdir $(lib_file_$(1))).txt; tclsh views/liberty/compare_lib.tcl $(BUILD)/views/lib_before/$(notdir $(lib_file_$(1))) $(lib_file_$(1))'
	@sed 's/^/    /' $$@.log
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call lib_vs_batch_rule,$(k))))
# The damages cover the entry types the reference still has values of.  Power had a damage
# case (rise_power x 1.03) while an adder's layout was the reference's; since issue 14 changed
# both adders (2026-12-17) the reference's cells are three flops, whose power and leakage are
# libbench's (issue 15: every power entry of the twelve cells against its independent bench,
# with damage cases just past its band on an adder and a flop, mk/libbench.mk), and the
# comparison prints "none power".
lib_damage_delay := cell_rise times 1.01
lib_damage_setup := rise_constraint plus -0.02
LIB_DAMAGES := delay setup
TEST_RESULTS += $(foreach d,$(LIB_DAMAGES),$(BUILD)/results/views/lib_vs_batch_damage_$(d).res)
$(BUILD)/views/libdamage/%.lib: $(lib_file_tt) views/liberty/nudge_lib.tcl
	@mkdir -p $(@D)
	@tclsh views/liberty/nudge_lib.tcl $< $(lib_damage_$*) >$@
$(BUILD)/results/views/lib_vs_batch_damage_%.res: $(BUILD)/views/libdamage/%.lib $(BUILD)/views/lib_before/$(notdir $(lib_file_tt)) views/liberty/compare_lib.tcl tests/expect_error.sh
	@tests/record.sh $@ "damage: Liberty $(lib_damage_$*) caught by the comparison with the batch-deck values" \
	  tests/expect_error.sh "FAIL $*" tclsh views/liberty/compare_lib.tcl $(BUILD)/views/lib_before/$(notdir $(lib_file_tt)) $<

# ---- checks of the committed views of knurl cells ----------------------------------------
# The committed LEF and Liberty must equal a fresh build from the layouts and RC netlists
# (a stale view fails CI); each cell's LEF pins lie on its layout pins; OpenSTA reads both
# corners with the hd Liberty without warnings; one arc per cell and corner re-simulates
# within 10 % (views/check_resim.tcl's rule: slowest CLK->Q or combinational delay, middle
# point; its transition and power; a flop's largest setup, middle clock slew).
TEST_RESULTS += $(BUILD)/results/views/fresh_lef.res \
                $(foreach k,$(LIB_CORNERS),$(BUILD)/results/views/fresh_lib_$(k).res) \
                $(BUILD)/results/views/sta_knurl.res \
                $(foreach c,$(VIEW_CELLS),$(BUILD)/results/views/lefcheck_knurl_$(c).res) \
                $(foreach k,$(LIB_CORNERS),$(foreach c,$(VIEW_CELLS),$(BUILD)/results/views/resim_$(c)_$(k).res))
$(BUILD)/results/views/fresh_lef.res: lef/knurl.lef $(BUILD)/views/knurl.lef tests/same_bytes.sh
	@tests/record.sh $@ "committed lef/knurl.lef equals a fresh build (make views)" tests/same_bytes.sh $(wordlist 1,2,$^)
TEST_RESULTS += $(BUILD)/results/views/fresh_verilog.res
$(BUILD)/results/views/fresh_verilog.res: verilog/knurl.v $(BUILD)/views/knurl.v tests/same_bytes.sh
	@tests/record.sh $@ "committed verilog/knurl.v equals the cells' models (make views)" tests/same_bytes.sh $(wordlist 1,2,$^)
define fresh_lib_rule
$(BUILD)/results/views/fresh_lib_$(1).res: $(lib_file_$(1)) $(BUILD)/views/$(notdir $(lib_file_$(1))) tests/same_bytes.sh
	@tests/record.sh $$@ "committed $(lib_file_$(1)) equals a fresh characterisation (make views)" tests/same_bytes.sh $$(wordlist 1,2,$$^)
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call fresh_lib_rule,$(k))))
$(BUILD)/results/views/sta_knurl.res: $(foreach k,$(LIB_CORNERS),$(lib_file_$(k))) views/liberty/check_sta.sh
	@tests/record.sh $@ "OpenSTA reads the committed knurl Liberty (tt, ss) with the hd Liberty, no warnings" \
	  views/liberty/check_sta.sh $(foreach k,$(LIB_CORNERS),$(lib_file_$(k)))
define knurl_view_checks
$(BUILD)/results/views/lefcheck_knurl_$(1).res: lef/knurl.lef $(BUILD)/layout/$(1)/$(1).mag views/lef/check_lef.py
	@tests/record.sh $$@ "LEF check on $(1) (committed lef/knurl.lef against its layout)" \
	  $(PYTHON_EXE) views/lef/check_lef.py lef/knurl.lef $(BUILD)/layout/$(1)/$(1).gds $(1)
$(foreach k,$(LIB_CORNERS),$(BUILD)/results/views/resim_$(1)_$(k).res): $(BUILD)/results/views/resim_$(1)_%.res: $(BUILD)/signoff/$(1)/rc.result $(RESIM_SRC) $(lib_file_tt) $(lib_file_ss)
	@rm -rf $(BUILD)/views/resim/$(1)_$$*; mkdir -p $(BUILD)/views/resim/$(1)_$$*
	@tests/record.sh $$@ "Liberty re-simulation of $(1) at $$* within 10 % (delay, transition, power$(if $(filter knurl__fa%,$(1)),,, setup))" \
	  tclsh views/check_resim.tcl $$(lib_file_$$*) $(1) $(BUILD)/signoff/$(1)/rc/$(1).spice $(1) $$* $(BUILD)/views/resim/$(1)_$$*
endef
$(foreach c,$(VIEW_CELLS),$(eval $(call knurl_view_checks,$(c))))

# damage on a flop: knurl__sdff_1's delays halved must fail its (CLK->Q) re-simulation
TEST_RESULTS += $(BUILD)/results/views/resim_damage_knurl__sdff_1.res
$(BUILD)/views/resim/knurl_tt_halved.lib: $(lib_file_tt) views/scale_lib.tcl
	@mkdir -p $(@D)
	@tclsh views/scale_lib.tcl $< knurl__sdff_1 delay 0.5 >$@
$(BUILD)/results/views/resim_damage_knurl__sdff_1.res: $(BUILD)/views/resim/knurl_tt_halved.lib $(BUILD)/results/views/resim_knurl__sdff_1_tt.res $(RESIM_SRC)
	@tests/record.sh $@ "damage: Liberty delay halved caught by re-simulation (knurl__sdff_1 CLK->Q)" \
	  tests/expect_error.sh "FAIL delay -50.0 %" \
	  tclsh views/check_resim.tcl $< knurl__sdff_1 -cached $(BUILD)/views/resim/knurl__sdff_1_tt/resim.tcl

# `make` builds every view of every clean cell (under build/views; `make views` commits them)
ALL_TARGETS += $(BUILD)/views/knurl.lef $(BUILD)/views/knurl.v \
               $(foreach k,$(LIB_CORNERS),$(BUILD)/views/$(notdir $(lib_file_$(k))))

# ---- pin directions: one source, the same in every view ----------------------------------
# The schematic's *.PININFO (xschem, from ipin/opin/iopin) gives each pin its direction; knurl
# reads it for the layout's port classes, and so the LEF.  views/check_pins.tcl requires the
# same pin set and directions in the netlist, both Verilog files, both Liberty corners, the
# LEF and the layout of every cell with views.  Damage: one direction changed in one view
# (the LEF one is issue 13's fault: ORFS deleted the logic driving an input marked OUTPUT).
PINS_DIR  := $(BUILD)/views/pins
PINS_ARGS  = --netlists $(BUILD)/netlist --layouts $(BUILD)/layout --models cells
PINS_DEPS := views/check_pins.tcl $(foreach c,$(VIEW_CELLS),$(BUILD)/netlist/$(c).spice $(BUILD)/layout/$(c)/$(c).mag cells/$(c)/$(c).v)
pins_check = tclsh views/check_pins.tcl $(PINS_ARGS) --lef $(1) --lib $(2) --lib $(3) --verilog $(4) $(5) $(VIEW_CELLS)
TEST_RESULTS += $(BUILD)/results/views/pins.res \
                $(foreach d,lef lib verilog mag,$(BUILD)/results/views/pins_damage_$(d).res)
$(BUILD)/results/views/pins.res: $(PINS_DEPS) lef/knurl.lef $(lib_file_tt) $(lib_file_ss) verilog/knurl.v
	@tests/record.sh $@ "pin directions agree: schematic PININFO, Verilog (library, cell models), Liberty tt/ss, LEF, layout ports (every cell with views)" \
	  $(call pins_check,lef/knurl.lef,$(lib_file_tt),$(lib_file_ss),verilog/knurl.v)
$(PINS_DIR)/fa_dpl_1_A_output.lef: lef/knurl.lef views/damage_pin.tcl
	@mkdir -p $(@D); tclsh views/damage_pin.tcl lef $< knurl__fa_dpl_1 A output >$@.tmp && mv $@.tmp $@
$(PINS_DIR)/fa_srcpl_1_B_output.lib: $(lib_file_tt) views/damage_pin.tcl
	@mkdir -p $(@D); tclsh views/damage_pin.tcl lib $< knurl__fa_srcpl_1 B output >$@.tmp && mv $@.tmp $@
$(PINS_DIR)/sdff_1_SCE_output.v: verilog/knurl.v views/damage_pin.tcl
	@mkdir -p $(@D); tclsh views/damage_pin.tcl verilog $< knurl__sdff_1 SCE output >$@.tmp && mv $@.tmp $@
$(PINS_DIR)/fa_dpl_1_B_output.mag: $(BUILD)/layout/knurl__fa_dpl_1/knurl__fa_dpl_1.mag views/damage_pin.tcl
	@mkdir -p $(@D); tclsh views/damage_pin.tcl mag $< knurl__fa_dpl_1 B output >$@.tmp && mv $@.tmp $@
$(BUILD)/results/views/pins_damage_lef.res: $(PINS_DIR)/fa_dpl_1_A_output.lef $(PINS_DEPS) $(lib_file_tt) $(lib_file_ss) verilog/knurl.v
	@tests/record.sh $@ "damage: LEF input marked OUTPUT caught by the pin direction check (knurl__fa_dpl_1 A)" \
	  tests/expect_error.sh "knurl__fa_dpl_1 pin A: output in LEF" \
	  $(call pins_check,$<,$(lib_file_tt),$(lib_file_ss),verilog/knurl.v)
$(BUILD)/results/views/pins_damage_lib.res: $(PINS_DIR)/fa_srcpl_1_B_output.lib $(PINS_DEPS) lef/knurl.lef $(lib_file_ss) verilog/knurl.v
	@tests/record.sh $@ "damage: Liberty input marked output caught by the pin direction check (knurl__fa_srcpl_1 B, tt)" \
	  tests/expect_error.sh "knurl__fa_srcpl_1 pin B: output in Liberty" \
	  $(call pins_check,lef/knurl.lef,$<,$(lib_file_ss),verilog/knurl.v)
$(BUILD)/results/views/pins_damage_verilog.res: $(PINS_DIR)/sdff_1_SCE_output.v $(PINS_DEPS) lef/knurl.lef $(lib_file_tt) $(lib_file_ss)
	@tests/record.sh $@ "damage: Verilog input declared output caught by the pin direction check (knurl__sdff_1 SCE)" \
	  tests/expect_error.sh "knurl__sdff_1 pin SCE: output in Verilog" \
	  $(call pins_check,lef/knurl.lef,$(lib_file_tt),$(lib_file_ss),$<)
$(BUILD)/results/views/pins_damage_mag.res: $(PINS_DIR)/fa_dpl_1_B_output.mag $(PINS_DEPS) lef/knurl.lef $(lib_file_tt) $(lib_file_ss) verilog/knurl.v
	@tests/record.sh $@ "damage: layout port class output on an input caught by the pin direction check (knurl__fa_dpl_1 B)" \
	  tests/expect_error.sh "knurl__fa_dpl_1 pin B: output in layout" \
	  $(call pins_check,lef/knurl.lef,$(lib_file_tt),$(lib_file_ss),verilog/knurl.v,--mag knurl__fa_dpl_1=$<)
