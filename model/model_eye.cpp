#include "model_eye.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace robslip {

namespace {

double wrapped(double phase)
{
    return phase - std::floor(phase + 0.5);
}

}

Waveform superposition(const SlicerInput& input, const BitStream& stream, double from, double to,
                       double step)
{
    if (!(step > 0.0) || !(to > from))
        throw std::invalid_argument("superposition needs a positive step and a window");
    Waveform waveform;
    auto count = static_cast<std::size_t>(std::floor((to - from) / step + 1e-9)) + 1;
    waveform.time.reserve(count);
    waveform.value.reserve(count);
    for (std::size_t k = 0; k < count; ++k) {
        double time = from + static_cast<double>(k) * step;
        waveform.time.push_back(time);
        waveform.value.push_back(input.value(time, stream, true));
    }
    return waveform;
}

ModelEye model_eye(const Parameters& parameters, const SlicerInput& input, const ClockPath& path,
                   int code, double shift_s)
{
    const double ui = parameters.ui_s;
    constexpr long lead_uis = 16;
    constexpr long measured_uis = 2 * prbs7_period;

    BitStream stream;
    stream.origin = parameters.start_s;
    stream.ui = ui;
    long tail = static_cast<long>(std::ceil(input.pulse_span() / ui)) + 2;
    stream.bits = prbs7_bits(prbs7_reference_seed, lead_uis + measured_uis + tail);

    ModelEye result;
    result.from = stream.launch(lead_uis);
    result.to = stream.launch(lead_uis + measured_uis);
    Waveform waveform = superposition(input, stream, result.from, result.to, model_eye_step_s);

    EyeSettings settings;
    settings.ui = ui;
    settings.from = result.from;
    settings.to = result.to;
    result.eye = measure_eye(waveform, settings);

    // sampling instants against the eye centre, edges of both kinds
    std::complex<double> sum[2];
    for (long edge = lead_uis; edge < lead_uis + measured_uis; ++edge) {
        bool rising = rising_edge(edge);
        double sample = stream.launch(edge) + path.delay(rising, code) + shift_s
                        + parameters.slicer_aperture_s;
        double turns = (sample - result.from) / ui;
        sum[rising ? 1 : 0] += std::polar(1.0, 2.0 * M_PI * turns);
    }
    double fall = std::arg(sum[0]) / (2.0 * M_PI);
    double rise = std::arg(sum[1]) / (2.0 * M_PI);
    double both = std::arg(sum[0] + sum[1]) / (2.0 * M_PI);
    result.sample_offset_rise_ui = wrapped(rise - result.eye.center_ui);
    result.sample_offset_fall_ui = wrapped(fall - result.eye.center_ui);
    result.sample_offset_ui = wrapped(both - result.eye.center_ui);
    return result;
}

std::vector<int> passing_codes(const Parameters& parameters, const SlicerInput& input,
                               const ClockPath& path, std::uint16_t training_word, int framing, double shift_s,
                               double extra_offset_v)
{
    const double ui = parameters.ui_s;
    constexpr long first_edge = 64;
    constexpr long edges = 64;

    BitStream stream;
    stream.origin = parameters.start_s;
    stream.ui = ui;
    long last_bit = first_edge + edges + static_cast<long>(std::ceil(input.pulse_span() / ui)) + 64;
    for (long i = 0; i < last_bit; ++i)
        stream.bits.push_back((training_word >> ((i + 16 - framing % 16) % 16)) & 1u);

    std::vector<int> passing(code_count, failing_code);
    for (int code = 0; code < code_count; ++code) {
        std::vector<int> decided;
        for (long edge = first_edge; edge < first_edge + edges; ++edge) {
            bool rising = rising_edge(edge);
            double sample = stream.launch(edge) + path.delay(rising, code) + shift_s
                            + parameters.slicer_aperture_s;
            double v = input.value(sample, stream, true);
            decided.push_back(v - parameters.slicer_offset_v - extra_offset_v > 0.0);
        }
        for (int rotation = 0; rotation < 16 && passing[code] == failing_code; ++rotation) {
            bool all = true;
            for (long k = 0; k < edges && all; ++k)
                all = decided[k] == static_cast<int>((training_word >> ((rotation + k) % 16)) & 1u);
            if (all)
                passing[code] = rotation;
        }
    }
    return passing;
}

std::vector<CodeRun> code_runs(const std::vector<int>& rotations)
{
    std::vector<CodeRun> runs;
    int count = static_cast<int>(rotations.size());
    for (int code = 0; code < count; ++code) {
        if (rotations[code] == failing_code || (code > 0 && rotations[code - 1] == rotations[code]))
            continue;
        CodeRun run;
        run.low = code;
        run.high = code;
        while (run.high + 1 < count && rotations[run.high + 1] == rotations[code])
            ++run.high;
        run.complete = run.low > 0 && run.high < count - 1;
        runs.push_back(run);
    }
    return runs;
}

bool chosen_run(const std::vector<CodeRun>& runs, CodeRun& chosen)
{
    if (runs.empty())
        return false;
    int widest = 0;
    for (const auto& run : runs)
        widest = std::max(widest, run.width());

    // runs are in increasing code order, so the first that qualifies is the lowest
    for (const auto& run : runs)
        if (run.complete && run.width() + 2 >= widest) {
            chosen = run;
            return true;
        }
    for (const auto& run : runs)
        if (run.width() == widest) {
            chosen = run;
            return true;
        }
    return false;
}

}
