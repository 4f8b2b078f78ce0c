CXX ?= g++
CXXFLAGS := -O2 -std=c++17 -fPIC -Wall -Wextra
BUILD := build
SOURCES := corner.cpp ctle.cpp thresholds.cpp clock.cpp demux.cpp slice.cpp dpi.cpp ami.cpp c_api.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)
LIBRARY := $(BUILD)/libcrux_model.so

.PHONY: all clean

all: $(LIBRARY)

$(LIBRARY): $(OBJECTS)
	$(CXX) -shared -o $@ $^

$(BUILD)/%.o: %.cpp $(wildcard *.h) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
