CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall
BUILD := ../build
BIN := $(BUILD)/bin
OBJ := $(BUILD)/obj/model

VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL := $(filter-out %_tb.sv,$(wildcard ../rtl/*.sv))
VLOGIC := $(OBJ)/vlogic
VTRAINED := $(OBJ)/vtrained
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS ?= -DFUNCTIONAL -DUNIT_DELAY=\#0 -v $(KIT_VERILOG)/primitives.v -v $(KIT_VERILOG)/sky130_fd_sc_hd.v
VFLAGS = --cc --build -j 4 -O3 --timescale 1ns/1ps --top-module atrem_logic -Wno-fatal -Wno-lint -Wno-style $(KIT_CELLS)
TRAINED = -GMODE_RESET=1 -GBYPASS_RESET=1 -GTRIM_OVR_EN_RESET=1 -GDCC_OVR_EN_RESET=1 \
          -GTRIM_OVR_RESET=21 -GDCC_OVR_RESET=30

LINK_HEADERS := $(wildcard link/*.hpp) measure.hpp checks.hpp
PLANT_OBJECTS := $(OBJ)/link/tables.o $(OBJ)/link/plant.o $(OBJ)/link/farend.o $(OBJ)/measure.o
LINK_OBJECTS := $(PLANT_OBJECTS) $(OBJ)/link/link.o $(OBJ)/link/run.o $(OBJ)/link/logic.o
VERILATED := $(VLOGIC)/Vatrem_logic__ALL.a $(VTRAINED)/Vatrem_trained__ALL.a $(VLOGIC)/libverilated.a
VINCLUDE := -I$(VLOGIC) -I$(VTRAINED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

all: $(BIN)/atrem_measure $(BIN)/measure_tests $(BIN)/link_tests $(BIN)/atrem_link $(BIN)/logic_bench

$(OBJ)/%.o: %.cpp measure.hpp checks.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/link/%.o: link/%.cpp $(LINK_HEADERS)
	@mkdir -p $(OBJ)/link
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BIN)/atrem_measure: $(OBJ)/atrem_measure.o $(OBJ)/measure.o
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/measure_tests: $(OBJ)/measure_tests.o $(OBJ)/measure.o
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/link_tests: $(OBJ)/link/link_tests.o $(PLANT_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

# verilated logic, once as reset and once starting trained
$(VLOGIC)/Vatrem_logic__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "no rtl/*.sv to verilate" >&2; exit 1; }
	$(VERILATOR) $(VFLAGS) --Mdir $(VLOGIC) --prefix Vatrem_logic $(RTL)

$(VLOGIC)/libverilated.a: $(VLOGIC)/Vatrem_logic__ALL.a

$(VTRAINED)/Vatrem_trained__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "no rtl/*.sv to verilate" >&2; exit 1; }
	$(VERILATOR) $(VFLAGS) --Mdir $(VTRAINED) --prefix Vatrem_trained $(TRAINED) $(RTL)

$(OBJ)/link/logic.o: link/logic.cpp link/logic.hpp $(VERILATED)
	@mkdir -p $(OBJ)/link
	$(CXX) $(CXXFLAGS) $(VINCLUDE) -c $< -o $@

$(BIN)/atrem_link: $(OBJ)/link/atrem_link.o $(LINK_OBJECTS) $(VERILATED)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BIN)/logic_bench: $(OBJ)/link/logic_bench.o $(LINK_OBJECTS) $(VERILATED)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

link: $(BIN)/atrem_link $(BIN)/logic_bench

# each test program ends with its own count, summed on the last line
test: $(BIN)/measure_tests $(BIN)/link_tests
	@status=0; for program in measure_tests link_tests; do \
	  $(BIN)/$$program > $(BUILD)/$$program.log 2>&1 || status=1; cat $(BUILD)/$$program.log; \
	done; \
	cat $(BUILD)/measure_tests.log $(BUILD)/link_tests.log | \
	  awk '/^[0-9]+ passed, [0-9]+ failed$$/ {p += $$1; f += $$3} END {printf "%d passed, %d failed\n", p, f}'; \
	exit $$status

clean:
	rm -rf $(OBJ) $(BIN)/atrem_measure $(BIN)/measure_tests $(BIN)/link_tests $(BIN)/atrem_link \
	  $(BIN)/logic_bench $(BUILD)/measure_tests $(BUILD)/link_tests $(BUILD)/measure_tests.log $(BUILD)/link_tests.log

.PHONY: all link test clean
