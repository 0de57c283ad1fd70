# ---------------------------------------------------------------------------
# logic.mk  Icarus builds and benches of the conversion logic
# ---------------------------------------------------------------------------
# Included by the project Makefile; paths are from the project root.

LOGIC_BUILD  := build/logic
LOGIC_RTL    := rtl/bamvik_logic.sv
LOGIC_VVP    := $(LOGIC_BUILD)/logic_bench.vvp \
                $(LOGIC_BUILD)/logic_reset.vvp

.PHONY: logic logic-bench logic-reset

logic: $(LOGIC_VVP)

$(LOGIC_BUILD)/logic_bench.vvp: $(LOGIC_RTL) benches/logic/logic_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s logic_bench $^

$(LOGIC_BUILD)/logic_reset.vvp: $(LOGIC_RTL) benches/logic/logic_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s logic_reset $^

logic-bench:
	benches/logic/run_logic_bench.sh

logic-reset:
	benches/logic/run_logic_reset.sh
