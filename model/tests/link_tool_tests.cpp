#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <functional>

namespace {

constexpr double ui = 500e-12;
constexpr double start = 1e-9;
constexpr double tree_strobe = 21.2e-9;
constexpr int tree_strobe_edge = 28;
constexpr double pad_start = 3e-9;

// edge n of the synthetic tree samples sent bit n - 20
constexpr long edge_to_bit = -20;

void expect_failure(const check::ToolRun& run)
{
    CHECK(run.status != 0);
    CHECK(!run.err.empty());
}

struct Record {
    int states = 4;
    int strobes_per_state = 24;
    std::function<double(int toggles)> late = [](int) { return 0.0; };
};

// strobe m after T toggles has q0 at edge 28 + 8 m + 2 T, at START + tree_strobe + 8 UI m + 2 UI T
std::string strobe_record(const robslip::Bits& sent, const Record& record)
{
    std::string text;
    long m = 0;
    for (int toggles = 0; toggles < record.states; ++toggles)
        for (int k = 0; k < record.strobes_per_state; ++k, ++m) {
            long edge = tree_strobe_edge + 8 * m + 2 * toggles;
            double time = start + tree_strobe + 8 * ui * m + 2 * ui * toggles + record.late(toggles);
            char line[64];
            std::snprintf(line, sizeof line, "%.6e %d ", time, toggles % 4);
            text += line;
            for (int j = 0; j < 8; ++j)
                text += sent[edge + j + edge_to_bit] ? '1' : '0';
            text += "\n";
        }
    return text;
}

std::string bits_text(const robslip::Bits& bits)
{
    std::string text;
    for (auto bit : bits)
        text += bit ? '1' : '0';
    return text + "\n";
}

std::vector<std::string> lane_words_arguments(const check::TemporaryFolder& folder)
{
    return {"--params", folder.path("params.txt"), "--strobes", folder.path("strobes.txt"),
            "--bits", folder.path("sent.txt"), "--pad-start", "3e-9", "--code", "0"};
}

void write_lane_record(const check::TemporaryFolder& folder, const Record& record)
{
    robslip::Bits sent = robslip::prbs7_bits(0x7F, 1200);
    folder.write("params.txt", synthetic::parameter_file());
    folder.write("sent.txt", bits_text(sent));
    folder.write("strobes.txt", strobe_record(sent, record));
}

}

TEST_CASE(tool_lane_words_sixteen_alignments)
{
    // the word register takes a word with its last group, so the latency is the strobe lag over that group
    // plus 15 or 16 bits of the word and the 1.6 ns of insertion: 20.8 ns, or 21.3 ns with the swap's held bit
    check::TemporaryFolder folder;
    write_lane_record(folder, Record());
    auto run = check::run_tool(folder, "lane_words", lane_words_arguments(folder));
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("alignments"), 16, 0);
    CHECK_NEAR(run.figure("latency_ns"), 21.3, 1e-3);
    CHECK_NEAR(run.figure("slips0_swap0_half0_latency_ns"), 20.8, 1e-3);
    CHECK_NEAR(run.figure("slips2_swap1_half1_latency_ns"), 21.3, 1e-3);

    // one slip moves the framing by 2 bits, the swap by 1 and the half phase by 8
    int base = static_cast<int>(run.figure("slips0_swap0_half0_framing"));
    CHECK_NEAR(std::fmod(run.figure("slips1_swap0_half0_framing") - base + 16, 16), 2, 0);
    CHECK_NEAR(std::fmod(run.figure("slips0_swap0_half1_framing") - base + 16, 16), 8, 0);
    CHECK_NEAR(std::fmod(run.figure("slips0_swap1_half0_framing") - base + 16, 16), 15, 0);
}

TEST_CASE(tool_lane_words_worst_latency_in_either_order)
{
    for (int later : {1, 2}) {
        check::TemporaryFolder folder;
        Record record;
        record.late = [later](int toggles) { return toggles == later ? 0.3e-9 : toggles == 3 - later ? 0.1e-9 : 0.0; };
        write_lane_record(folder, record);
        auto run = check::run_tool(folder, "lane_words", lane_words_arguments(folder));
        CHECK(run.status == 0);
        CHECK_NEAR(run.figure("latency_ns"), 21.6, 1e-3);
    }
}

TEST_CASE(tool_lane_words_aligned_words)
{
    check::TemporaryFolder folder;
    write_lane_record(folder, Record());
    auto run = check::run_tool(folder, "lane_words", lane_words_arguments(folder));
    int framing = static_cast<int>(run.figure("slips1_swap1_half0_framing"));

    auto arguments = lane_words_arguments(folder);
    arguments.insert(arguments.end(), {"--swap", "1", "--half", "0", "--parity", "0", "--slips", "1", "--framing",
                                       std::to_string(framing)});
    run = check::run_tool(folder, "lane_words", arguments);
    CHECK(run.status == 0);
    CHECK(run.figure("aligned_words") >= 8);
    CHECK_NEAR(run.figure("aligned_words"), run.figure("replayed_words"), 0);

    arguments.back() = std::to_string((framing + 1) % 16);
    run = check::run_tool(folder, "lane_words", arguments);
    CHECK_NEAR(run.figure("aligned_words"), 0, 0);

    // the other parity pairs the groups the other way, 8 bits off
    arguments.back() = std::to_string(framing);
    arguments[arguments.size() - 5] = "1";
    run = check::run_tool(folder, "lane_words", arguments);
    CHECK_NEAR(run.figure("aligned_words"), 0, 0);
}

TEST_CASE(tool_lane_words_failures)
{
    check::TemporaryFolder folder;
    write_lane_record(folder, Record());
    auto arguments = lane_words_arguments(folder);

    // three skip states give only 12 alignments
    Record short_record;
    short_record.states = 3;
    check::TemporaryFolder partial;
    write_lane_record(partial, short_record);
    auto run = check::run_tool(partial, "lane_words", lane_words_arguments(partial));
    expect_failure(run);
    CHECK_NEAR(run.figure("alignments"), 12, 0);

    check::TemporaryFolder broken;
    write_lane_record(broken, Record());
    broken.write("strobes.txt", "2.2e-08 0 0101\n");
    expect_failure(check::run_tool(broken, "lane_words", lane_words_arguments(broken)));
    broken.write("strobes.txt", "2.2e-08 0 01010101\n2.6e-08 2 01010101\n");
    expect_failure(check::run_tool(broken, "lane_words", lane_words_arguments(broken)));
    broken.write("strobes.txt", "");
    expect_failure(check::run_tool(broken, "lane_words", lane_words_arguments(broken)));
    broken.write("sent.txt", "0101x\n");
    expect_failure(check::run_tool(broken, "lane_words", lane_words_arguments(broken)));

    std::vector<std::string> missing = arguments;
    missing[5] = folder.path("nothing.txt");
    expect_failure(check::run_tool(folder, "lane_words", missing));
    missing = arguments;
    missing[1] = folder.path("nothing.txt");
    expect_failure(check::run_tool(folder, "lane_words", missing));

    std::vector<std::string> partial_choice = arguments;
    partial_choice.insert(partial_choice.end(), {"--swap", "1"});
    expect_failure(check::run_tool(folder, "lane_words", partial_choice));
}

TEST_CASE(tool_robslip_link_lane_case)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto run = check::run_tool(folder, "robslip_link",
                               {"--params", folder.path("params.txt"), "--case", "lane", "--offset", "5"});
    CHECK(run.status == 0);

    // the synthetic lane's first complete run is codes 13 to 43
    CHECK_NEAR(run.figure("deskew_code"), 28, 2);
    CHECK_NEAR(run.figure("run_low"), 13, 2);
    CHECK_NEAR(run.figure("run_high"), 43, 2);
    CHECK(run.figure("align_word_clocks") <= 64);
    CHECK_NEAR(run.figure("prbs_errors"), 0, 0);
    CHECK(run.figure("prbs_bits") >= 4096);
    CHECK(run.figure("word_clk_parity") == 0 || run.figure("word_clk_parity") == 1);
    CHECK(run.figure("slips") >= 0 && run.figure("slips") <= 3);

    // the eye of the synthetic pulse: 225 mV less the tail, crossings near 100 ps into each bit
    CHECK(run.figure("eye_height_mv") > 150 && run.figure("eye_height_mv") < 225);
    CHECK(run.figure("eye_width_ui") > 0.8 && run.figure("eye_width_ui") < 1.0);
    CHECK_NEAR(run.figure("eye_center_ui"), 0.7, 0.03);
    CHECK_NEAR(run.figure("sample_offset_ui"), 0.0, 0.05);
}

TEST_CASE(tool_robslip_link_offsets)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto run = check::run_tool(folder, "robslip_link", {"--params", folder.path("params.txt"), "--offsets"});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("offsets_aligned"), 16, 0);
    CHECK_NEAR(run.figure("corrections_distinct"), 16, 0);
    CHECK(run.figure("align_word_clocks") > 0 && run.figure("align_word_clocks") <= 64);
    for (int framing = 0; framing < 16; ++framing)
        CHECK(run.figure("offset_" + std::to_string(framing) + "_align_word_clocks")
              <= run.figure("align_word_clocks"));

    // eight lanes with skews of a few ps: every lane clean, and a lane a UI apart costs the others one UI
    CHECK_NEAR(run.figure("lanes"), 8, 0);
    for (int lane = 0; lane < 8; ++lane) {
        std::string name = "lane" + std::to_string(lane);
        CHECK_NEAR(run.figure(name + "_prbs_errors"), 0, 0);
        CHECK(run.figure(name + "_eye_height_mv") > 100 && run.figure(name + "_eye_height_mv") < 225);
        CHECK(run.figure(name + "_eye_width_ui") > 0.7 && run.figure(name + "_eye_width_ui") < 1.0);
    }
    CHECK(run.figure("latency_lane") >= 0 && run.figure("latency_lane") <= 7);
    CHECK(run.figure("latency_ns") > 5 && run.figure("latency_ns") < 40);
    CHECK_NEAR(run.figure("latency_ui_apart_ns") - run.figure("latency_ns"), 0.5, 0.05);
}

TEST_CASE(tool_robslip_link_eight_lanes_leave_out_a_dead_lane)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto run = check::run_tool(folder, "robslip_link",
                               {"--params", folder.path("params.txt"), "--case", "eight_lanes_lane_dead"});
    CHECK(run.status == 0);
    int status = static_cast<int>(run.figure("a_to_b_lane_status"));
    for (int lane = 0; lane < 8; ++lane)
        CHECK(((status >> (2 * lane)) & 3) == (lane == 6 ? 3 : 0));
    CHECK_NEAR(run.figure("b_to_a_lane_status"), 0, 0);
    for (int lane = 0; lane < 8; ++lane)
        if (lane != 6)
            CHECK_NEAR(run.figure("a_to_b_lane" + std::to_string(lane) + "_prbs_errors"), 0, 0);
}

TEST_CASE(tool_robslip_link_case_without_eye_fails)
{
    // a pulse of zero leaves no passing code, so the link never trains and the case says so
    check::TemporaryFolder folder;
    synthetic::ParameterSettings settings = synthetic::lane_settings();
    settings.pulse_height = 0.0;
    folder.write("flat.txt", synthetic::parameter_file(settings));
    auto run = check::run_tool(folder, "robslip_link", {"--params", folder.path("flat.txt"), "--case", "offset_0"});
    CHECK(run.status == 1);
    CHECK(run.out.find("FAIL offset_0: not up") != std::string::npos);
}

TEST_CASE(tool_robslip_link_failures)
{
    check::TemporaryFolder folder;
    synthetic::ParameterSettings settings = synthetic::lane_settings();
    settings.drop = {"skip_latency_s"};
    folder.write("short.txt", synthetic::parameter_file(settings));
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));

    expect_failure(check::run_tool(folder, "robslip_link", {"--params", folder.path("short.txt"), "--offsets"}));
    expect_failure(check::run_tool(folder, "robslip_link", {"--params", folder.path("none.txt"), "--offsets"}));
    expect_failure(check::run_tool(folder, "robslip_link",
                                   {"--params", folder.path("params.txt"), "--case", "no_such_case"}));

    auto run = check::run_tool(folder, "robslip_link", {"--params", folder.path("params.txt"), "--case", "lane"});
    CHECK(run.status == 2);
    run = check::run_tool(folder, "robslip_link", {"--params", folder.path("params.txt"), "--offsets", "--cases"});
    CHECK(run.status == 2);
    run = check::run_tool(folder, "robslip_link", {"--offsets"});
    CHECK(run.status == 2);
}

TEST_CASE(tool_robslip_link_record_replays_in_lane_words)
{
    // the model's own tree outputs, replayed at the codes it found, give the sent words at its framing
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto run = check::run_tool(folder, "robslip_link",
                               {"--params", folder.path("params.txt"), "--case", "lane", "--offset", "11",
                                "--record", folder.path("")});
    CHECK(run.status == 0);
    auto figure = [&run](const char* name) { return std::to_string(static_cast<int>(run.figure(name))); };

    std::vector<std::string> arguments = {"--params", folder.path("params.txt"), "--strobes",
                                          folder.path("strobes.txt"), "--bits", folder.path("sent.txt"),
                                          "--pad-start", "1e-9", "--code", figure("deskew_code"),
                                          "--swap", figure("swap"), "--half", figure("half"),
                                          "--parity", figure("word_clk_parity"), "--slips", figure("slips"),
                                          "--framing", "11"};
    auto replay = check::run_tool(folder, "lane_words", arguments);
    CHECK(replay.figure("replayed_words") > 100);
    CHECK_NEAR(replay.figure("aligned_words"), replay.figure("replayed_words"), 0);

    arguments.back() = "12";
    replay = check::run_tool(folder, "lane_words", arguments);
    CHECK_NEAR(replay.figure("aligned_words"), 0, 0);
}
