#include "command_line.hpp"
#include "latency.hpp"
#include "parameters.hpp"

#include "Vrx_word.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <memory>
#include <set>

namespace {

const char* usage =
    "usage: lane_words --params FILE --strobes FILE --bits FILE --pad-start T --code C [--settle N]\n"
    "                  [--swap S --half H --parity P --slips K --framing W]\n"
    "strobes: one line per falling edge of ck4, time in s, skip state 0..3, q0..q7 as 8 characters\n"
    "bits: the bits sent, bit 0 first; --pad-start: time at the RX pad of the start of bit 0;\n"
    "--code: the lane's deskew code\n";

constexpr long pre_roll_strobes = 4;

struct Segment {
    std::size_t first = 0;
    std::size_t last = 0;
    int toggles = 0;
};

// runs of strobes in one skip state; each change of state is one more toggle of skp
std::vector<Segment> segments_of(const std::vector<robslip::Strobe>& strobes)
{
    std::vector<Segment> segments;
    int toggles = 0;
    for (std::size_t k = 0; k < strobes.size(); ++k) {
        if (k > 0 && strobes[k].skip_state != strobes[k - 1].skip_state) {
            if (strobes[k].skip_state != (strobes[k - 1].skip_state + 1) % 4)
                throw std::runtime_error("skip state goes from " + std::to_string(strobes[k - 1].skip_state) + " to "
                                         + std::to_string(strobes[k].skip_state) + ", not one toggle");
            ++toggles;
        }
        if (k == 0 || strobes[k].skip_state != strobes[k - 1].skip_state)
            segments.push_back({k, k, toggles});
        segments.back().last = k;
    }
    if (!strobes.empty() && strobes.front().skip_state != 0)
        throw std::runtime_error("the strobe record must start in skip state 0");
    return segments;
}

struct Replay {
    const robslip::Parameters& p;
    const std::vector<robslip::Strobe>& strobes;
    int code;

    // strobe index as in the model, with only the toggles modulo 4 counted as slips
    long index(std::size_t k, int toggles) const
    {
        double nominal = strobes[k].time - p.code_delay_s[code];
        double position = (nominal - p.start_s - p.tree_strobe_s - 2 * p.ui_s * toggles) / (8 * p.ui_s);
        return std::lround(position) + toggles / 4;
    }

    std::vector<robslip::WordEvent> words(const Segment& segment, bool swap, bool half, int parity,
                                          std::size_t release_delay) const
    {
        VerilatedContext context;
        context.randReset(1);
        Vrx_word rx(&context, "rx_word");
        rx.clk_hw = 0;
        rx.swap = swap;
        rx.half = half;
        rx.tree_q = 0;
        rx.rst_n = 1;
        rx.eval();
        rx.rst_n = 0;
        rx.eval();

        std::size_t first = segment.first > static_cast<std::size_t>(pre_roll_strobes)
                                ? segment.first - pre_roll_strobes
                                : 0;
        std::vector<robslip::WordEvent> words;
        bool parity_checked = false;
        for (std::size_t k = first; k <= segment.last; ++k) {
            if (k == first + release_delay) {
                rx.rst_n = 1;
                rx.eval();
            }
            rx.tree_q = strobes[k].q;
            rx.clk_hw = 1;
            rx.eval();
            if (rx.word_valid && rx.word_clk && k >= segment.first) {
                long m = index(k, segment.toggles);
                if (!parity_checked && (((m % 2) + 2) % 2) != parity)
                    return {};
                parity_checked = true;
                words.push_back({strobes[k].time, static_cast<std::uint16_t>(rx.word)});
            }
            rx.clk_hw = 0;
            rx.eval();
        }
        rx.final();
        return words;
    }

    // the release of reset that puts word_clk on the wanted parity
    std::vector<robslip::WordEvent> words(const Segment& segment, bool swap, bool half, int parity) const
    {
        for (std::size_t delay : {1, 2, 3}) {
            std::vector<robslip::WordEvent> found = words(segment, swap, half, parity, delay);
            if (!found.empty())
                return found;
        }
        return {};
    }
};

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string params_path, strobes_path, bits_path;
    LatencySettings settings;
    bool chosen = false;
    long swap = 0, half = 0, parity = 0, slips = 0, framing = 0;
    long code = 0;
    try {
        CommandLine line(argc, argv, {"--params", "--strobes", "--bits", "--pad-start", "--code", "--settle", "--swap",
                                      "--half", "--parity", "--slips", "--framing"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        params_path = line.text("--params");
        strobes_path = line.text("--strobes");
        bits_path = line.text("--bits");
        settings.pad_start_s = line.number("--pad-start");
        code = line.integer("--code");
        if (code < 0 || code >= code_count)
            throw UsageError("--code must be 0 to 127");
        long settle = line.integer("--settle", 1);
        if (settle < 0 || settle > 8)
            throw UsageError("--settle must be 0 to 8 words");
        settings.settle_words = static_cast<std::size_t>(settle);

        const char* choice[] = {"--swap", "--half", "--parity", "--slips", "--framing"};
        int given = 0;
        for (const char* option : choice)
            given += line.has(option);
        if (given != 0 && given != 5)
            throw UsageError("--swap, --half, --parity, --slips and --framing go together");
        chosen = given == 5;
        if (chosen) {
            swap = line.integer("--swap");
            half = line.integer("--half");
            parity = line.integer("--parity");
            slips = line.integer("--slips");
            framing = line.integer("--framing");
            if (swap < 0 || swap > 1 || half < 0 || half > 1 || parity < 0 || parity > 1)
                throw UsageError("--swap, --half and --parity are 0 or 1");
            if (slips < 0 || slips > 3)
                throw UsageError("--slips must be 0 to 3");
            if (framing < 0 || framing > 15)
                throw UsageError("--framing must be 0 to 15");
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_words: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);
        settings.ui_s = p.ui_s;
        std::vector<Strobe> strobes = read_strobes_file(strobes_path);
        Bits sent = read_bits_file(bits_path);
        std::vector<Segment> segments = segments_of(strobes);
        Replay replay{p, strobes, static_cast<int>(code)};

        // the trained alignment alone, as the lane applied it
        if (chosen) {
            auto segment = std::find_if(segments.begin(), segments.end(),
                                        [&](const Segment& s) { return s.toggles == slips; });
            if (segment == segments.end())
                throw std::runtime_error("no strobes after " + std::to_string(slips) + " toggles");
            std::vector<WordEvent> words = replay.words(*segment, swap, half, static_cast<int>(parity));
            if (words.empty())
                throw std::runtime_error("word_clk never rose at the given parity");
            std::printf("aligned_words = %zu\n", aligned_word_count(words, sent, static_cast<int>(framing), settings));
            std::printf("replayed_words = %zu\n",
                        words.size() > settings.settle_words ? words.size() - settings.settle_words : 0);
            return 0;
        }

        // every skip state under both swaps and both half phases; the half phase is the parity of the strobe
        // at which word_clk rises, whatever the half input did to reach it
        std::set<int> framings;
        double worst = -1.0;
        for (int toggles = 0; toggles < 4; ++toggles) {
            auto segment = std::find_if(segments.begin(), segments.end(),
                                        [&](const Segment& s) { return s.toggles == toggles; });
            for (int s = 0; s < 2; ++s)
                for (int h = 0; h < 2; ++h) {
                    std::string name = "slips" + std::to_string(toggles) + "_swap" + std::to_string(s) + "_half"
                                       + std::to_string(h);
                    Alignment found;
                    if (segment != segments.end())
                        found = align_words(replay.words(*segment, s, h, h), sent, settings);
                    if (!found.found) {
                        std::printf("%s: no alignment\n", name.c_str());
                        continue;
                    }
                    framings.insert(found.framing);
                    worst = std::max(worst, found.latency_s);
                    std::printf("%s_framing = %d\n", name.c_str(), found.framing);
                    std::printf("%s_latency_ns = %.4f\n", name.c_str(), found.latency_s * 1e9);
                }
        }

        int status = 0;
        std::printf("alignments = %zu\n", framings.size());
        if (worst >= 0.0)
            std::printf("latency_ns = %.4f\n", worst * 1e9);
        if (framings.size() != 16 || worst < 0.0) {
            std::fprintf(stderr, "lane_words: %zu of 16 alignments found\n", framings.size());
            status = 1;
        }
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_words: %s\n", error.what());
        return 1;
    }
}
