#pragma once

#include "lanes.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include <string>
#include <vector>

namespace robslip {

struct Figure {
    std::string name;
    double value;
};

struct CaseResult {
    std::string name;
    bool pass = false;
    std::string reason;
    std::vector<Figure> figures;
    double simulated_s = 0.0;

    void add(const std::string& figure, double value) { figures.push_back({figure, value}); }
};

// what training left in the receiving die of one lane, from its registers and the model's checks
struct LaneFigures {
    bool up = false;
    int deskew_code = -1;
    int slips = -1;
    int swap = -1;
    int half = -1;
    int word_clk_parity = -1;
    int align_word_clocks = -1;
    int deskew_word_clocks = -1;
    int retries = -1;
    int run_low = -1;
    int run_high = -1;
    int checker_errors = -1;
    std::size_t prbs_errors = 0;
    std::size_t prbs_bits = 0;
    std::size_t training_words = 0;
    std::size_t training_errors = 0;

    // eight-lane builds only: lane k's judgement and slip in bits 2k + 1 and 2k, and each lane's checks
    int lane_status = -1;
    int lane_slips = -1;
    std::vector<std::size_t> lane_prbs_errors;
    std::vector<std::size_t> lane_prbs_bits;
    std::vector<double> lane_latency_s;
};

LaneFigures lane_figures(Link& link, int near);

std::vector<std::string> case_names();
CaseResult run_case(const Parameters& parameters, const std::string& name);

// the transistor lane's case: die A sends to die B with its words starting at bit W; with a folder, the
// tree outputs of B and the bits A sent are written there in the transistor lane's record format
CaseResult run_lane_case(const Parameters& parameters, int framing, const std::string& record_folder = "");

// the eight lanes' drawn spreads into a die, in bump order, as its eight-lane cases take them
LaneSet eight_lane_set(int near);

constexpr std::size_t checked_bits = 4096;
constexpr int align_limit_word_clocks = 64;

// word clocks in one case's training time, which bounds an alignment that never finished
int unaligned_word_clocks();

}
