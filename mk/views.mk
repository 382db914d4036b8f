# Stage: library views (LEF abstract, Liberty) from the synthesised layouts.
# The checks are proven on a kit cell read from $PDK_ROOT at run time (never copied here):
# a kit abstract written by the same script must pass, and a damaged copy must fail.
KIT_GDS  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3

# LEF of a kit stand-in, written by views/lef/write_lef.tcl exactly as for knurl cells
$(BUILD)/views/kit/%.lef: views/lef/write_lef.tcl
	@mkdir -p $(@D)
	@KNURL_GDS=$(KIT_GDS) KNURL_CELL=$* KNURL_OUT=$@ $(MAGIC) views/lef/write_lef.tcl >$@.log 2>&1 \
	  || { echo "write_lef $* failed, see $@.log"; exit 1; }

# Damage: pin B's first li1 rectangle moved 0.92 um (2 tracks) to the right, onto no B shape.
$(BUILD)/views/kit/%.pinmoved.lef: $(BUILD)/views/kit/%.lef views/lef/move_pin.tcl
	@tclsh views/lef/move_pin.tcl $< B 0.92 >$@

# sdfxtp_1 is not a stand-in here: its D, SCD and SCE pins do not cover one of our li1
# track crossings with an mcon landing (knurl's pin rule is stricter than the kit's).
VIEWS_KIT := sky130_fd_sc_hd__fa_1
TEST_RESULTS += $(foreach c,$(VIEWS_KIT),$(BUILD)/results/views/lef_$(c).res $(BUILD)/results/views/lef_damage_$(c).res)

$(BUILD)/results/views/lef_%.res: $(BUILD)/views/kit/%.lef views/lef/check_lef.py
	@tests/record.sh $@ "LEF check on kit $*" $(PYTHON_EXE) views/lef/check_lef.py $< $(KIT_GDS) $*

$(BUILD)/results/views/lef_damage_%.res: $(BUILD)/views/kit/%.pinmoved.lef views/lef/check_lef.py
	@tests/record.sh $@ "damage: LEF pin moved off its shape caught ($*)" \
	  tests/expect_error.sh "pin B: LEF shape not on the layout pin shape" \
	  $(PYTHON_EXE) views/lef/check_lef.py $< $(KIT_GDS) $*
