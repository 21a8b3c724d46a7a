CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
AR = ar

BIN = bin
OBJ = $(BIN)/obj

LIBRARY_SOURCES = eye.cpp prbs.cpp command_line.cpp drift.cpp parameters.cpp channel.cpp lane.cpp model_eye.cpp latency.cpp margin.cpp lanes.cpp \
                  word_check.cpp
TOOLS = eye_measure prbs_compare prbs_gen model_eye_dump robslip_margin robslip_lanes drift_table
TEST_SOURCES = $(wildcard tests/*.cpp)

LIBRARY = $(BIN)/librobslip_model.a
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=$(OBJ)/%.o)
TOOL_BINARIES = $(TOOLS:%=$(BIN)/%)
TEST_OBJECTS = $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_RUNNER = $(BIN)/model_tests

# the logic, verilated whole with one lane and with eight, and as rx_word alone
RTL = ../rtl
RTL_FILES = $(addprefix $(RTL)/,$(shell cat $(RTL)/files.f 2>/dev/null))
VERILATOR = verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATOR_FLAGS = --cc --build -j 1 --assert -Wno-fatal --x-assign unique --x-initial unique \
                  -CFLAGS "-std=c++17 -O2" -MAKEFLAGS "-s"

# The whole top is verilated with --timing, as the training testbench is. Without it Verilator ran the
# registers on the word_clk port's clock after those on the word clock in the same clk_hw edge, so the
# port copies of dly and skp led by a word clock. --timing needs C++20 for the top and its wrappers.
LOGIC_VERILATOR_FLAGS = --cc --build -j 1 --assert -Wno-fatal --x-assign unique --x-initial unique --timing \
                        -CFLAGS "-std=c++20 -O2" -MAKEFLAGS "-s"
VERILATED_INCLUDES = -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

LOGIC_DIR = $(OBJ)/vlogic
LOGIC_LIBRARIES = $(LOGIC_DIR)/Vrobslip_logic__ALL.a $(LOGIC_DIR)/libverilated.a
LOGIC8_DIR = $(OBJ)/vlogic8
LOGIC8_LIBRARIES = $(LOGIC8_DIR)/Vrobslip_logic8__ALL.a $(LOGIC8_DIR)/libverilated.a
RX_WORD_DIR = $(OBJ)/vrx_word
RX_WORD_LIBRARIES = $(RX_WORD_DIR)/Vrx_word__ALL.a $(RX_WORD_DIR)/libverilated.a

LOGIC_OBJECTS = $(OBJ)/logic_one.o $(OBJ)/logic_eight.o
LINK_OBJECTS = $(OBJ)/link.o $(OBJ)/cases.o $(OBJ)/robslip_link.o $(LOGIC_OBJECTS)
# one runtime serves both builds
LINK_LIBRARIES = $(LOGIC_DIR)/Vrobslip_logic__ALL.a $(LOGIC8_DIR)/Vrobslip_logic8__ALL.a $(LOGIC_DIR)/libverilated.a
LANE_WORDS_OBJECTS = $(OBJ)/lane_words.o

.PHONY: all test clean model-speed

all: $(TOOL_BINARIES) $(BIN)/robslip_link $(BIN)/lane_words $(BIN)/lane_trace

test: all $(TEST_RUNNER)
	$(TEST_RUNNER) $(BIN)

# simulated bits per CPU second on one training and PRBS7 run
SPEED_PARAMETERS = ../tests/cases/params_typical.txt
model-speed: $(BIN)/robslip_link
	$(BIN)/robslip_link --params $(SPEED_PARAMETERS) --speed

$(LIBRARY): $(LIBRARY_OBJECTS)
	rm -f $@
	$(AR) rcs $@ $^

$(TOOL_BINARIES): $(BIN)/%: $(OBJ)/%.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TEST_RUNNER): $(TEST_OBJECTS) $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(LOGIC_LIBRARIES) &: $(RTL_FILES) $(RTL)/files.f
	@test -n "$(VERILATOR_ROOT)" || { echo "verilator is not installed" >&2; exit 1; }
	@mkdir -p $(LOGIC_DIR)
	$(VERILATOR) $(LOGIC_VERILATOR_FLAGS) -GLANES=1 --Mdir $(LOGIC_DIR) --top-module robslip_logic $(RTL_FILES)

$(LOGIC8_LIBRARIES) &: $(RTL_FILES) $(RTL)/files.f
	@test -n "$(VERILATOR_ROOT)" || { echo "verilator is not installed" >&2; exit 1; }
	@mkdir -p $(LOGIC8_DIR)
	$(VERILATOR) $(LOGIC_VERILATOR_FLAGS) -GLANES=8 --prefix Vrobslip_logic8 --Mdir $(LOGIC8_DIR) \
		--top-module robslip_logic \
		$(RTL_FILES)

$(RX_WORD_LIBRARIES) &: $(RTL)/rx_word.sv
	@test -n "$(VERILATOR_ROOT)" || { echo "verilator is not installed" >&2; exit 1; }
	@mkdir -p $(RX_WORD_DIR)
	$(VERILATOR) $(VERILATOR_FLAGS) --Mdir $(RX_WORD_DIR) --top-module rx_word $(RTL)/rx_word.sv

$(OBJ)/logic_one.o: CXXFLAGS += -std=c++20 -I$(LOGIC_DIR) $(VERILATED_INCLUDES)
$(OBJ)/logic_one.o: | $(LOGIC_LIBRARIES)
$(OBJ)/logic_eight.o: CXXFLAGS += -std=c++20 -I$(LOGIC8_DIR) $(VERILATED_INCLUDES)
$(OBJ)/logic_eight.o: | $(LOGIC8_LIBRARIES)
$(LANE_WORDS_OBJECTS): CXXFLAGS += -I$(RX_WORD_DIR) $(VERILATED_INCLUDES)
$(LANE_WORDS_OBJECTS): | $(RX_WORD_LIBRARIES)

$(BIN)/robslip_link: $(LINK_OBJECTS) $(LIBRARY) $(LOGIC_LIBRARIES) $(LOGIC8_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $(LINK_OBJECTS) $(LIBRARY) $(LINK_LIBRARIES) -pthread

$(BIN)/lane_words: $(LANE_WORDS_OBJECTS) $(LIBRARY) $(RX_WORD_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

# training trace of the lane case, for the plots
$(BIN)/lane_trace: $(OBJ)/lane_trace.o $(OBJ)/link.o $(LOGIC_OBJECTS) $(LIBRARY) $(LOGIC_LIBRARIES) $(LOGIC8_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/lane_trace.o $(OBJ)/link.o $(LOGIC_OBJECTS) $(LIBRARY) $(LINK_LIBRARIES) -pthread

$(OBJ)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c -o $@ $<

clean:
	rm -rf $(BIN)

-include $(wildcard $(OBJ)/*.d $(OBJ)/tests/*.d)
