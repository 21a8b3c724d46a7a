#pragma once

#include "prbs.hpp"

#include <cstdint>
#include <istream>
#include <string>
#include <vector>

namespace robslip {

// clk_hw's insertion to the word register at slow in the eight-lane route, 1.569 ns, rounded up
constexpr double logic_clock_insertion_s = 1.6e-9;

// one falling edge of ck4 in the transistor lane
struct Strobe {
    double time = 0.0;
    int skip_state = 0;
    std::uint8_t q = 0;
};

std::vector<Strobe> read_strobes(std::istream& input, const std::string& source);
std::vector<Strobe> read_strobes_file(const std::string& path);

// a word as the word register takes it, at a rising edge of clk_hw
struct WordEvent {
    double time = 0.0;
    std::uint16_t word = 0;
};

struct Alignment {
    bool found = false;
    int framing = -1;
    long first_bit = -1;
    std::size_t words = 0;
    double latency_s = 0.0;
};

struct LatencySettings {
    double pad_start_s = 0.0;
    double ui_s = 0.0;
    std::size_t settle_words = 2;
    std::size_t minimum_words = 2;
    double maximum_latency_s = 40e-9;
};

std::uint16_t sent_word(const Bits& sent, long first_bit);

// a word matches only within the maximum latency, which is well short of a PRBS7 period
// every word after the settling ones must be a sent word at one framing, each 16 bits after the last
Alignment align_words(const std::vector<WordEvent>& words, const Bits& sent, const LatencySettings& settings);

// latency of one word: the clk_hw edge that loads it, plus the logic's clock insertion, less the time at
// the pad of its first bit
double word_latency_s(double word_time_s, double first_bit_pad_s);

// the worst of a table of latencies, one row an alignment and one column a lane; the first of equal
// values wins, and an empty table, a ragged one or a value that is not finite is an error
struct WorstLatency {
    std::size_t alignment = 0;
    std::size_t lane = 0;
    double latency_s = 0.0;
};

WorstLatency worst_latency(const std::vector<std::vector<double>>& latencies);

// words after the settling ones equal to the sent word at the given framing
std::size_t aligned_word_count(const std::vector<WordEvent>& words, const Bits& sent, int framing,
                               const LatencySettings& settings);

}
