# Loop model around the Verilated logic, built into ../build/model

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -MMD -MP
VERILATOR = verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
BUILD = ../build/model
RTL_BUILD = $(BUILD)/rtl

# cosim_* are the d_cosim wrappers, which instantiate pll_logic rather than belong to it
RTL = $(filter-out ../rtl/cosim_%.sv,$(wildcard ../rtl/*.sv))

SOURCES = params.cpp blocks.cpp filter.cpp loopgain.cpp spectrum.cpp loop.cpp runs.cpp
OBJECTS = $(SOURCES:%.cpp=$(BUILD)/%.o)
RTL_LIBRARIES = $(RTL_BUILD)/Vpll_logic__ALL.a $(RTL_BUILD)/libverilated.a

.PHONY: model unit clean

model: $(BUILD)/pllmodel $(BUILD)/logicbench

unit: $(BUILD)/unit $(BUILD)/pllmodel
	$(BUILD)/unit ../tests/cases $(BUILD)/pllmodel

$(RTL_LIBRARIES) &: $(RTL)
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --cc --build -j 2 --top-module pll_logic --Mdir $(RTL_BUILD) -O3 -Wno-fatal \
	  -MAKEFLAGS "CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O1" $(RTL) > $(RTL_BUILD)/verilator.log 2>&1 \
	  || { cat $(RTL_BUILD)/verilator.log; exit 1; }

$(BUILD)/rtl_logic.o: rtl_logic.cpp $(RTL_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -isystem $(RTL_BUILD) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -c -o $@ $<

$(BUILD)/pllmodel: $(OBJECTS) $(BUILD)/main.o $(BUILD)/rtl_logic.o $(RTL_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/logicbench: $(OBJECTS) $(BUILD)/logicbench.o $(BUILD)/rtl_logic.o $(RTL_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/unit: $(OBJECTS) $(BUILD)/tests/unit.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

clean:
	rm -rf $(BUILD)

-include $(OBJECTS:.o=.d) $(BUILD)/main.d $(BUILD)/logicbench.d $(BUILD)/rtl_logic.d $(BUILD)/tests/unit.d
