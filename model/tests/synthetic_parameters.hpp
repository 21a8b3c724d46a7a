#pragma once

#include <string>
#include <vector>

namespace synthetic {

// a parameter file with a known pulse, known delays and a known tree
struct ParameterSettings {
    double ui = 500e-12;
    double level_zero = -0.1125;
    double pulse_height = 0.225;
    double pulse_delay = 100e-12;
    double pulse_edge = 100e-12;
    double pulse_tail = 0.0;
    double pulse_tail_tau = 400e-12;
    double crosstalk = 0.004;
    double rise_delay = 1.9e-9;
    double fall_delay = 1.905e-9;
    double code_step = 15e-12;
    double aperture = 20e-12;
    double resolution = 2e-3;
    double tree_strobe = 21.2e-9;
    int tree_strobe_edge = 28;
    double skip_latency = 6e-9;
    double drift_temp_code0 = 1.0e-12;
    double drift_temp_code127 = 2.0e-12;
    double drift_vdd_code0 = -200e-12;
    double drift_vdd_code127 = -400e-12;
    std::vector<std::string> drop;
    std::vector<std::string> extra_lines;
};

// slower edges and a tail, so the eye is less than a UI wide
ParameterSettings lane_settings();

std::vector<double> pulse(const ParameterSettings& settings, double step, std::size_t count);
std::string parameter_file(const ParameterSettings& settings = ParameterSettings());

}
