# Waveform measurements for the benches, built into ../build/measure

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -MMD -MP
BUILD = ../build/measure

SOURCES = wave.cpp edges.cpp options.cpp ring.cpp tune.cpp loop.cpp count.cpp ratio.cpp widths.cpp measure.cpp
OBJECTS = $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: measure unit clean

measure: $(BUILD)/measure

unit: $(BUILD)/unit $(BUILD)/measure
	@mkdir -p $(BUILD)/scratch
	$(BUILD)/unit $(BUILD)/measure ../tests/cases $(BUILD)/scratch

$(BUILD)/measure: $(OBJECTS) $(BUILD)/main.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/unit: $(OBJECTS) $(BUILD)/tests/unit.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

clean:
	rm -rf $(BUILD)

-include $(OBJECTS:.o=.d) $(BUILD)/main.d $(BUILD)/tests/unit.d
