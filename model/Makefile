BUILD ?= $(abspath $(CURDIR)/../build)
CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
VERILATOR ?= verilator

ROOT = $(abspath $(CURDIR)/..)
RTL = $(ROOT)/rtl
TESTS = $(ROOT)/tests/model
CASES = $(ROOT)/tests/cases/model
OBJ = $(BUILD)/obj/model
VERILATED = $(OBJ)/verilated
BIN = $(BUILD)/bin

PROGRAM = $(BIN)/liftick-model
TEST_PROGRAM = $(BIN)/liftick-model-tests
MONITOR_TEST = $(BIN)/liftick-monitor-tests
LIBRARY = $(OBJ)/libliftick-model.a
LOGIC = $(VERILATED)/Vliftick_ctrl__ALL.a
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

ANALOG = parameters loop linear step
ANALOG_OBJECTS = $(ANALOG:%=$(OBJ)/%.o)
LOGIC_INCLUDES = -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

all: $(PROGRAM) $(TEST_PROGRAM) $(MONITOR_TEST)

$(OBJ) $(BIN):
	mkdir -p $@

# the logic, compiled by Verilator from rtl/
$(LOGIC): $(wildcard $(RTL)/*.sv) | $(OBJ)
	@test -f $(RTL)/liftick_ctrl.sv || { echo "model: $(RTL)/liftick_ctrl.sv is missing"; exit 1; }
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --top-module liftick_ctrl -Mdir $(VERILATED) \
		-CFLAGS "-std=c++17 -O2" $(RTL)/*.sv

$(OBJ)/%.o: %.cpp model.hpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/chip.o: chip.cpp model.hpp $(LOGIC)
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter $(LOGIC_INCLUDES) -c $< -o $@

$(OBJ)/summary.o $(OBJ)/main.o: summary.hpp

$(LIBRARY): $(ANALOG_OBJECTS) $(OBJ)/chip.o $(OBJ)/summary.o
	rm -f $@
	ar rcs $@ $^

$(PROGRAM): $(OBJ)/main.o $(LIBRARY) $(LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) $< $(LIBRARY) $(LOGIC) $(VERILATED)/libverilated.a -lpthread -o $@

$(OBJ)/test_model.o: $(TESTS)/test_model.cpp $(TESTS)/check.hpp model.hpp summary.hpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -I$(CURDIR) -c $< -o $@

$(TEST_PROGRAM): $(OBJ)/test_model.o $(LIBRARY) $(LOGIC) | $(BIN)
	$(CXX) $(CXXFLAGS) $< $(LIBRARY) $(LOGIC) $(VERILATED)/libverilated.a -lpthread -o $@

# the monitor bench's readings, which need no logic
$(MONITOR_TEST): $(TESTS)/test_monitor.cpp $(TESTS)/check.hpp monitor.hpp model.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -I$(CURDIR) -I$(TESTS) $< -o $@

test: all
	$(TEST_PROGRAM) $(PROGRAM) $(CASES)
	$(MONITOR_TEST)

clean:
	rm -rf $(OBJ) $(PROGRAM) $(TEST_PROGRAM)

.PHONY: all test clean
