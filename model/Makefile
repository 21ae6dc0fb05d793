CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall
BUILD := ../build
BIN := $(BUILD)/bin
OBJ := $(BUILD)/obj/model

all: $(BIN)/atrem_measure $(BIN)/measure_tests

$(OBJ)/%.o: %.cpp measure.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BIN)/atrem_measure: $(OBJ)/atrem_measure.o $(OBJ)/measure.o
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/measure_tests: $(OBJ)/measure_tests.o $(OBJ)/measure.o
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all
	$(BIN)/measure_tests

clean:
	rm -rf $(OBJ) $(BIN)/atrem_measure $(BIN)/measure_tests $(BUILD)/measure_tests

.PHONY: all test clean
