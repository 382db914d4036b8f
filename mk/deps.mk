# Tools this project needs on PATH and the PDK; `make deps` names what is missing.
DEPS_TOOLS := magic netgen klayout xschem ngspice openroad sta yosys iverilog
.PHONY: deps
deps:
	@missing=""; \
	for t in $(DEPS_TOOLS); do command -v $$t >/dev/null 2>&1 || missing="$$missing $$t"; done; \
	[ -d "$(PDK_ROOT)/sky130A" ] || missing="$$missing PDK_ROOT/sky130A($(PDK_ROOT)/sky130A)"; \
	[ -f "$(MAGICRC)" ] || missing="$$missing magicrc($(MAGICRC))"; \
	if [ -n "$$missing" ]; then echo "knurl deps: missing:$$missing" >&2; exit 1; fi; \
	echo "knurl deps: all tools and $(PDK_ROOT)/sky130A found"
