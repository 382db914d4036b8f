# Stage: xschem schematic -> LVS reference netlist (build/netlist/<cell>.spice).
NETLISTS := $(foreach c,$(CELLS),$(BUILD)/netlist/$(c).spice)
ALL_TARGETS += $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%/%.sch netlist/xschem_netlist.sh
	@netlist/xschem_netlist.sh $< $(BUILD)/netlist

.PHONY: netlists
netlists: $(NETLISTS)

# Tests: every cell netlists; bad schematics are refused with a message naming the file.
TEST_RESULTS += $(foreach c,$(CELLS),$(BUILD)/results/netlist/$(c).res)
$(BUILD)/results/netlist/%.res: cells/%/%.sch netlist/xschem_netlist.sh
	@tests/record.sh $@ "netlist $*" netlist/xschem_netlist.sh $< $(BUILD)/results/netlist/out

NETLIST_BAD := $(sort $(basename $(notdir $(wildcard tests/cases/netlist_bad/*.sch)))) missing_file
TEST_RESULTS += $(foreach c,$(NETLIST_BAD),$(BUILD)/results/netlist_bad/$(c).res)
$(BUILD)/results/netlist_bad/%.res: netlist/xschem_netlist.sh tests/expect_error.sh
	@tests/record.sh $@ "bad schematic $* refused" tests/expect_error.sh "tests/cases/netlist_bad/$*.sch" \
	    netlist/xschem_netlist.sh tests/cases/netlist_bad/$*.sch $(BUILD)/results/netlist_bad/out
