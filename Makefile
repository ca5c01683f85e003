# Leyphase build and run

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BIN      := build/bin
CONFIG   := signoff/leyphase.toml

MEASURE_SRC := $(wildcard src/measure/*.cpp)
TOOL_SRC    := src/leyphase.cpp $(MEASURE_SRC)
TEST_SRC    := $(wildcard tests/*.cpp) $(MEASURE_SRC)
HEADERS     := $(wildcard src/measure/*.hpp)

LOOP_SRC    := src/loop/check.cpp

.PHONY: all tools test check loop loop-transistor vco phases plots clean

# Run the closed loop at the typical corner
all: loop

tools: $(BIN)/leyphase $(BIN)/test_measure $(BIN)/calibrate $(BIN)/loopcheck $(BIN)/test_loop_check

$(BIN)/calibrate: src/calibrate.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/leyphase: $(TOOL_SRC) $(HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $(TOOL_SRC)

$(BIN)/test_measure: $(TEST_SRC) $(HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $(TEST_SRC)

$(BIN)/loopcheck: src/loopcheck.cpp $(LOOP_SRC) src/loop/check.hpp $(MEASURE_SRC) $(HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ src/loopcheck.cpp $(LOOP_SRC) $(MEASURE_SRC)

$(BIN)/test_loop_check: tests/loop/test_check.cpp $(LOOP_SRC) src/loop/check.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/loop/test_check.cpp $(LOOP_SRC)

test: $(BIN)/test_measure $(BIN)/test_loop_check
	$(BIN)/test_measure tests/cases
	$(BIN)/test_loop_check tests/cases

loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Run the whole loop on transistors at tt, N = 16 and 31, outside CI (10 to 15 CPU minutes each)
# signoff exits non-zero while the agreement row has no value, so the plot step checks the runs itself.
loop-transistor: tools
	-LOOP_ROUTE=transistor signoff sim $(CONFIG) loop --corner tt --samples 0 -j 2
	benches/lock_plot.sh build/signoff/leyphase.sim.loop/spec/loop/tt_n_16 build/signoff/leyphase.sim.loop/spec/loop/tt_n_31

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
