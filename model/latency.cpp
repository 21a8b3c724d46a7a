#include "latency.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace robslip {

namespace {

std::runtime_error line_error(const std::string& source, std::size_t line, const std::string& what)
{
    return std::runtime_error(source + ":" + std::to_string(line) + ": " + what);
}

void check_settings(const LatencySettings& settings)
{
    if (!(settings.ui_s > 0.0) || !std::isfinite(settings.ui_s))
        throw std::invalid_argument("ui must be a positive time");
    if (!std::isfinite(settings.pad_start_s))
        throw std::invalid_argument("pad start time must be finite");
    if (!(settings.maximum_latency_s > 0.0) || settings.maximum_latency_s > 60e-9)
        throw std::invalid_argument("maximum latency must be positive and under a PRBS7 period at 2 Gb/s");
}

// the latest sent position before the word was taken that holds this word at the framing
long causal_position(const WordEvent& event, const Bits& sent, int framing, const LatencySettings& settings)
{
    long latest = static_cast<long>(std::floor((event.time - settings.pad_start_s) / settings.ui_s)) - 16;
    latest = std::min(latest, static_cast<long>(sent.size()) - 16);
    double oldest_pad = event.time + logic_clock_insertion_s - settings.maximum_latency_s;
    long earliest = std::max(0L, static_cast<long>(std::ceil((oldest_pad - settings.pad_start_s) / settings.ui_s)));
    for (long first = latest; first >= earliest; --first) {
        if (framing >= 0 && first % 16 != framing)
            continue;
        if (sent_word(sent, first) == event.word)
            return first;
    }
    return -1;
}

}

std::vector<Strobe> read_strobes(std::istream& input, const std::string& source)
{
    std::vector<Strobe> strobes;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::istringstream fields(line);
        std::string time_text, state_text, bits_text, extra;
        if (!(fields >> time_text >> state_text >> bits_text) || (fields >> extra))
            throw line_error(source, line_number, "expected time, skip state and 8 bits");

        Strobe strobe;
        char* end = nullptr;
        strobe.time = std::strtod(time_text.c_str(), &end);
        if (end == time_text.c_str() || *end != '\0' || !std::isfinite(strobe.time))
            throw line_error(source, line_number, "time '" + time_text + "' is not a number");
        if (state_text.size() != 1 || state_text[0] < '0' || state_text[0] > '3')
            throw line_error(source, line_number, "skip state must be 0 to 3");
        strobe.skip_state = state_text[0] - '0';
        if (bits_text.size() != 8)
            throw line_error(source, line_number, "q0 to q7 must be 8 characters");
        for (int j = 0; j < 8; ++j) {
            if (bits_text[j] != '0' && bits_text[j] != '1')
                throw line_error(source, line_number, "q bits must be 0 or 1");
            if (bits_text[j] == '1')
                strobe.q |= static_cast<std::uint8_t>(1u << j);
        }
        if (!strobes.empty() && strobe.time <= strobes.back().time)
            throw line_error(source, line_number, "strobe times must increase");
        strobes.push_back(strobe);
    }
    if (input.bad())
        throw std::runtime_error(source + ": read failed");
    if (strobes.empty())
        throw std::runtime_error(source + ": no strobes");
    return strobes;
}

std::vector<Strobe> read_strobes_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_strobes(input, path);
}

std::uint16_t sent_word(const Bits& sent, long first_bit)
{
    if (first_bit < 0 || first_bit + 16 > static_cast<long>(sent.size()))
        throw std::out_of_range("word outside the sent bits");
    std::uint16_t word = 0;
    for (int j = 0; j < 16; ++j)
        if (sent[first_bit + j])
            word |= static_cast<std::uint16_t>(1u << j);
    return word;
}

double word_latency_s(double word_time_s, double first_bit_pad_s)
{
    if (!std::isfinite(word_time_s) || !std::isfinite(first_bit_pad_s))
        throw std::invalid_argument("a word's latency needs finite times");
    return word_time_s + logic_clock_insertion_s - first_bit_pad_s;
}

WorstLatency worst_latency(const std::vector<std::vector<double>>& latencies)
{
    if (latencies.empty() || latencies.front().empty())
        throw std::invalid_argument("no latency to pick the worst from");
    WorstLatency worst;
    bool first = true;
    for (std::size_t a = 0; a < latencies.size(); ++a) {
        if (latencies[a].size() != latencies.front().size())
            throw std::invalid_argument("alignment " + std::to_string(a) + " has latencies of "
                                        + std::to_string(latencies[a].size()) + " lanes, not "
                                        + std::to_string(latencies.front().size()));
        for (std::size_t k = 0; k < latencies[a].size(); ++k) {
            double value = latencies[a][k];
            if (!std::isfinite(value))
                throw std::invalid_argument("the latency of lane " + std::to_string(k) + " at alignment "
                                            + std::to_string(a) + " is not a number");
            if (first || value > worst.latency_s) {
                worst = {a, k, value};
                first = false;
            }
        }
    }
    return worst;
}

Alignment align_words(const std::vector<WordEvent>& words, const Bits& sent, const LatencySettings& settings)
{
    check_settings(settings);
    Alignment result;
    if (words.size() < settings.settle_words + settings.minimum_words)
        return result;

    const WordEvent& first = words[settings.settle_words];
    long position = causal_position(first, sent, -1, settings);
    if (position < 0)
        return result;

    // later words follow 16 bits apart until the sent bits run out
    double worst = -std::numeric_limits<double>::infinity();
    std::size_t matched = 0;
    for (std::size_t k = settings.settle_words; k < words.size(); ++k) {
        long expected = position + 16 * static_cast<long>(k - settings.settle_words);
        if (expected + 16 > static_cast<long>(sent.size()))
            break;
        if (sent_word(sent, expected) != words[k].word)
            return result;
        double latency = words[k].time + logic_clock_insertion_s
                         - (settings.pad_start_s + static_cast<double>(expected) * settings.ui_s);
        worst = std::max(worst, latency);
        ++matched;
    }
    if (matched < settings.minimum_words)
        return result;

    result.found = true;
    result.framing = static_cast<int>(position % 16);
    result.first_bit = position;
    result.words = matched;
    result.latency_s = worst;
    return result;
}

std::size_t aligned_word_count(const std::vector<WordEvent>& words, const Bits& sent, int framing,
                               const LatencySettings& settings)
{
    check_settings(settings);
    if (framing < 0 || framing > 15)
        throw std::invalid_argument("framing must be 0 to 15");
    std::size_t count = 0;
    for (std::size_t k = settings.settle_words; k < words.size(); ++k)
        count += causal_position(words[k], sent, framing, settings) >= 0;
    return count;
}

}
