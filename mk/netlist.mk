# Stage: xschem schematic -> LVS reference netlist (build/netlist/<cell>.spice).
# Explicit rules per cell: a pattern rule replaces only the first % of a prerequisite, so
# cells/%/%.sch would never match.
NETLISTS := $(foreach c,$(CELLS),$(BUILD)/netlist/$(c).spice)
ALL_TARGETS += $(NETLISTS)

define netlist_rules
$(BUILD)/netlist/$(1).spice: cells/$(1)/$(1).sch netlist/xschem_netlist.sh
	@netlist/xschem_netlist.sh $$< $(BUILD)/netlist
$(BUILD)/results/netlist/$(1).res: cells/$(1)/$(1).sch netlist/xschem_netlist.sh
	@tests/record.sh $$@ "netlist $(1)" netlist/xschem_netlist.sh $$< $(BUILD)/results/netlist/out
endef
$(foreach c,$(CELLS),$(eval $(call netlist_rules,$(c))))

.PHONY: netlists
netlists: $(NETLISTS)

# Tests: every cell netlists; bad schematics are refused with a message naming the file.
TEST_RESULTS += $(foreach c,$(CELLS),$(BUILD)/results/netlist/$(c).res)

NETLIST_BAD := $(sort $(basename $(notdir $(wildcard tests/cases/netlist_bad/*.sch)))) missing_file
TEST_RESULTS += $(foreach c,$(NETLIST_BAD),$(BUILD)/results/netlist_bad/$(c).res)
$(BUILD)/results/netlist_bad/%.res: netlist/xschem_netlist.sh tests/expect_error.sh
	@tests/record.sh $@ "bad schematic $* refused" tests/expect_error.sh "tests/cases/netlist_bad/$*.sch" \
	    netlist/xschem_netlist.sh tests/cases/netlist_bad/$*.sch $(BUILD)/results/netlist_bad/out
