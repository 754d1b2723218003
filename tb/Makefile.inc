# Logic testbenches and the co-simulation images for d_cosim

LOGIC_SOURCES := rtl/lfsr15.sv rtl/modulator.sv rtl/regs.sv rtl/band_search.sv rtl/slot_trim.sv \
                 rtl/lock_detect.sv rtl/sequencer.sv rtl/pll_logic.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall

.PHONY: logic-tb cosim cosim-logic cosim-band-image

logic-tb: build/tb/tb_modulator.vvp build/tb/tb_pll_logic.vvp
	@status=0; \
	for bench in tb_modulator tb_pll_logic; do \
	  vvp -n build/tb/$$bench.vvp > build/tb/$$bench.log || status=1; \
	  cat build/tb/$$bench.log; \
	done; \
	tools/tally build/tb/tb_modulator.log build/tb/tb_pll_logic.log || status=1; \
	exit $$status

build/tb/tb_modulator.vvp: rtl/cosim_modulator.sv rtl/lfsr15.sv rtl/modulator.sv tb/tb_modulator.sv
	mkdir -p build/tb
	$(LOGIC_IVERILOG) -s tb_modulator -o $@ $^

build/tb/tb_pll_logic.vvp: rtl/cosim_top.sv $(LOGIC_SOURCES) tb/tb_pll_logic.sv
	mkdir -p build/tb
	$(LOGIC_IVERILOG) -s tb_pll_logic -o $@ $^

cosim: build/rtl/cosim.vvp

build/rtl/cosim.vvp: rtl/cosim_modulator.sv rtl/lfsr15.sv rtl/modulator.sv
	mkdir -p build/rtl
	$(LOGIC_IVERILOG) -s cosim_modulator -o $@ $^

cosim-logic: build/rtl/cosim_logic.vvp

build/rtl/cosim_logic.vvp: rtl/cosim_top.sv $(LOGIC_SOURCES)
	mkdir -p build/rtl
	$(LOGIC_IVERILOG) -s cosim_top -o $@ $^

# The same logic, with the band-search run's report of what calibration chose
cosim-band-image: build/rtl/cosim_band.vvp

build/rtl/cosim_band.vvp: tb/cosim_band.sv rtl/cosim_top.sv $(LOGIC_SOURCES)
	mkdir -p build/rtl
	$(LOGIC_IVERILOG) -s cosim_band -o $@ $^
