#include "synthetic_parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace synthetic {

namespace {

std::string joined(const std::vector<double>& values)
{
    std::string text;
    char number[40];
    for (double value : values) {
        std::snprintf(number, sizeof number, " %.9e", value);
        text += number;
    }
    return text;
}

std::string joined_exact(const std::vector<double>& values)
{
    std::string text;
    char number[40];
    for (double value : values) {
        std::snprintf(number, sizeof number, " %.17g", value);
        text += number;
    }
    return text;
}

double ramp(double time, double edge)
{
    return std::clamp(time / edge, 0.0, 1.0);
}

}

ParameterSettings lane_settings()
{
    ParameterSettings settings;
    settings.pulse_edge = 200e-12;
    settings.pulse_tail = 0.04;
    settings.pulse_tail_tau = 300e-12;
    return settings;
}

std::vector<double> pulse(const ParameterSettings& s, double step, std::size_t count)
{
    // trapezoid one UI wide after a pure delay, with an optional first-order tail
    std::vector<double> values;
    for (std::size_t k = 0; k < count; ++k) {
        double t = static_cast<double>(k) * step - s.pulse_delay + s.pulse_edge / 2.0;
        double value = s.pulse_height * (ramp(t, s.pulse_edge) - ramp(t - s.ui, s.pulse_edge));
        double after = t - s.ui - s.pulse_edge;
        if (s.pulse_tail != 0.0 && after > 0.0)
            value += s.pulse_tail * std::exp(-after / s.pulse_tail_tau);
        values.push_back(value);
    }
    return values;
}

std::string parameter_file(const ParameterSettings& s)
{
    const double pulse_step = 5e-12;
    const std::size_t pulse_count = static_cast<std::size_t>(std::lround(14 * s.ui / pulse_step));
    const double crosstalk_step = 5e-12;
    const std::size_t crosstalk_count = static_cast<std::size_t>(std::lround(2 * s.ui / crosstalk_step));

    std::vector<double> crosstalk;
    for (std::size_t k = 0; k < crosstalk_count; ++k)
        crosstalk.push_back(s.crosstalk * std::sin(2 * M_PI * static_cast<double>(k) / crosstalk_count));
    std::vector<double> rising, falling;
    for (int code = 0; code < 128; ++code) {
        rising.push_back(code * s.code_step);
        falling.push_back(code * s.code_step * 1.01);
    }

    const double vref = 0.1125;
    struct Line {
        std::string key;
        std::string value;
    };
    char number[64];
    auto text = [&](double value) {
        std::snprintf(number, sizeof number, "%.9e", value);
        return std::string(number);
    };
    std::vector<Line> lines = {
        {"corner", "synthetic"},
        {"vdd_v", "1.8"},
        {"vddq_v", "0.5"},
        {"temp_c", "27"},
        {"ui_s", text(s.ui)},
        {"start_s", "1e-9"},
        {"level_zero_v", text(s.level_zero)},
        {"pulse_step_s", text(pulse_step)},
        {"pulse_start_s", "0"},
        {"pulse_v", joined(pulse(s, pulse_step, pulse_count))},
        {"crosstalk_step_s", text(crosstalk_step)},
        {"crosstalk_v", joined(crosstalk)},
        {"midswing_v", text(vref + s.level_zero + s.pulse_height / 2)},
        {"vref_v", text(vref)},
        {"vref_error_v", text(-s.level_zero - s.pulse_height / 2)},
        {"clock_rise_delay_s", text(s.rise_delay)},
        {"clock_fall_delay_s", text(s.fall_delay)},
        {"duty_cycle_error_pct", text(100 * (s.fall_delay - s.rise_delay) / (2 * s.ui))},
        {"code_delay_s", joined(rising)},
        {"code_delay_fall_s", joined(falling)},
        {"slicer_aperture_s", text(s.aperture)},
        {"slicer_offset_v", "0"},
        {"slicer_clk_to_q_s", "1.0e-10"},
        {"slicer_clk_to_q_small_s", "2.0e-10"},
        {"slicer_resolution_v", text(s.resolution)},
        {"tree_strobe_s", text(s.tree_strobe)},
        {"tree_strobe_edge", std::to_string(s.tree_strobe_edge)},
        {"skip_latency_s", text(s.skip_latency)},
        {"skip_slip_ui", "2.0"},
        {"tree_latency_s", "3.0e-9"},
    };

    // a drift table straight in temperature and supply, its slopes straight in the code
    const std::vector<int> drift_codes = {0, 32, 64, 96, 127};
    const std::vector<double> drift_temps = {-40.0, -7.0, 27.0, 66.0, 105.0};
    const std::vector<double> drift_vdds = {1.71, 1.80, 1.89};
    lines.push_back({"drift_codes", "0 32 64 96 127"});
    lines.push_back({"drift_temps_c", joined_exact(drift_temps)});
    lines.push_back({"drift_vdds_v", joined_exact(drift_vdds)});
    for (int code : drift_codes) {
        double share = code / 127.0;
        double per_c = s.drift_temp_code0 + share * (s.drift_temp_code127 - s.drift_temp_code0);
        double per_v = s.drift_vdd_code0 + share * (s.drift_vdd_code127 - s.drift_vdd_code0);
        std::vector<double> delays;
        for (double temp : drift_temps)
            for (double vdd : drift_vdds)
                delays.push_back(s.rise_delay + code * s.code_step + (temp - 27.0) * per_c + (vdd - 1.8) * per_v);
        lines.push_back({"drift_delay_code" + std::to_string(code) + "_s", joined_exact(delays)});
    }

    std::string file = "# generated by the model tests, synthetic corner\n";
    for (const auto& line : lines)
        if (std::find(s.drop.begin(), s.drop.end(), line.key) == s.drop.end())
            file += line.key + " = " + line.value + "\n";
    for (const auto& line : s.extra_lines)
        file += line + "\n";
    return file;
}

}
