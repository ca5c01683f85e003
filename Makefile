# Leyphase build and run

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BIN      := build/bin
CONFIG   := signoff/leyphase.toml

MEASURE_SRC := $(wildcard src/measure/*.cpp)
TOOL_SRC    := src/leyphase.cpp $(MEASURE_SRC)
TEST_SRC    := $(wildcard tests/*.cpp) $(MEASURE_SRC)
HEADERS     := $(wildcard src/measure/*.hpp)

.PHONY: all tools test check loop vco phases plots clean

# Run the closed loop at the typical corner
all: loop

tools: $(BIN)/leyphase $(BIN)/test_measure $(BIN)/calibrate

$(BIN)/calibrate: src/calibrate.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/leyphase: $(TOOL_SRC) $(HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $(TOOL_SRC)

$(BIN)/test_measure: $(TEST_SRC) $(HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $(TEST_SRC)

test: $(BIN)/test_measure
	$(BIN)/test_measure tests/cases
	tests/divider_count.sh

loop: tools
	signoff sim $(CONFIG) loop --corner tt

vco: tools
	signoff sim $(CONFIG) vco --corner tt

phases: tools
	signoff sim $(CONFIG) phases --corner tt

check: tools test
	signoff run $(CONFIG)

clean:
	rm -rf build

# Remake the datasheet plots from the last sign-off run (needs gnuplot)
plots:
	benches/plots.sh
