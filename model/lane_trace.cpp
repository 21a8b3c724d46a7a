#include "command_line.hpp"
#include "link.hpp"
#include "parameters.hpp"

#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

const char* usage =
    "usage: lane_trace --params FILE --offset W --out FILE\n"
    "trains the link as robslip_link's lane case does and writes, at each rising edge of die B's\n"
    "word_clk, its dly, the skips taken on the lane into B, skp, up and the sequencer state\n";

constexpr int die_a = 0;
constexpr int die_b = 1;
constexpr double training_limit_s = 60e-6;
constexpr double after_up_s = 1e-6;

struct Row {
    long word_clock;
    double time;
    int dly;
    int slips;
    int skp;
    int up;
    int state;
};

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string params_path;
    std::string out_path;
    int framing = -1;
    try {
        CommandLine line(argc, argv, {"--params", "--offset", "--out"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        params_path = line.text("--params");
        out_path = line.text("--out");
        long requested = line.integer("--offset");
        if (requested < 0 || requested > 15)
            throw UsageError("--offset must be 0 to 15");
        framing = static_cast<int>(requested);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_trace: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);

        // die setups of robslip_link's lane case, so both train alike
        DieSetup a;
        a.framing = framing;
        a.cfg_phase_s = 1.3e-9;
        DieSetup b;
        b.framing = 0;
        b.cfg_phase_s = 6.1e-9;
        Link link(p, a, b);
        Die& die = link.die(die_b);
        Lane& lane = link.lane_into(die_b);

        // the sequencer state is the status register's last read, so it lags by up to 80 ns
        std::vector<Row> rows;
        bool word_clk_last = false;
        auto sample = [&] {
            bool word_clk = die.pins().word_clk;
            if (word_clk && !word_clk_last) {
                int state = -1;
                if (die.host().read_time(status_register) >= 0.0)
                    state = (die.host().value(status_register) >> 6) & 7;
                rows.push_back({static_cast<long>(rows.size()), link.now(), die.dly(), lane.slips(),
                                static_cast<int>(die.pins().skp), die.up() ? 1 : 0, state});
            }
            word_clk_last = word_clk;
        };

        bool up = link.run_until(
            [&] {
                sample();
                return link.die(die_a).up() && die.up();
            },
            training_limit_s);
        if (!up)
            throw std::runtime_error("the link was not up by 60 us");
        double up_time = link.now();
        link.run_until(
            [&] {
                sample();
                return false;
            },
            up_time + after_up_s);

        FILE* out = std::fopen(out_path.c_str(), "w");
        if (!out)
            throw std::runtime_error("cannot write " + out_path);
        std::fprintf(out, "# lane_trace --params %s --offset %d, corner %s\n", params_path.c_str(), framing,
                     p.corner.c_str());
        std::fprintf(out, "# word_clock time_s dly slips skp up state\n");
        for (const auto& row : rows)
            std::fprintf(out, "%ld %.6e %d %d %d %d %d\n", row.word_clock, row.time, row.dly, row.slips, row.skp,
                         row.up, row.state);
        if (std::fclose(out) != 0)
            throw std::runtime_error("cannot write " + out_path);

        long up_word_clock = -1;
        for (const auto& row : rows)
            if (row.up && up_word_clock < 0)
                up_word_clock = row.word_clock;
        std::uint16_t codes = die.host().value(codes_register);
        std::printf("corner = %s\n", p.corner.c_str());
        std::printf("word_clocks = %zu\n", rows.size());
        std::printf("up_word_clock = %ld\n", up_word_clock);
        std::printf("deskew_code = %d\n", codes & 0x7F);
        std::printf("slips = %d\n", (codes >> 7) & 3);
        std::printf("skips_taken = %d\n", lane.slips());
        std::printf("deskew_word_clocks = %d\n", die.host().value(deskew_time_register));
        std::printf("align_word_clocks = %d\n", die.host().value(align_time_register));
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_trace: %s\n", error.what());
        return 1;
    }
}
