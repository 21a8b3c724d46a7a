#include "synthetic.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace synthetic {

const char* const pattern = "0110100111000101101111001010011000011101101001110010110001111010"
                            "1100100111010001";

std::vector<double> bit_levels(const Nrz& nrz)
{
    if (!nrz.levels.empty())
        return nrz.levels;
    std::vector<double> levels;
    for (char bit : nrz.bits)
        levels.push_back(bit == '1' ? nrz.one_level : nrz.zero_level);
    return levels;
}

robslip::Waveform waveform(const Nrz& nrz)
{
    std::vector<double> levels = bit_levels(nrz);
    robslip::Waveform knots;
    knots.time.push_back(0.0);
    knots.value.push_back(levels.front());

    // jitter alternates sign from one transition to the next
    int transitions = 0;
    for (std::size_t k = 1; k < levels.size(); ++k) {
        if (levels[k] == levels[k - 1])
            continue;
        double shift = (transitions++ % 2 == 0) ? nrz.jitter : -nrz.jitter;
        double boundary = nrz.offset + static_cast<double>(k) * nrz.ui + shift;
        double edge = levels[k] > levels[k - 1] ? nrz.rise : nrz.fall;
        knots.time.push_back(boundary - edge / 2.0);
        knots.value.push_back(levels[k - 1]);
        knots.time.push_back(boundary + edge / 2.0);
        knots.value.push_back(levels[k]);
    }
    knots.time.push_back(nrz.offset + static_cast<double>(levels.size()) * nrz.ui);
    knots.value.push_back(levels.back());
    robslip::check_waveform(knots);

    if (nrz.step <= 0.0)
        return knots;

    robslip::Waveform sampled;
    auto count = static_cast<std::size_t>(std::floor(knots.time.back() / nrz.step));
    for (std::size_t i = 0; i <= count; ++i) {
        double time = static_cast<double>(i) * nrz.step;
        sampled.time.push_back(time);
        sampled.value.push_back(robslip::interpolate(knots, time));
    }
    return sampled;
}

std::string wrdata(const robslip::Waveform& waveform)
{
    std::string text;
    char line[80];
    for (std::size_t i = 0; i < waveform.time.size(); ++i) {
        std::snprintf(line, sizeof line, " %.12e  %.12e\n", waveform.time[i], waveform.value[i]);
        text += line;
    }
    return text;
}

}
