#include "check.hpp"
#include "synthetic.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cstdio>

namespace {

constexpr double ui = 500e-12;

std::string seconds(double uis)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6e", uis * ui);
    return text;
}

std::vector<std::string> eye_arguments(const std::string& file, double from_uis, double to_uis)
{
    return {"--ui", "5e-10", "--from", seconds(from_uis),
            "--to", seconds(to_uis), file};
}

synthetic::Nrz knee_signal()
{
    synthetic::Nrz signal;
    signal.bits = synthetic::pattern;
    signal.one_level = 0.15;
    signal.zero_level = -0.05;
    signal.rise = 100e-12;
    signal.fall = 60e-12;
    return signal;
}

void expect_failure(const check::ToolRun& run)
{
    CHECK(run.status != 0);
    CHECK(run.out.empty());
    CHECK(!run.err.empty());
}

}

TEST_CASE(tool_eye_measure_figures)
{
    check::TemporaryFolder folder;
    folder.write("eye.txt", synthetic::wrdata(synthetic::waveform(knee_signal())));

    auto run = check::run_tool(folder, "eye_measure", eye_arguments(folder.path("eye.txt"), 1.25, 78.25));
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("eye_height_mv"), 200.0, 0.2);
    CHECK_NEAR(run.figure("eye_width_ui"), 0.92, 0.001);
    CHECK_NEAR(run.figure("eye_center_ui"), 0.24, 0.001);
    CHECK_NEAR(run.figure("eye_uis"), 77, 0);
    CHECK_NEAR(run.figure("eye_crossings"), 41, 0);
    CHECK(run.figures.size() == 5);

    // a later start moves the reported centre back by the same share of a UI
    run = check::run_tool(folder, "eye_measure", eye_arguments(folder.path("eye.txt"), 1.05, 78.25));
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("eye_center_ui"), 0.44, 0.001);
}

TEST_CASE(tool_eye_measure_column_and_threshold)
{
    check::TemporaryFolder folder;
    synthetic::Nrz signal = knee_signal();
    robslip::Waveform wide = synthetic::waveform(signal);
    signal.one_level = 0.4;
    signal.zero_level = 0.2;
    robslip::Waveform shifted = synthetic::waveform(signal);

    std::string text;
    char line[120];
    for (std::size_t i = 0; i < wide.time.size(); ++i) {
        std::snprintf(line, sizeof line, " %.12e  %.12e  %.12e  %.12e\n", wide.time[i], wide.value[i],
                      shifted.time[i], shifted.value[i]);
        text += line;
    }
    folder.write("two.txt", text);

    auto arguments = eye_arguments(folder.path("two.txt"), 1.25, 78.25);
    auto run = check::run_tool(folder, "eye_measure", arguments);
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("eye_width_ui"), 0.92, 0.001);

    arguments.insert(arguments.begin(), {"--column", "4"});
    run = check::run_tool(folder, "eye_measure", arguments);
    expect_failure(run);

    arguments.insert(arguments.begin(), {"--threshold", "0.25"});
    run = check::run_tool(folder, "eye_measure", arguments);
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("eye_height_mv"), 200.0, 0.2);
    CHECK_NEAR(run.figure("eye_width_ui"), 0.92, 0.001);
    CHECK_NEAR(run.figure("eye_center_ui"), 0.24, 0.001);

    arguments[1] = "-0.025";
    arguments[3] = "2";
    run = check::run_tool(folder, "eye_measure", arguments);
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("eye_height_mv"), 200.0, 0.2);
}

TEST_CASE(tool_eye_measure_failures)
{
    check::TemporaryFolder folder;
    std::string good = synthetic::wrdata(synthetic::waveform(knee_signal()));
    folder.write("good.txt", good);
    folder.write("empty.txt", "");

    std::string garbled = good;
    garbled.insert(garbled.find('\n', garbled.size() / 2) + 1, "Error: no such vector v(dq)\n");
    folder.write("garbled.txt", garbled);

    std::string not_a_number = good;
    not_a_number.insert(not_a_number.find('\n', not_a_number.size() / 2) + 1, " 2.0e-08  nan\n");
    folder.write("nan.txt", not_a_number);

    robslip::Waveform backwards = synthetic::waveform(knee_signal());
    std::swap(backwards.time[20000], backwards.time[20001]);
    folder.write("backwards.txt", synthetic::wrdata(backwards));

    robslip::Waveform flat = synthetic::waveform(knee_signal());
    for (double& value : flat.value)
        value = 0.1;
    folder.write("flat.txt", synthetic::wrdata(flat));

    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("missing.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("empty.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("garbled.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("nan.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("backwards.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("flat.txt"), 1.25, 78.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("good.txt"), 1.25, 16.25)));
    expect_failure(check::run_tool(folder, "eye_measure", eye_arguments(folder.path("good.txt"), 1.25, 90.0)));

    std::string path = folder.path("good.txt");
    expect_failure(check::run_tool(folder, "eye_measure", {"--from", "1e-9", "--to", "3e-8", path}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "5e-10", "--from", "1e-9", path}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "500p", "--from", "1e-9", "--to", "3e-8", path}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "5e-10", "--from", "1e-9", "--to", "3e-8", "--column", "1", path}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "5e-10", "--from", "1e-9", "--to", "3e-8", "--width", "1", path}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "5e-10", "--from", "1e-9", "--to", "3e-8"}));
    expect_failure(check::run_tool(folder, "eye_measure", {"--ui", "5e-10", "--from", "1e-9", "--to", "3e-8", path, path}));
}

TEST_CASE(tool_prbs_gen_pattern)
{
    check::TemporaryFolder folder;
    auto run = check::run_tool(folder, "prbs_gen", {"--seed", "0x7F", "--count", "16"});
    CHECK(run.status == 0);
    CHECK(run.out == "0000001000001100\n");

    run = check::run_tool(folder, "prbs_gen", {"--seed", "127", "--count", "381"});
    CHECK(run.status == 0);
    CHECK(run.out.size() == 382);
    std::string bits = run.out.substr(0, 381);
    CHECK(bits.find_first_not_of("01") == std::string::npos);
    for (std::size_t i = 0; i + 127 < bits.size(); ++i)
        CHECK(bits[i] == bits[i + 127]);
    CHECK(std::count(bits.begin(), bits.begin() + 127, '1') == 64);

    expect_failure(check::run_tool(folder, "prbs_gen", {"--seed", "0", "--count", "16"}));
    expect_failure(check::run_tool(folder, "prbs_gen", {"--seed", "0x80", "--count", "16"}));
    expect_failure(check::run_tool(folder, "prbs_gen", {"--seed", "0x7F", "--count", "0"}));
    expect_failure(check::run_tool(folder, "prbs_gen", {"--seed", "0x7F"}));
    expect_failure(check::run_tool(folder, "prbs_gen", {"--seed", "seven", "--count", "16"}));
}

TEST_CASE(tool_prbs_compare_round_trip)
{
    check::TemporaryFolder folder;
    auto generated = check::run_tool(folder, "prbs_gen", {"--seed", "0x35", "--count", "254"});
    CHECK(generated.status == 0);

    // received bits arrive in groups of 8 with line breaks
    std::string received;
    for (std::size_t i = 0; i < 254; ++i) {
        received += generated.out[i];
        received += (i % 8 == 7) ? "\n" : ((i % 4 == 3) ? " " : "");
    }
    folder.write("received.txt", received);

    auto expected = robslip::compare_prbs7(robslip::prbs7_bits(0x35, 254));
    auto run = check::run_tool(folder, "prbs_compare", {"--bits", folder.path("received.txt")});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("prbs_bits"), 254, 0);
    CHECK_NEAR(run.figure("prbs_errors"), 0, 0);
    CHECK_NEAR(run.figure("prbs_rotation"), expected.rotation, 0);
    CHECK(run.figures.size() == 3);

    std::string flipped = generated.out;
    for (std::size_t position : {3u, 100u, 200u})
        flipped[position] = flipped[position] == '0' ? '1' : '0';
    folder.write("flipped.txt", flipped);
    run = check::run_tool(folder, "prbs_compare", {"--bits", folder.path("flipped.txt")});
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("prbs_errors"), 3, 0);
    CHECK_NEAR(run.figure("prbs_rotation"), expected.rotation, 0);
}

TEST_CASE(tool_prbs_compare_failures)
{
    check::TemporaryFolder folder;
    auto generated = check::run_tool(folder, "prbs_gen", {"--seed", "0x7F", "--count", "200"});
    CHECK(generated.status == 0);

    folder.write("short.txt", generated.out.substr(0, 126) + "\n");
    folder.write("empty.txt", "");
    folder.write("letters.txt", generated.out.substr(0, 100) + "x" + generated.out.substr(100));

    expect_failure(check::run_tool(folder, "prbs_compare", {"--bits", folder.path("short.txt")}));
    expect_failure(check::run_tool(folder, "prbs_compare", {"--bits", folder.path("empty.txt")}));
    expect_failure(check::run_tool(folder, "prbs_compare", {"--bits", folder.path("letters.txt")}));
    expect_failure(check::run_tool(folder, "prbs_compare", {"--bits", folder.path("missing.txt")}));
    expect_failure(check::run_tool(folder, "prbs_compare", {}));
    expect_failure(check::run_tool(folder, "prbs_compare", {folder.path("short.txt")}));
}
