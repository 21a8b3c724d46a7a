#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "parameters.hpp"

#include <sstream>

using robslip::Parameters;

namespace {

Parameters parse(const std::string& text)
{
    std::istringstream input(text);
    return robslip::read_parameters(input, "text");
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw check::Failure("'" + from + "' not in the file");
    return text.replace(at, from.size(), to);
}

}

TEST_CASE(parameters_read_every_key)
{
    Parameters p = parse(synthetic::parameter_file());
    CHECK(p.corner == "synthetic");
    CHECK_NEAR(p.ui_s, 500e-12, 1e-20);
    CHECK_NEAR(p.start_s, 1e-9, 1e-20);
    CHECK_NEAR(p.level_zero_v, -0.1125, 1e-12);
    CHECK(p.pulse_v.size() == 1400);
    CHECK(p.crosstalk_v.size() == 200);
    CHECK(p.code_delay_s.size() == 128);
    CHECK_NEAR(p.code_delay_s[100], 1.5e-9, 1e-18);
    CHECK_NEAR(p.code_delay_fall_s[100], 1.515e-9, 1e-18);
    CHECK_NEAR(p.clock_fall_delay_s - p.clock_rise_delay_s, 5e-12, 1e-18);
    CHECK(p.tree_strobe_edge == 28);
    CHECK_NEAR(p.tree_strobe_s, 21.2e-9, 1e-18);
    CHECK(p.drift_table.codes.size() == 5 && p.drift_table.temps_c.size() == 5 && p.drift_table.vdds_v.size() == 3);
    CHECK_NEAR(p.drift_table.delay_s[4][14], 1.9e-9 + 127 * 15e-12 + 78 * 2e-12 + 0.09 * -400e-12, 1e-18);
    CHECK_NEAR(p.slicer_resolution_v, 2e-3, 1e-15);
}

TEST_CASE(parameters_comments_and_blank_lines)
{
    std::string text = synthetic::parameter_file();
    text = replaced(text, "temp_c = 27\n", "\n  # a comment line\ntemp_c = 27   # trailing comment\n\n");
    CHECK_NEAR(parse(text).temp_c, 27.0, 0.0);
}

TEST_CASE(parameters_missing_key_fails)
{
    for (const char* key :
         {"vref_error_v", "tree_strobe_edge", "pulse_v", "corner", "skip_latency_s", "slicer_resolution_v"}) {
        synthetic::ParameterSettings settings;
        settings.drop = {key};
        CHECK_THROWS(parse(synthetic::parameter_file(settings)));
    }
}

TEST_CASE(parameters_duplicate_key_fails)
{
    synthetic::ParameterSettings settings;
    settings.extra_lines = {"slicer_offset_v = 0.001"};
    CHECK_THROWS(parse(synthetic::parameter_file(settings)));
}

TEST_CASE(parameters_garbled_values_fail)
{
    std::string good = synthetic::parameter_file();
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "temp_c = 27C")));
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "temp_c = nan")));
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "temp_c =")));
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "temp_c = 27 28")));
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "temp_c 27")));
    CHECK_THROWS(parse(replaced(good, "temp_c = 27", "Temp-c = 27")));
    CHECK_THROWS(parse(replaced(good, "tree_strobe_edge = 28", "tree_strobe_edge = 28.5")));
    CHECK_THROWS(parse(replaced(good, "code_delay_s = 0", "code_delay_s = 1e-12")));
    CHECK_THROWS(parse(replaced(good, "code_delay_s = ", "code_delay_s = 0 ")));
    CHECK_THROWS(parse(replaced(good, "skip_slip_ui = 2.0", "skip_slip_ui = 1.5")));
    CHECK_THROWS(parse(replaced(good, "skip_slip_ui = 2.0", "skip_slip_ui = 5.0")));
    CHECK_THROWS(parse(replaced(good, "skip_slip_ui = 2.0", "skip_slip_ui = -1.0")));
    CHECK_THROWS(parse(replaced(good, "slicer_resolution_v = 2", "slicer_resolution_v = -2")));
    CHECK_THROWS(parse(replaced(good, "slicer_resolution_v = 2.000000000e-03", "slicer_resolution_v = 0")));
    CHECK_THROWS(parse(replaced(good, "# generated", "generated")));
    CHECK_THROWS(parse(""));
}

TEST_CASE(parameters_slip_in_whole_ui)
{
    // a skip circuit that slips by another whole number of UI is modelled as it is
    std::string good = synthetic::parameter_file();
    CHECK_NEAR(parse(replaced(good, "skip_slip_ui = 2.0", "skip_slip_ui = 0.02")).skip_slip_ui, 0.02, 1e-12);
    CHECK_NEAR(parse(replaced(good, "skip_slip_ui = 2.0", "skip_slip_ui = 3.9")).skip_slip_ui, 3.9, 1e-12);
}

TEST_CASE(parameters_short_pulse_fails)
{
    std::string good = synthetic::parameter_file();
    CHECK_THROWS(parse(replaced(good, "pulse_step_s = 5.000000000e-12", "pulse_step_s = 4.000000000e-12")));
    CHECK_THROWS(parse(replaced(good, "pulse_step_s = 5.000000000e-12", "pulse_step_s = 6.000000000e-12")));
    CHECK_THROWS(parse(replaced(good, "crosstalk_step_s = 5.000000000e-12", "crosstalk_step_s = 4.000000000e-12")));
}

TEST_CASE(parameters_file_missing_fails)
{
    CHECK_THROWS(robslip::read_parameters_file("/nonexistent/params_typical.txt"));
}
