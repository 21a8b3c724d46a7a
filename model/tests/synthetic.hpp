#pragma once

#include "eye.hpp"

#include <string>
#include <vector>

namespace synthetic {

// piecewise-linear NRZ, each edge centred on its bit boundary
struct Nrz {
    std::string bits;
    std::vector<double> levels;
    double one_level = 0.1;
    double zero_level = -0.1;
    double ui = 500e-12;
    double rise = 50e-12;
    double fall = 50e-12;
    double offset = 0.0;
    double jitter = 0.0;
    double step = 1e-12;
};

std::vector<double> bit_levels(const Nrz& nrz);
robslip::Waveform waveform(const Nrz& nrz);
std::string wrdata(const robslip::Waveform& waveform);

extern const char* const pattern;

}
