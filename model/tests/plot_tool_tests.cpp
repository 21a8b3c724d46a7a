#include "check.hpp"
#include "synthetic_parameters.hpp"

#include <fstream>
#include <sstream>

namespace {

void expect_failure(const check::ToolRun& run)
{
    CHECK(run.status != 0);
    CHECK(run.out.empty());
    CHECK(!run.err.empty());
}

struct TraceRow {
    long word_clock;
    double time;
    int dly;
    int slips;
    int skp;
    int up;
    int state;
};

std::vector<TraceRow> read_trace(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw check::Failure(path + " was not written");
    std::vector<TraceRow> rows;
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        TraceRow row;
        if (!(fields >> row.word_clock >> row.time >> row.dly >> row.slips >> row.skp >> row.up >> row.state))
            throw check::Failure("unreadable trace line: " + line);
        rows.push_back(row);
    }
    return rows;
}

std::size_t count_lines(const std::string& path)
{
    std::ifstream input(path);
    std::size_t lines = 0;
    std::string line;
    while (std::getline(input, line))
        ++lines;
    return lines;
}

}

TEST_CASE(tool_model_eye_dump_matches_the_model_eye)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto link = check::run_tool(folder, "robslip_link",
                                {"--params", folder.path("params.txt"), "--case", "lane", "--offset", "5"});
    CHECK(link.status == 0);
    std::string code = std::to_string(static_cast<int>(link.figure("deskew_code")));

    auto dump = check::run_tool(folder, "model_eye_dump",
                                {"--params", folder.path("params.txt"), "--code", code, "--out", folder.path("eye.txt")});
    CHECK(dump.status == 0);
    CHECK_NEAR(dump.figure("eye_height_mv"), link.figure("eye_height_mv"), 0.01);
    CHECK_NEAR(dump.figure("eye_width_ui"), link.figure("eye_width_ui"), 0.001);

    // 254 UI on a 1 ps grid, both ends included
    CHECK_NEAR(dump.figure("eye_to_s") - dump.figure("eye_from_s"), 254 * 500e-12, 1e-15);
    CHECK_NEAR(dump.figure("samples"), 127001, 0);
    CHECK(count_lines(folder.path("eye.txt")) == 127001);

    // the written waveform gives the same eye through eye_measure
    auto measured = check::run_tool(folder, "eye_measure",
                                    {"--ui", "5e-10", "--from", dump.figures.at("eye_from_s"), "--to",
                                     dump.figures.at("eye_to_s"), folder.path("eye.txt")});
    CHECK(measured.status == 0);
    CHECK_NEAR(measured.figure("eye_height_mv"), dump.figure("eye_height_mv"), 0.001);
    CHECK_NEAR(measured.figure("eye_width_ui"), dump.figure("eye_width_ui"), 0.0001);

    // both edges sample within a few hundredths of a UI of the centre
    for (const char* edge : {"sample_phase_rise_ui", "sample_phase_fall_ui"}) {
        double offset = dump.figure(edge) - dump.figure("eye_center_ui");
        offset -= std::floor(offset + 0.5);
        CHECK_NEAR(offset, 0.0, 0.06);
    }
}

TEST_CASE(tool_model_eye_dump_failures)
{
    check::TemporaryFolder folder;
    synthetic::ParameterSettings settings = synthetic::lane_settings();
    settings.drop = {"pulse_v"};
    folder.write("short.txt", synthetic::parameter_file(settings));
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));

    expect_failure(check::run_tool(folder, "model_eye_dump",
                                   {"--params", folder.path("short.txt"), "--code", "10", "--out", folder.path("a.txt")}));
    expect_failure(check::run_tool(folder, "model_eye_dump",
                                   {"--params", folder.path("none.txt"), "--code", "10", "--out", folder.path("a.txt")}));
    expect_failure(check::run_tool(folder, "model_eye_dump", {"--params", folder.path("params.txt"), "--code", "10",
                                                              "--out", folder.path("no/such/folder/a.txt")}));
    auto run = check::run_tool(folder, "model_eye_dump",
                               {"--params", folder.path("params.txt"), "--code", "128", "--out", folder.path("a.txt")});
    CHECK(run.status == 2);
    run = check::run_tool(folder, "model_eye_dump", {"--params", folder.path("params.txt"), "--out", folder.path("a.txt")});
    CHECK(run.status == 2);
}

TEST_CASE(tool_lane_trace_ends_at_the_lane_case_codes)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));
    auto link = check::run_tool(folder, "robslip_link",
                                {"--params", folder.path("params.txt"), "--case", "lane", "--offset", "11"});
    CHECK(link.status == 0);
    auto trace = check::run_tool(folder, "lane_trace",
                                 {"--params", folder.path("params.txt"), "--offset", "11", "--out", folder.path("trace.txt")});
    CHECK(trace.status == 0);
    CHECK_NEAR(trace.figure("deskew_code"), link.figure("deskew_code"), 0);
    CHECK_NEAR(trace.figure("slips"), link.figure("slips"), 0);
    CHECK_NEAR(trace.figure("align_word_clocks"), link.figure("align_word_clocks"), 0);
    CHECK_NEAR(trace.figure("deskew_word_clocks"), link.figure("deskew_word_clocks"), 0);

    // dly from reset at 127, word clocks 8 ns apart, up held to the end at the trained code
    std::vector<TraceRow> rows = read_trace(folder.path("trace.txt"));
    CHECK(rows.size() == static_cast<std::size_t>(trace.figure("word_clocks")));
    CHECK(rows.front().dly == 127);
    CHECK(rows.front().up == 0);
    for (std::size_t k = 1; k < rows.size(); ++k) {
        CHECK(rows[k].word_clock == rows[k - 1].word_clock + 1);
        CHECK(rows[k].time > rows[k - 1].time);
        CHECK(rows[k].slips >= rows[k - 1].slips);
    }
    long up = static_cast<long>(trace.figure("up_word_clock"));
    CHECK(up > 0 && up < static_cast<long>(rows.size()));
    for (std::size_t k = static_cast<std::size_t>(up); k < rows.size(); ++k) {
        CHECK(rows[k].up == 1);
        CHECK(rows[k].dly == static_cast<int>(trace.figure("deskew_code")));
    }
    CHECK(rows.back().slips == static_cast<int>(trace.figure("skips_taken")));
    CHECK(rows.back().state == 4);
}

TEST_CASE(tool_lane_trace_failures)
{
    // no pulse, no passing code: the link never comes up and no trace counts
    check::TemporaryFolder folder;
    synthetic::ParameterSettings flat = synthetic::lane_settings();
    flat.pulse_height = 0.0;
    folder.write("flat.txt", synthetic::parameter_file(flat));
    folder.write("params.txt", synthetic::parameter_file(synthetic::lane_settings()));

    expect_failure(check::run_tool(folder, "lane_trace",
                                   {"--params", folder.path("flat.txt"), "--offset", "5", "--out", folder.path("t.txt")}));
    expect_failure(check::run_tool(folder, "lane_trace",
                                   {"--params", folder.path("none.txt"), "--offset", "5", "--out", folder.path("t.txt")}));
    auto run = check::run_tool(folder, "lane_trace",
                               {"--params", folder.path("params.txt"), "--offset", "16", "--out", folder.path("t.txt")});
    CHECK(run.status == 2);
}
