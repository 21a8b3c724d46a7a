#pragma once

#include "drift.hpp"

#include <istream>
#include <string>
#include <vector>

namespace robslip {

constexpr int code_count = 128;

struct Parameters {
    std::string corner;
    double vdd_v = 0.0;
    double vddq_v = 0.0;
    double temp_c = 0.0;
    double ui_s = 0.0;
    double start_s = 0.0;

    double level_zero_v = 0.0;
    double pulse_step_s = 0.0;
    double pulse_start_s = 0.0;
    std::vector<double> pulse_v;
    double crosstalk_step_s = 0.0;
    std::vector<double> crosstalk_v;
    double midswing_v = 0.0;
    double vref_v = 0.0;
    double vref_error_v = 0.0;

    double clock_rise_delay_s = 0.0;
    double clock_fall_delay_s = 0.0;
    double duty_cycle_error_pct = 0.0;
    std::vector<double> code_delay_s;
    std::vector<double> code_delay_fall_s;
    DriftTable drift_table;

    double slicer_aperture_s = 0.0;
    double slicer_offset_v = 0.0;
    double slicer_clk_to_q_s = 0.0;
    double slicer_clk_to_q_small_s = 0.0;
    double slicer_resolution_v = 0.0;

    double tree_strobe_s = 0.0;
    int tree_strobe_edge = 0;
    double skip_latency_s = 0.0;
    double skip_slip_ui = 0.0;
    double tree_latency_s = 0.0;
};

Parameters read_parameters(std::istream& input, const std::string& source);
Parameters read_parameters_file(const std::string& path);

// the drift table's keys alone, as make drift writes them
DriftTable read_drift_table(std::istream& input, const std::string& source);
DriftTable read_drift_table_file(const std::string& path);

}
