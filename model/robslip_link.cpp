#include "cases.hpp"
#include "command_line.hpp"
#include "parameters.hpp"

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

int run_offsets(const robslip::Parameters& p)
{
    int worst = -1;
    int worst_deskew = -1;
    int failed = 0;
    bool broke = false;
    bool unaligned = false;
    std::set<int> corrections;
    for (int framing = 0; framing < 16; ++framing) {
        std::string name = "offset_" + std::to_string(framing);
        robslip::CaseResult result = guarded(name, [&] { return robslip::run_case(p, name); }, broke);
        print_verdict(result);
        failed += !result.pass;

        int swap = -1, slips = -1, half = -1;
        for (const auto& figure : result.figures) {
            const std::string& n = figure.name;
            int value = static_cast<int>(figure.value);
            if (n == "a_to_b_align_word_clocks" || n == "b_to_a_align_word_clocks")
                worst = std::max(worst, value);
            if (n == "a_to_b_deskew_word_clocks" || n == "b_to_a_deskew_word_clocks")
                worst_deskew = std::max(worst_deskew, value);
            if (n.compare(0, 7, "a_to_b_") == 0) {
                std::string field = n.substr(7);
                if (field == "align_word_clocks" || field == "deskew_code" || field == "slips" || field == "swap"
                    || field == "half")
                    std::printf("%s_%s = %d\n", name.c_str(), field.c_str(), value);
                if (field == "swap")
                    swap = value;
                if (field == "slips")
                    slips = value;
                if (field == "half")
                    half = value;
            }
        }
        if (result.pass)
            corrections.insert(swap + 2 * slips + 8 * half);
        else
            unaligned = true;
    }

    // an offset that never aligned took longer than its whole run, so the worst is at least that
    if (unaligned) {
        std::printf("some offsets never aligned: align_word_clocks is the length of a run in word clocks\n");
        worst = std::max(worst, robslip::unaligned_word_clocks());
    }
    std::printf("offsets_aligned = %d\n", 16 - failed);
    std::printf("corrections_distinct = %zu\n", corrections.size());
    std::printf("deskew_word_clocks = %d\n", worst_deskew);
    std::printf("align_word_clocks = %d\n", worst);
    // a case that could not run is no figure: exit 2, apart from offsets that ran and failed (exit 1)
    if (broke)
        return 2;
    return failed == 0 ? 0 : 1;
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
