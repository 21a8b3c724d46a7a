#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace robslip {

void BitStream::set(long index, std::uint8_t value)
{
    if (index < 0)
        return;
    if (index >= static_cast<long>(bits.size()))
        bits.resize(index + 1, 0);
    bits[index] = value;
}

SlicerInput::SlicerInput(const Parameters& parameters, double vddq_tx, double vddq_rx) : p_(parameters)
{
    if (!(vddq_tx > 0.0) || !(vddq_rx > 0.0))
        throw std::invalid_argument("vddq must be positive");

    // pad levels follow the sending die's rail, vref the receiving die's
    tx_scale_ = vddq_tx / p_.vddq_v;
    double rx_scale = vddq_rx / p_.vddq_v;
    double pad_zero = p_.level_zero_v + p_.vref_v;
    level_zero_ = pad_zero * tx_scale_ - p_.vref_v * rx_scale;
    pulse_span_ = static_cast<double>(p_.pulse_v.size() - 1) * p_.pulse_step_s;
}

double SlicerInput::isi(double time, const BitStream& stream) const
{
    // bits whose pulse covers this time
    double from = (time - stream.origin - p_.pulse_start_s - pulse_span_) / stream.ui;
    double to = (time - stream.origin - p_.pulse_start_s) / stream.ui;
    long first = std::max(0L, static_cast<long>(std::ceil(from)));
    long last = std::min(static_cast<long>(stream.bits.size()) - 1, static_cast<long>(std::floor(to)));

    double sum = 0.0;
    for (long i = first; i <= last; ++i) {
        if (!stream.bits[i])
            continue;
        double position = (time - stream.launch(i) - p_.pulse_start_s) / p_.pulse_step_s;
        auto lower = static_cast<std::size_t>(position);
        if (lower + 1 >= p_.pulse_v.size()) {
            sum += p_.pulse_v.back();
            continue;
        }
        double fraction = position - static_cast<double>(lower);
        sum += p_.pulse_v[lower] + fraction * (p_.pulse_v[lower + 1] - p_.pulse_v[lower]);
    }
    return sum * tx_scale_;
}

double SlicerInput::crosstalk(double time, const BitStream& stream) const
{
    // sample 0 of crosstalk_v is at a rising source edge (edge 1)
    double period = 2.0 * stream.ui;
    double phase = std::fmod(time - stream.launch(1), period);
    if (phase < 0.0)
        phase += period;
    double position = phase / period * 2.0 * p_.ui_s / p_.crosstalk_step_s;
    std::size_t count = p_.crosstalk_v.size();
    auto lower = static_cast<std::size_t>(position) % count;
    std::size_t upper = (lower + 1) % count;
    double fraction = position - std::floor(position);
    return (p_.crosstalk_v[lower] + fraction * (p_.crosstalk_v[upper] - p_.crosstalk_v[lower])) * tx_scale_;
}

double SlicerInput::value(double time, const BitStream& stream, bool clock_running) const
{
    double v = level_zero_ + isi(time, stream);
    if (clock_running)
        v += crosstalk(time, stream);
    return v;
}

ClockPath::ClockPath(const Parameters& parameters, double code_scale)
    : p_(parameters), code_scale_(code_scale)
{
    if (!(code_scale > 0.0))
        throw std::invalid_argument("code delay scale must be positive");
}

int checked_code(int code)
{
    if (code < 0 || code >= code_count)
        throw std::out_of_range("deskew code " + std::to_string(code) + " outside 0 to 127");
    return code;
}

double ClockPath::code_delay(bool rising, int code) const
{
    const auto& table = rising ? p_.code_delay_s : p_.code_delay_fall_s;
    return table[checked_code(code)] * code_scale_;
}

double ClockPath::delay(bool rising, int code) const
{
    return (rising ? p_.clock_rise_delay_s : p_.clock_fall_delay_s) + code_delay(rising, code);
}

double ClockPath::drift(int code, double temp_c, double vdd_v) const
{
    // a lane's conditions change slowly against its clock, so the answers at the last conditions
    // are kept for every code
    if (temp_c != last_temp_c_ || vdd_v != last_vdd_v_) {
        std::fill(drift_s_.begin(), drift_s_.end(), std::nan(""));
        last_temp_c_ = temp_c;
        last_vdd_v_ = vdd_v;
    }
    double& drift = drift_s_[checked_code(code)];
    if (std::isnan(drift)) {
        const DriftTable& table = p_.drift_table;
        double& reference = reference_s_[code];
        if (std::isnan(reference))
            reference = table_delay(table, code, p_.temp_c, p_.vdd_v);
        drift = table_delay(table, code, temp_c, vdd_v) - reference;
    }
    return drift;
}

bool rising_edge(long edge)
{
    return edge % 2 != 0;
}

}
