#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace robslip {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// columns are counted from 1, and column 1 is the time
Waveform read_wrdata(std::istream& input, int column, const std::string& source);
Waveform read_wrdata_file(const std::string& path, int column);

void check_waveform(const Waveform& waveform);
double interpolate(const Waveform& waveform, double time);

constexpr double minimum_eye_window_uis = 16.0;

struct EyeSettings {
    double ui = 0.0;
    double from = 0.0;
    double to = 0.0;
    double threshold = 0.0;
};

struct EyeResult {
    double height_mv = 0.0;
    double width_ui = 0.0;
    double center_ui = 0.0;
    std::size_t crossings = 0;
    std::size_t uis = 0;
};

std::vector<double> threshold_crossings(const Waveform& waveform, double threshold,
                                        double from, double to);
EyeResult measure_eye(const Waveform& waveform, const EyeSettings& settings);

}
