# Leyphase build and run

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BIN      := build/bin
CONFIG   := signoff/leyphase.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python

MEASURE_SRC := $(wildcard src/measure/*.cpp)
TOOL_SRC    := src/leyphase.cpp $(MEASURE_SRC)
TEST_SRC    := tests/test_measure.cpp $(MEASURE_SRC)
HEADERS     := $(wildcard src/measure/*.hpp)
JITTER_SRC  := $(filter-out src/jitter/main.cpp,$(wildcard src/jitter/*.cpp)) src/measure/waveform.cpp src/measure/edges.cpp
JITTER_HDR  := $(wildcard src/jitter/*.hpp) $(HEADERS)

# Loop model library; MODEL_LOGIC names the Verilated logic and its adapter, or the build without it
MODEL_SRC    := src/model/params.cpp src/model/blocks.cpp src/model/loop.cpp src/model/analysis.cpp src/model/scenarios.cpp
MODEL_HDR    := $(wildcard src/model/*.hpp)

# Verilated loop logic, its adapter and bench
VERILATOR   ?= verilator
RTL_SRC     := $(wildcard rtl/*.sv)
LOGIC_OBJ   := build/logic
LOGIC_LIB   := $(LOGIC_OBJ)/libVleyphase_logic.a
VERILATED   := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)/include
LOGIC_FLAGS := $(CXXFLAGS) -Isrc -I$(LOGIC_OBJ) -isystem $(VERILATED) -isystem $(VERILATED)/vltstd
LOGIC_SRC   := src/logic/verilated_logic.cpp src/logic/vco_table.cpp
LOGIC_HDR   := src/model/logic.hpp $(wildcard src/logic/*.hpp)
BENCH_SRC   := $(wildcard tests/logic/*.cpp)

# The model tool runs around the Verilated logic; MODEL_LOGIC=src/model/no_logic.cpp MODEL_FLAGS= builds it without
MODEL_LOGIC := src/logic/model_logic.cpp $(LOGIC_SRC) $(LOGIC_LIB) $(LOGIC_OBJ)/libverilated.a
MODEL_FLAGS := -I$(LOGIC_OBJ) -isystem $(VERILATED) -isystem $(VERILATED)/vltstd -pthread

LOOP_SRC    := src/loop/check.cpp

.PHONY: all tools test check signoff-leyphase signoff-phasegen loop loop-transistor loop-hold loop-geardrop temperature-sweep vco phases phases-rc model logic plots clean layout layout-plot flow

# Run the closed loop at the typical corner
all: loop

tools: $(BIN)/leyphase $(BIN)/test_measure $(BIN)/calibrate $(BIN)/test_calibrate $(BIN)/model $(BIN)/test_model \
       $(BIN)/logic_calibrate $(BIN)/logic_bench $(BIN)/test_logic $(BIN)/jitter $(BIN)/test_jitter \
       $(BIN)/loopcheck $(BIN)/test_loop_check

$(BIN)/jitter: src/jitter/main.cpp $(JITTER_SRC) $(JITTER_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ src/jitter/main.cpp $(JITTER_SRC)

$(BIN)/test_jitter: tests/test_jitter.cpp $(JITTER_SRC) $(JITTER_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/test_jitter.cpp $(JITTER_SRC)

$(BIN)/model: src/model/main.cpp $(MODEL_SRC) $(MODEL_LOGIC) $(MODEL_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc $(MODEL_FLAGS) -o $@ src/model/main.cpp $(MODEL_SRC) $(MODEL_LOGIC)

$(BIN)/test_model: tests/test_model.cpp $(MODEL_SRC) src/model/no_logic.cpp $(MODEL_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/test_model.cpp $(MODEL_SRC) src/model/no_logic.cpp

$(BIN)/calibrate: src/calibrate.cpp src/calibration.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $<

$(BIN)/test_calibrate: tests/test_calibrate.cpp src/calibration.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $<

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

# Verilate the loop logic into a library
$(LOGIC_LIB): $(RTL_SRC)
	@mkdir -p $(LOGIC_OBJ)
	$(VERILATOR) --cc --build -j 2 -Wall --top-module leyphase_logic -Mdir $(LOGIC_OBJ) $(RTL_SRC)

$(BIN)/logic_calibrate: src/logic/calibrate_logic.cpp $(LOGIC_SRC) $(LOGIC_HDR) $(LOGIC_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(LOGIC_FLAGS) -o $@ src/logic/calibrate_logic.cpp $(LOGIC_SRC) $(LOGIC_LIB) $(LOGIC_OBJ)/libverilated.a -pthread

$(BIN)/logic_bench: $(BENCH_SRC) $(wildcard tests/logic/*.hpp) $(LOGIC_SRC) $(LOGIC_HDR) $(MODEL_SRC) $(MODEL_HDR) $(LOGIC_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(LOGIC_FLAGS) -Itests -o $@ $(BENCH_SRC) $(LOGIC_SRC) $(MODEL_SRC) $(LOGIC_LIB) $(LOGIC_OBJ)/libverilated.a -pthread

$(BIN)/test_logic: tests/test_logic.cpp $(LOGIC_SRC) $(LOGIC_HDR) $(LOGIC_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(LOGIC_FLAGS) -o $@ tests/test_logic.cpp $(LOGIC_SRC) $(LOGIC_LIB) $(LOGIC_OBJ)/libverilated.a -pthread

$(LOGIC_OBJ)/libverilated.a: $(LOGIC_LIB)

test: $(BIN)/test_measure $(BIN)/test_calibrate $(BIN)/test_model $(BIN)/test_logic $(BIN)/logic_calibrate \
      $(BIN)/test_jitter $(BIN)/test_loop_check
	$(BIN)/test_measure tests/cases
	$(BIN)/test_loop_check tests/cases
	$(BIN)/test_calibrate tests/cases
	$(BIN)/test_model tests/cases/model
	$(BIN)/test_logic tests/cases/logic $(BIN)/logic_calibrate
	$(BIN)/test_jitter tests/cases/jitter
	tests/divider_count.sh
	benches/vco.sh --check
	benches/wireload.sh --check

model: tools
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1

loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Run the whole loop on transistors at a corner that CI takes by the two-run route, outside CI
LOOP_CORNER ?= fast
loop-transistor: tools layout
	LOOP_ROUTE=transistor signoff sim $(CONFIG) loop --corner $(LOOP_CORNER) --samples 0 -j 2

# Start the whole transistor loop from the hold state with the logic's release sequence, outside CI
loop-hold: tools layout
	LOOP_START=hold signoff sim $(CONFIG) loop --corner tt --samples 0 -j 2

# Run the loop bench with the gear drop's divider on transistors, at every corner, outside CI
loop-geardrop: tools layout
	LOOP_DROP_DIVIDER=transistor signoff sim $(CONFIG) loop --corner tt,slow,fast --samples 0 -j 6

# Sweep the die over the temperature range in the model around the logic, outside CI
temperature-sweep: tools
	MODEL_TEMPERATURE=1 signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3

vco: tools
	signoff sim $(CONFIG) vco --corner tt

phases: tools
	signoff sim $(CONFIG) phases --corner tt

# Compare the phases bench on the capacitance-only and the RC extraction of phasegen, outside CI.
# Both configurations are copies of signoff/phasegen.toml under build/rc, with a row of two
# mismatch samples at slow; sample 2 is the one printed. Each RC run takes about half a minute.
RC_DIR   := build/rc
RC_CORES ?= 1
phases-rc: tools layout
	rm -rf $(RC_DIR)
	@mkdir -p $(RC_DIR)
	printf '\n[[spec]]\nname = "sampled_spacing"\nfigure = "phases.spacing_error_ps"\nmax = 15\nunit = "ps"\ncell = "phasegen"\nsamples = 2\ncorners = ["slow"]\nat = { fvco = [992e6] }\n' > $(RC_DIR)/sampled.toml
	cat signoff/phasegen.toml $(RC_DIR)/sampled.toml > $(RC_DIR)/c.toml
	sed '/^layout = "build\/layout\/phasegen.gds"/a parasitics = "rc"' $(RC_DIR)/c.toml > $(RC_DIR)/rc.toml
	grep -q '^parasitics = "rc"' $(RC_DIR)/rc.toml
	for extraction in c rc; do \
	  signoff sim $(RC_DIR)/$$extraction.toml phases --corner tt --samples 0 -j $(RC_CORES) --out $(RC_DIR)/$$extraction-tt || exit 1; \
	  signoff sim $(RC_DIR)/$$extraction.toml phases --corner slow --samples 2 -j $(RC_CORES) --out $(RC_DIR)/$$extraction-slow || exit 1; \
	done
	@printf '%-4s %-16s %10s %9s %9s %6s\n' extr run spacing_ps duty_min duty_max cpu_s
	@for extraction in c rc; do \
	  for run in tt/tt_fvco_992000000.0 slow/slow_fvco_992000000.0 slow/slow_fvco_992000000.0_sample_2; do \
	    folder=$(RC_DIR)/$$extraction-$${run%%/*}/spec/phases/$${run#*/}; \
	    test -s $$folder/post.log || { echo "phases-rc: no result in $$folder"; exit 1; }; \
	    awk -v extraction=$$extraction -v run=$${run#*/} ' \
	      FILENAME ~ /post.log$$/ && $$2 == "=" { value[$$1] = $$3 } \
	      /^Total analysis time/ { cpu += $$6 } \
	      END { sub(/_fvco_992000000.0/, "", run); \
	            printf "%-4s %-16s %10.2f %9.3f %9.3f %6.1f\n", extraction, run, value["spacing_error_ps"], value["duty_min_pct"], value["duty_max_pct"], cpu }' \
	      $$folder/post.log $$folder/run.log || exit 1; \
	  done; \
	done

logic: tools
	signoff sim $(CONFIG) logic --corner tt

# Take the logic through ORFS on sky130hd into build/flow
flow:
	flow/run.sh

check: signoff-leyphase signoff-phasegen

signoff-leyphase: tools test layout
	signoff run $(CONFIG)

signoff-phasegen: tools test layout
	signoff run signoff/phasegen.toml

clean:
	rm -rf build

# Draw the phase generator in Magic and write build/layout/phasegen.gds.
# Start from an empty folder, since Magic would load and paint over old .mag files.
layout:
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/phasegen.tcl

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/phasegen.gds doc/plots/layout.png

# Remake the datasheet plots and tables from the last sign-off run, named by RUN (its commit and kind)
plots: $(BIN)/model
	@test -n "$(RUN)" || { echo "plots: name the sign-off run for the datasheet, as in make plots RUN='abc1234, clean clone'"; exit 1; }
	PYTHON_EXE=$(PYTHON_EXE) benches/plots.sh
	$(PYTHON_EXE) doc/datasheet.py --run "$(RUN)"
