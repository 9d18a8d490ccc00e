# from the project root: make -f rtl/logic.mk [logic | mash-tb | logic-reset | logic-bench]

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

LOOP_LOGIC_SOURCES := rtl/mash.sv rtl/loop_logic.sv
LOGIC_SOURCES := rtl/mash.sv rtl/regs.sv rtl/fdiv_counter.sv rtl/cal.sv rtl/lockdet.sv rtl/seq.sv \
                 rtl/driqo_logic.sv

.PHONY: logic mash-tb logic-reset logic-bench

logic: build/loop_logic.vvp build/driqo_logic.vvp

build/driqo_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s driqo_logic -o $@ $(LOGIC_SOURCES)

build/loop_logic.vvp: $(LOOP_LOGIC_SOURCES)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s loop_logic -o $@ $(LOOP_LOGIC_SOURCES)

build/mash_tb.vvp: rtl/mash.sv tests/mash_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s mash_tb -o $@ $^

mash-tb: build/mash_tb.vvp
	$(VVP) -n build/mash_tb.vvp

build/reset_tb.vvp: $(LOGIC_SOURCES) tests/logic/reset_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s reset_tb -o $@ $^

logic-reset: build/reset_tb.vvp
	$(VVP) -n build/reset_tb.vvp

# reset test and every cocotb case, run folder build/logic
logic-bench:
	$(PYTHON) benches/logic.py
