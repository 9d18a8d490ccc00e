# from the project root: make -f rtl/logic.mk [logic | mash-tb]

IVERILOG ?= iverilog
VVP ?= vvp

LOOP_LOGIC_SOURCES := rtl/mash.sv rtl/loop_logic.sv

.PHONY: logic mash-tb

logic: build/loop_logic.vvp

build/loop_logic.vvp: $(LOOP_LOGIC_SOURCES)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s loop_logic -o $@ $(LOOP_LOGIC_SOURCES)

build/mash_tb.vvp: rtl/mash.sv tests/mash_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s mash_tb -o $@ $^

mash-tb: build/mash_tb.vvp
	$(VVP) -n build/mash_tb.vvp
