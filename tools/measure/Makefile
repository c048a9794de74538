BUILD ?= $(abspath $(CURDIR)/../../build)
CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror

TESTS = $(abspath $(CURDIR)/../../tests/measure)
CASES = $(abspath $(CURDIR)/../../tests/cases/measure)
OBJ = $(BUILD)/obj/measure
BIN = $(BUILD)/bin

PROGRAM = $(BIN)/liftick-measure
TEST_PROGRAM = $(BIN)/liftick-measure-tests

all: $(PROGRAM) $(TEST_PROGRAM)

$(OBJ) $(BIN):
	mkdir -p $@

$(OBJ)/%.o: %.cpp measure.hpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/test_measure.o: $(TESTS)/test_measure.cpp measure.hpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -I$(CURDIR) -c $< -o $@

$(PROGRAM): $(OBJ)/main.o $(OBJ)/measure.o $(OBJ)/noise.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TEST_PROGRAM): $(OBJ)/test_measure.o $(OBJ)/measure.o $(OBJ)/noise.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all
	$(TEST_PROGRAM) $(PROGRAM) $(CASES)

clean:
	rm -rf $(OBJ) $(PROGRAM) $(TEST_PROGRAM)

.PHONY: all test clean
