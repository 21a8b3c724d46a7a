#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "model_eye.hpp"

#include <sstream>

using namespace robslip;

namespace {

Parameters parameters(const synthetic::ParameterSettings& settings)
{
    std::istringstream input(synthetic::parameter_file(settings));
    return read_parameters(input, "synthetic");
}

synthetic::ParameterSettings quarter_threshold(double height)
{
    // a threshold at a quarter of the swing crosses each 100 ps edge a quarter of the way along it
    synthetic::ParameterSettings settings;
    settings.crosstalk = 0.0;
    settings.pulse_height = height;
    settings.level_zero = -height / 4;
    return settings;
}

CodeRun run(int low, int high)
{
    CodeRun result;
    result.low = low;
    result.high = high;
    result.complete = low > 0 && high < 127;
    return result;
}

// each run sees its own rotation
std::vector<int> passing_from(const std::vector<CodeRun>& runs)
{
    std::vector<int> passing(128, failing_code);
    for (std::size_t k = 0; k < runs.size(); ++k)
        for (int code = runs[k].low; code <= runs[k].high; ++code)
            passing[code] = static_cast<int>(k % 16);
    return passing;
}

}

TEST_CASE(model_eye_rectangle_pulse)
{
    Parameters p = parameters(quarter_threshold(0.2));
    SlicerInput input(p, 0.5, 0.5);
    ClockPath path(p);
    ModelEye eye = model_eye(p, input, path, 62, 0.0);

    CHECK_NEAR(eye.eye.height_mv, 200.0, 0.01);
    CHECK_NEAR(eye.eye.width_ui, 0.9, 0.002);
    CHECK_NEAR(eye.eye.center_ui, 0.7, 0.002);
    CHECK_NEAR(eye.to - eye.from, 254 * 500e-12, 1e-15);

    // rising samples at 0.7 UI, falling 5 ps and 1% of the code delay later
    CHECK_NEAR(eye.sample_offset_rise_ui, 0.0, 0.002);
    CHECK_NEAR(eye.sample_offset_fall_ui, (5e-12 + 0.0093e-9) / 500e-12, 0.002);
    CHECK_NEAR(eye.sample_offset_ui, (eye.sample_offset_rise_ui + eye.sample_offset_fall_ui) / 2, 0.002);
}

TEST_CASE(model_eye_scales_with_the_pulse)
{
    Parameters single = parameters(quarter_threshold(0.2));
    Parameters doubled = parameters(quarter_threshold(0.4));
    SlicerInput single_input(single, 0.5, 0.5);
    SlicerInput doubled_input(doubled, 0.5, 0.5);
    ModelEye a = model_eye(single, single_input, ClockPath(single), 62, 0.0);
    ModelEye b = model_eye(doubled, doubled_input, ClockPath(doubled), 62, 0.0);
    CHECK_NEAR(b.eye.height_mv, 2.0 * a.eye.height_mv, 0.01);
    CHECK_NEAR(b.eye.width_ui, a.eye.width_ui, 0.002);

    // the sender's rail scales the swing, so a 10% lower rail gives 10% less height
    SlicerInput low_rail(single, 0.45, 0.45);
    ModelEye c = model_eye(single, low_rail, ClockPath(single), 62, 0.0);
    CHECK_NEAR(c.eye.height_mv, 180.0, 0.02);
}

TEST_CASE(model_eye_sampling_offset_sign)
{
    Parameters p = parameters(quarter_threshold(0.2));
    SlicerInput input(p, 0.5, 0.5);
    ClockPath path(p);
    CHECK_NEAR(model_eye(p, input, path, 72, 0.0).sample_offset_rise_ui, 0.3, 0.002);
    CHECK_NEAR(model_eye(p, input, path, 52, 0.0).sample_offset_rise_ui, -0.3, 0.002);
    CHECK_NEAR(model_eye(p, input, path, 62, 100e-12).sample_offset_rise_ui, 0.2, 0.002);
}

TEST_CASE(model_eye_with_tail_closes)
{
    // a first-order tail of 40 mV after each one lifts the zeros that follow ones
    synthetic::ParameterSettings settings = quarter_threshold(0.2);
    settings.pulse_tail = 0.04;
    settings.pulse_tail_tau = 100e-12;
    Parameters p = parameters(settings);
    SlicerInput input(p, 0.5, 0.5);
    ModelEye eye = model_eye(p, input, ClockPath(p), 62, 0.0);
    CHECK(eye.eye.height_mv < 199.0);
    CHECK(eye.eye.height_mv > 150.0);
    CHECK(eye.eye.width_ui < 0.9);
}

TEST_CASE(passing_codes_needs_an_eye)
{
    synthetic::ParameterSettings settings;
    settings.pulse_tail = 0.03;
    settings.pulse_tail_tau = 200e-12;
    Parameters p = parameters(settings);
    SlicerInput input(p, 0.5, 0.5);
    ClockPath path(p);
    const std::uint16_t word = 0x4D63;

    // eye centres of the synthetic lane are near codes 29, 62 and 95
    std::vector<int> passing = passing_codes(p, input, path, word, 0, 0.0);
    CHECK(passing[29] != failing_code && passing[62] != failing_code && passing[95] != failing_code);
    CHECK(passing[12] == failing_code && passing[45] == failing_code && passing[78] == failing_code
          && passing[111] == failing_code);

    // one UI more delay samples the next bit, so neighbouring runs differ by one rotation
    CHECK((passing[29] + 1) % 16 == passing[62] || (passing[62] + 1) % 16 == passing[29]);
    std::vector<CodeRun> runs = code_runs(passing);
    CHECK(runs.size() == 5);
    CodeRun chosen;
    CHECK(chosen_run(runs, chosen));
    CHECK(chosen.complete);
    CHECK(chosen.centre() >= 27 && chosen.centre() <= 31);

    std::vector<int> none = passing_codes(p, input, path, word, 0, 0.0, 0.3);
    CHECK(code_runs(none).empty());
    CHECK(!chosen_run(code_runs(none), chosen));
}

TEST_CASE(code_runs_mark_the_ends)
{
    std::vector<CodeRun> runs = code_runs(passing_from({run(0, 10), run(20, 50), run(100, 127)}));
    CHECK(runs.size() == 3);
    CHECK(runs[0].low == 0 && runs[0].high == 10 && !runs[0].complete);
    CHECK(runs[1].low == 20 && runs[1].high == 50 && runs[1].complete);
    CHECK(runs[2].low == 100 && runs[2].high == 127 && !runs[2].complete);
}

TEST_CASE(code_runs_split_where_the_rotation_changes)
{
    // no failing code between the runs, as with an eye nearly a UI wide
    std::vector<CodeRun> runs = code_runs(passing_from({run(9, 40), run(41, 74), run(75, 107)}));
    CHECK(runs.size() == 3);
    CHECK(runs[0].low == 9 && runs[0].high == 40 && runs[0].complete);
    CHECK(runs[1].low == 41 && runs[1].high == 74 && runs[1].complete);
    CHECK(runs[2].low == 75 && runs[2].high == 107 && runs[2].complete);
    CodeRun chosen;
    CHECK(chosen_run(runs, chosen));
    CHECK(chosen.low == 9 && chosen.high == 40);
}

TEST_CASE(chosen_run_lowest_of_near_widest)
{
    CodeRun chosen;

    // within 2 codes of the widest the lowest wins, in either order of width
    CHECK(chosen_run({run(10, 40), run(52, 84)}, chosen));
    CHECK(chosen.low == 10);
    CHECK(chosen_run({run(10, 42), run(52, 82)}, chosen));
    CHECK(chosen.low == 10);

    // 3 codes narrower loses, in either order
    CHECK(chosen_run({run(10, 39), run(52, 84)}, chosen));
    CHECK(chosen.low == 52);
    CHECK(chosen_run({run(10, 42), run(52, 81)}, chosen));
    CHECK(chosen.low == 10);

    // four equal runs
    CHECK(chosen_run({run(5, 25), run(35, 55), run(65, 85), run(95, 115)}, chosen));
    CHECK(chosen.low == 5);
}

TEST_CASE(chosen_run_at_the_ends)
{
    CodeRun chosen;

    // a run at an end wins only when no complete run comes within 2 codes of it
    CHECK(chosen_run({run(0, 30), run(60, 80)}, chosen));
    CHECK(chosen.low == 0);
    CHECK(chosen_run({run(0, 22), run(60, 80)}, chosen));
    CHECK(chosen.low == 60);
    CHECK(chosen_run({run(10, 30), run(100, 127)}, chosen));
    CHECK(chosen.low == 100);
    CHECK(chosen_run({run(0, 30), run(90, 127)}, chosen));
    CHECK(chosen.low == 90);
    CHECK(chosen_run({run(0, 40), run(90, 127)}, chosen));
    CHECK(chosen.low == 0);
}
