CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
AR = ar

BIN = bin
OBJ = bin/obj

LIBRARY_SOURCES = eye.cpp prbs.cpp command_line.cpp
TOOLS = eye_measure prbs_compare prbs_gen
TEST_SOURCES = $(wildcard tests/*.cpp)

LIBRARY = $(BIN)/librobslip_model.a
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=$(OBJ)/%.o)
TOOL_BINARIES = $(TOOLS:%=$(BIN)/%)
TEST_OBJECTS = $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_RUNNER = $(BIN)/model_tests

.PHONY: all test clean

all: $(TOOL_BINARIES)

test: $(TOOL_BINARIES) $(TEST_RUNNER)
	$(TEST_RUNNER) $(BIN)

$(LIBRARY): $(LIBRARY_OBJECTS)
	rm -f $@
	$(AR) rcs $@ $^

$(TOOL_BINARIES): $(BIN)/%: $(OBJ)/%.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TEST_RUNNER): $(TEST_OBJECTS) $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c -o $@ $<

clean:
	rm -rf $(BIN)

-include $(wildcard $(OBJ)/*.d $(OBJ)/tests/*.d)
