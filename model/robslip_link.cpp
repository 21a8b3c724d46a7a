#include "cases.hpp"
#include "command_line.hpp"
#include "parameters.hpp"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>
#include <set>

namespace {

const char* usage =
    "usage: robslip_link --params FILE --case NAME [--offset W [--record FOLDER]]\n"
    "       robslip_link --params FILE --offsets | --cases | --speed | --list\n"
    "--case lane --offset W trains the link with die A's words starting at bit W and prints\n"
    "the codes and the model eye of the lane from A to B; --record writes B's tree outputs\n"
    "(strobes.txt) and the bits A sent (sent.txt) in the form lane_words reads\n";

void print_figures(const robslip::CaseResult& result)
{
    for (const auto& figure : result.figures)
        std::printf("%s = %.6g\n", figure.name.c_str(), figure.value);
}

void print_verdict(const robslip::CaseResult& result)
{
    std::printf("%s %s: %s\n", result.pass ? "pass" : "FAIL", result.name.c_str(), result.reason.c_str());
}

robslip::CaseResult guarded(const std::string& name, const std::function<robslip::CaseResult()>& run, bool& broke)
{
    try {
        return run();
    } catch (const std::exception& error) {
        broke = true;
        robslip::CaseResult result;
        result.name = name;
        result.reason = std::string("could not run: ") + error.what();
        return result;
    }
}

double figure_of(const robslip::CaseResult& result, const std::string& name)
{
    for (const auto& figure : result.figures)
        if (figure.name == name)
            return figure.value;
    return std::nan("");
}

// the eight-lane build from the 16 offsets: alignment and deskew time, each lane's eye, errors and latency
int run_offsets(const robslip::Parameters& p)
{
    using namespace robslip;
    constexpr int lanes = 8;
    const char* directions[] = {"a_to_b", "b_to_a"};

    int worst = -1;
    int worst_deskew = -1;
    int failed = 0;
    bool broke = false;
    bool unaligned = false;
    std::set<int> corrections;
    std::vector<std::vector<double>> latencies;
    std::vector<std::string> latency_rows;
    std::vector<double> lowest_height(lanes, INFINITY);
    std::vector<double> narrowest(lanes, INFINITY);
    std::vector<double> errors(lanes, 0.0);
    LaneSet set = eight_lane_set(1);
    LaneInputs inputs(p, set, p.vddq_v, p.vddq_v);

    for (int framing = 0; framing < 16; ++framing) {
        std::string name = "eight_lanes_offset_" + std::to_string(framing);
        CaseResult result = guarded(name, [&] { return run_case(p, name); }, broke);
        print_verdict(result);
        failed += !result.pass;

        for (const char* direction : directions) {
            std::string prefix = std::string(direction) + "_";
            int clocks = static_cast<int>(figure_of(result, prefix + "align_word_clocks"));
            worst = std::max(worst, clocks);
            worst_deskew = std::max(worst_deskew, static_cast<int>(figure_of(result, prefix + "deskew_word_clocks")));
        }
        for (const char* field : {"align_word_clocks", "deskew_code", "slips", "swap", "half"})
            std::printf("offset_%d_%s = %g\n", framing, field, figure_of(result, std::string("a_to_b_") + field));
        if (!result.pass) {
            unaligned = true;
            continue;
        }
        corrections.insert(static_cast<int>(figure_of(result, "a_to_b_swap") + 2 * figure_of(result, "a_to_b_slips")
                                            + 8 * figure_of(result, "a_to_b_half")));

        // each lane into B at the code that B trained to
        int code = static_cast<int>(figure_of(result, "a_to_b_deskew_code"));
        for (int k = 0; k < lanes; ++k) {
            LaneEye eye = lane_eye(p, inputs, set, k, code, code);
            lowest_height[k] = std::min(lowest_height[k], eye.height_v);
            narrowest[k] = std::min(narrowest[k], eye.width_s);
            errors[k] += figure_of(result, "a_to_b_lane" + std::to_string(k) + "_prbs_errors");
        }
        for (const char* direction : directions) {
            std::vector<double> row;
            for (int k = 0; k < lanes; ++k)
                row.push_back(figure_of(result, std::string(direction) + "_lane" + std::to_string(k) + "_latency_ns")
                              * 1e-9);
            latencies.push_back(row);
            latency_rows.push_back(name + " " + direction);
        }
    }

    // an offset that never aligned took longer than its whole run, so the worst is at least that
    if (unaligned) {
        std::printf("some offsets never aligned: align_word_clocks is the length of a run in word clocks\n");
        worst = std::max(worst, unaligned_word_clocks());
    }
    std::printf("lanes = %d\n", lanes);
    std::printf("offsets_aligned = %d\n", 16 - failed);
    std::printf("corrections_distinct = %zu\n", corrections.size());
    std::printf("deskew_word_clocks = %d\n", worst_deskew);
    std::printf("align_word_clocks = %d\n", worst);
    if (failed < 16) {
        std::printf("each lane into B at its trained code over the aligned offsets, with the neighbours' crosstalk\n");
        for (int k = 0; k < lanes; ++k) {
            std::printf("lane%d_eye_height_mv = %.4g\n", k, lowest_height[k] * 1e3);
            std::printf("lane%d_eye_width_ui = %.4g\n", k, narrowest[k] / p.ui_s);
            std::printf("lane%d_prbs_errors = %.0f\n", k, errors[k]);
        }
        try {
            WorstLatency latency = worst_latency(latencies);
            std::printf("latency over both directions, every lane and the aligned offsets, with %.1f ns of logic "
                        "clock insertion\n", logic_clock_insertion_s * 1e9);
            std::printf("latency is worst at %s lane %zu\n", latency_rows[latency.alignment].c_str(), latency.lane);
            std::printf("latency_lane = %zu\n", latency.lane);
            std::printf("latency_ns = %.4f\n", latency.latency_s * 1e9);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "robslip_link: no latency: %s\n", error.what());
            broke = true;
        }
    }

    // a lane a UI late or early makes the others take a slip of 2, which adds a UI
    std::vector<std::vector<double>> apart;
    std::vector<std::string> apart_rows;
    int apart_failed = 0;
    for (const char* kind : {"ui_late", "ui_early"})
        for (int framing = 0; framing < 16; ++framing) {
            std::string name = std::string("eight_lanes_lane_") + kind + "_offset_" + std::to_string(framing);
            CaseResult result = guarded(name, [&] { return run_case(p, name); }, broke);
            print_verdict(result);
            if (!result.pass) {
                ++apart_failed;
                continue;
            }
            std::vector<double> row;
            for (int k = 0; k < lanes; ++k)
                row.push_back(figure_of(result, "a_to_b_lane" + std::to_string(k) + "_latency_ns") * 1e-9);
            apart.push_back(row);
            apart_rows.push_back(name);
        }
    std::printf("ui_apart_failures = %d\n", apart_failed);

    // a lane that never comes up has no latency, which is a failed case and not a broken run
    if (apart.empty()) {
        std::printf("no case with a lane a UI late or early came up, so it gives no latency\n");
    } else {
        try {
            WorstLatency latency = worst_latency(apart);
            std::printf("latency with a lane a UI late or early is worst at %s lane %zu\n",
                        apart_rows[latency.alignment].c_str(), latency.lane);
            std::printf("latency_ui_apart_ns = %.4f\n", latency.latency_s * 1e9);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "robslip_link: no latency with a lane a UI apart: %s\n", error.what());
            broke = true;
        }
    }
    // a case that could not run is no figure: exit 2, apart from cases that ran and failed (exit 1)
    if (broke)
        return 2;
    return failed == 0 && apart_failed == 0 ? 0 : 1;
}

int run_all(const robslip::Parameters& p)
{
    int failures = 0;
    bool broke = false;
    std::vector<std::string> names = robslip::case_names();
    for (const auto& name : names) {
        robslip::CaseResult result = guarded(name, [&] { return robslip::run_case(p, name); }, broke);
        print_verdict(result);
        std::fflush(stdout);
        failures += !result.pass;
    }
    std::printf("cases = %zu\n", names.size());
    std::printf("failures = %d\n", failures);
    return broke ? 1 : 0;
}

int run_speed(const robslip::Parameters& p)
{
    std::clock_t start = std::clock();
    robslip::CaseResult result = robslip::run_case(p, "offset_5");
    double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    double bits = 2.0 * result.simulated_s / p.ui_s;
    print_verdict(result);
    std::printf("simulated_us = %.3f\n", result.simulated_s * 1e6);
    std::printf("simulated_bits = %.0f\n", bits);
    std::printf("cpu_s = %.3f\n", cpu);
    std::printf("bits_per_cpu_second = %.4g\n", bits / cpu);
    return result.pass ? 0 : 1;
}

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string params_path;
    std::string mode;
    std::string case_name;
    long offset = -1;
    std::string record;
    try {
        std::set<std::string> modes = {"--offsets", "--cases", "--speed", "--list"};
        CommandLine line(argc, argv, {"--params", "--case", "--offset", "--record"}, modes);
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        for (const auto& name : modes)
            if (line.flag(name)) {
                if (!mode.empty())
                    throw UsageError("only one of --case, --offsets, --cases, --speed and --list");
                mode = name;
            }
        if (line.has("--case")) {
            if (!mode.empty())
                throw UsageError("only one of --case, --offsets, --cases, --speed and --list");
            mode = "--case";
            case_name = line.text("--case");
        }
        if (mode.empty())
            throw UsageError("say what to run");
        if (mode != "--list")
            params_path = line.text("--params");
        offset = line.integer("--offset", -1);
        if (line.has("--offset") && case_name != "lane")
            throw UsageError("--offset goes with --case lane");
        record = line.has("--record") ? line.text("--record") : "";
        if (!record.empty() && case_name != "lane")
            throw UsageError("--record goes with --case lane");
        if (case_name == "lane" && (offset < 0 || offset > 15))
            throw UsageError("--case lane needs --offset 0 to 15");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_link: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        if (mode == "--list") {
            for (const auto& name : case_names())
                std::printf("%s\n", name.c_str());
            return 0;
        }
        Parameters p = read_parameters_file(params_path);
        std::printf("parameters of corner %s from %s\n", p.corner.c_str(), params_path.c_str());
        if (mode == "--offsets")
            return run_offsets(p);
        if (mode == "--cases")
            return run_all(p);
        if (mode == "--speed")
            return run_speed(p);

        CaseResult result = case_name == "lane" ? run_lane_case(p, static_cast<int>(offset), record) : run_case(p, case_name);
        print_figures(result);
        print_verdict(result);
        return result.pass ? 0 : 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_link: %s\n", error.what());
        return 1;
    }
}
