#pragma once

#include "parameters.hpp"

#include <cmath>
#include <cstdint>
#include <vector>

namespace robslip {

// bits as launched by one die's serialiser: bit i starts at origin + i * ui at the source
struct BitStream {
    double origin = 0.0;
    double ui = 0.0;
    std::vector<std::uint8_t> bits;

    double launch(long index) const { return origin + static_cast<double>(index) * ui; }
    std::uint8_t bit(long index) const
    {
        return index >= 0 && index < static_cast<long>(bits.size()) ? bits[index] : 0;
    }
    void set(long index, std::uint8_t value);
};

// slicer input pad_d - vref of one lane
class SlicerInput {
public:
    SlicerInput(const Parameters& parameters, double vddq_tx, double vddq_rx);

    double value(double time, const BitStream& stream, bool clock_running) const;
    double isi(double time, const BitStream& stream) const;
    double crosstalk(double time, const BitStream& stream) const;

    double level_zero() const { return level_zero_; }
    double tx_scale() const { return tx_scale_; }
    double pulse_span() const { return pulse_span_; }

private:
    const Parameters& p_;
    double tx_scale_;
    double level_zero_;
    double pulse_span_;
};

// ck edge timing at the slicers of the receiving die
class ClockPath {
public:
    explicit ClockPath(const Parameters& parameters, double code_scale = 1.0);

    double code_delay(bool rising, int code) const;
    double delay(bool rising, int code) const;
    // the drift table's interpolated delay at (temp_c, vdd_v) less that at the parameter file's own
    // temp_c and vdd_v; outside the table's grid it throws std::out_of_range
    double drift(int code, double temp_c, double vdd_v) const;

private:
    const Parameters& p_;
    double code_scale_;
    mutable std::vector<double> reference_s_ = std::vector<double>(code_count, std::nan(""));
    mutable std::vector<double> drift_s_ = std::vector<double>(code_count, std::nan(""));
    mutable double last_temp_c_ = std::nan("");
    mutable double last_vdd_v_ = std::nan("");
};

bool rising_edge(long edge);
int checked_code(int code);

}
