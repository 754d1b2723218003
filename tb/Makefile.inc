# Logic testbench and the co-simulation image for d_cosim

LOGIC_SOURCES := rtl/lfsr15.sv rtl/modulator.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall

.PHONY: logic-tb cosim

logic-tb: build/tb/tb_modulator.vvp
	vvp -n $< > build/tb/tb_modulator.log; \
	status=$$?; cat build/tb/tb_modulator.log; exit $$status

build/tb/tb_modulator.vvp: rtl/cosim_top.sv $(LOGIC_SOURCES) tb/tb_modulator.sv
	mkdir -p build/tb
	$(LOGIC_IVERILOG) -s tb_modulator -o $@ $^

cosim: build/rtl/cosim.vvp

build/rtl/cosim.vvp: rtl/cosim_top.sv $(LOGIC_SOURCES)
	mkdir -p build/rtl
	$(LOGIC_IVERILOG) -s cosim_top -o $@ $^
