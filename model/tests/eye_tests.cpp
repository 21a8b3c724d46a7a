#include "check.hpp"
#include "synthetic.hpp"

#include "eye.hpp"

#include <limits>
#include <sstream>

using robslip::EyeResult;
using robslip::EyeSettings;
using robslip::Waveform;

namespace {

constexpr double ui = 500e-12;

EyeSettings window(double from_uis, double to_uis, double threshold = 0.0)
{
    EyeSettings settings;
    settings.ui = ui;
    settings.from = from_uis * ui;
    settings.to = to_uis * ui;
    settings.threshold = threshold;
    return settings;
}

synthetic::Nrz nrz()
{
    synthetic::Nrz signal;
    signal.bits = synthetic::pattern;
    return signal;
}

std::size_t transitions(const std::string& bits, std::size_t first, std::size_t last)
{
    std::size_t count = 0;
    for (std::size_t k = first; k <= last; ++k)
        count += bits[k] != bits[k - 1];
    return count;
}

Waveform parse(const std::string& text, int column = 2)
{
    std::istringstream input(text);
    return robslip::read_wrdata(input, column, "text");
}

}

TEST_CASE(eye_symmetric_nrz)
{
    synthetic::Nrz signal = nrz();
    signal.rise = 60e-12;
    signal.fall = 60e-12;
    EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));

    CHECK_NEAR(eye.height_mv, 200.0, 0.2);
    CHECK_NEAR(eye.width_ui, 1.0, 0.001);
    CHECK_NEAR(eye.center_ui, 0.25, 0.001);
    CHECK(eye.crossings == transitions(signal.bits, 2, 78));
    CHECK(eye.uis == 77);
}

TEST_CASE(eye_unequal_levels_spread_crossings)
{
    // -50 mV to +150 mV with 100 ps edges crosses 0 V at 25 ps from the edge centre
    for (bool ones_larger : {true, false}) {
        synthetic::Nrz signal = nrz();
        signal.rise = 100e-12;
        signal.fall = 100e-12;
        signal.one_level = ones_larger ? 0.15 : 0.05;
        signal.zero_level = ones_larger ? -0.05 : -0.15;
        EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));

        CHECK_NEAR(eye.height_mv, 200.0, 0.2);
        CHECK_NEAR(eye.width_ui, 0.9, 0.001);
        CHECK_NEAR(eye.center_ui, 0.25, 0.001);
        CHECK(eye.crossings == transitions(signal.bits, 2, 78));
    }
}

TEST_CASE(eye_asymmetric_edges_on_knots)
{
    // samples only at the corners, so the crossing time rests on the interpolation alone
    synthetic::Nrz signal = nrz();
    signal.rise = 100e-12;
    signal.fall = 60e-12;
    signal.step = 0.0;

    signal.one_level = 0.15;
    signal.zero_level = -0.05;
    EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));
    CHECK_NEAR(eye.width_ui, 0.92, 1e-6);
    CHECK_NEAR(eye.center_ui, 0.24, 1e-6);
    CHECK_NEAR(eye.height_mv, 200.0, 1e-6);

    signal.one_level = 0.05;
    signal.zero_level = -0.15;
    eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));
    CHECK_NEAR(eye.width_ui, 0.92, 1e-6);
    CHECK_NEAR(eye.center_ui, 0.26, 1e-6);
    CHECK_NEAR(eye.height_mv, 200.0, 1e-6);
}

TEST_CASE(eye_deterministic_jitter)
{
    // at 137 ps the two crossing phases straddle the fold
    for (double offset : {0.0, 137e-12}) {
        synthetic::Nrz signal = nrz();
        signal.rise = 40e-12;
        signal.fall = 40e-12;
        signal.jitter = 25e-12;
        signal.offset = offset;
        EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));

        CHECK_NEAR(eye.width_ui, 1.0 - 2.0 * 25e-12 / ui, 0.001);
        CHECK_NEAR(eye.height_mv, 200.0, 0.2);
        CHECK_NEAR(eye.center_ui, 0.25 + offset / ui, 0.001);
    }
}

TEST_CASE(eye_centre_follows_crossing_phase)
{
    struct Case {
        double offset;
        double center;
    };
    for (Case expected : {Case{137e-12, 0.774}, Case{380e-12, 0.26}}) {
        synthetic::Nrz signal = nrz();
        signal.offset = expected.offset;
        EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(2.0, 76.0));

        CHECK_NEAR(eye.center_ui, expected.center, 0.001);
        CHECK_NEAR(eye.width_ui, 1.0, 0.001);
        CHECK_NEAR(eye.height_mv, 200.0, 0.2);
    }
}

TEST_CASE(eye_height_takes_worst_of_each_side)
{
    // a one after a zero droops by droop_one, a zero after a one by droop_zero
    struct Case {
        double droop_one;
        double droop_zero;
    };
    for (Case droops : {Case{0.040, 0.010}, Case{0.010, 0.040}}) {
        synthetic::Nrz signal = nrz();
        for (std::size_t k = 0; k < signal.bits.size(); ++k) {
            bool one = signal.bits[k] == '1';
            bool changed = k > 0 && signal.bits[k] != signal.bits[k - 1];
            double level = one ? 0.1 : -0.1;
            if (changed)
                level += one ? -droops.droop_one : droops.droop_zero;
            signal.levels.push_back(level);
        }
        EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25));

        CHECK_NEAR(eye.height_mv, 150.0, 0.2);
    }
}

TEST_CASE(eye_threshold_shifts_with_offset_signal)
{
    synthetic::Nrz signal = nrz();
    signal.one_level = 0.3;
    signal.zero_level = 0.1;
    signal.rise = 100e-12;
    signal.fall = 60e-12;
    EyeResult eye = robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25, 0.15));

    CHECK_NEAR(eye.height_mv, 200.0, 0.2);
    CHECK_NEAR(eye.width_ui, 0.92, 0.001);
    CHECK_NEAR(eye.center_ui, 0.24, 0.001);
    CHECK(eye.crossings == transitions(signal.bits, 2, 78));

    CHECK_THROWS(robslip::measure_eye(synthetic::waveform(signal), window(1.25, 78.25)));
}

TEST_CASE(eye_window_limits)
{
    Waveform waveform = synthetic::waveform(nrz());

    EyeResult eye = robslip::measure_eye(waveform, window(10.25, 26.25));
    CHECK(eye.uis == 16);
    CHECK_THROWS(robslip::measure_eye(waveform, window(10.25, 26.2)));
    CHECK_THROWS(robslip::measure_eye(waveform, window(-0.5, 40.0)));
    CHECK_THROWS(robslip::measure_eye(waveform, window(60.0, 81.0)));
    CHECK_THROWS(robslip::measure_eye(waveform, window(40.0, 20.0)));

    EyeSettings no_ui = window(1.25, 78.25);
    no_ui.ui = 0.0;
    CHECK_THROWS(robslip::measure_eye(waveform, no_ui));
}

TEST_CASE(eye_flat_line_fails)
{
    for (double level : {0.05, 0.0, -0.05}) {
        Waveform flat;
        for (int i = 0; i <= 40000; ++i) {
            flat.time.push_back(i * 1e-12);
            flat.value.push_back(level);
        }
        CHECK_THROWS(robslip::measure_eye(flat, window(1.0, 78.0)));
    }
}

TEST_CASE(eye_one_sided_centre_fails)
{
    // short low pulses early in every UI leave the centre high
    Waveform pulses;
    for (int n = 0; n < 40; ++n) {
        double start = n * ui;
        for (auto [time, value] : {std::pair{0.0, 0.1}, {20e-12, -0.1}, {100e-12, -0.1}, {120e-12, 0.1}}) {
            pulses.time.push_back(start + time);
            pulses.value.push_back(value);
        }
    }
    CHECK_THROWS(robslip::measure_eye(pulses, window(1.0, 38.0)));

    for (double& value : pulses.value)
        value = -value;
    CHECK_THROWS(robslip::measure_eye(pulses, window(1.0, 38.0)));
}

TEST_CASE(eye_bad_waveform_fails)
{
    Waveform waveform = synthetic::waveform(nrz());
    std::swap(waveform.time[1000], waveform.time[1001]);
    CHECK_THROWS(robslip::measure_eye(waveform, window(1.25, 78.25)));

    waveform = synthetic::waveform(nrz());
    waveform.value[5000] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(robslip::measure_eye(waveform, window(1.25, 78.25)));

    waveform = synthetic::waveform(nrz());
    waveform.value.pop_back();
    CHECK_THROWS(robslip::measure_eye(waveform, window(1.25, 78.25)));
}

TEST_CASE(wrdata_reads_columns)
{
    std::string text = " 0.000000e+00  1.0e-01  0.000000e+00 -2.5e-02\n"
                       " 1.000000e-12  2.0e-01  1.000000e-12 -3.5e-02\n"
                       "\n"
                       " 2.000000e-12  3.0e-01  2.000000e-12 -4.5e-02\r\n";
    Waveform second = parse(text);
    CHECK(second.time.size() == 3);
    CHECK_NEAR(second.time[2], 2e-12, 1e-24);
    CHECK_NEAR(second.value[1], 0.2, 1e-15);

    Waveform fourth = parse(text, 4);
    CHECK_NEAR(fourth.value[2], -0.045, 1e-15);
    CHECK_NEAR(robslip::interpolate(fourth, 0.5e-12), -0.030, 1e-15);

    CHECK_THROWS(parse(text, 5));
    CHECK_THROWS(parse(text, 1));
}

TEST_CASE(wrdata_rejects_bad_input)
{
    const std::string good = " 0.0e+00  1.0e-01\n 1.0e-12  2.0e-01\n";
    CHECK(parse(good).time.size() == 2);

    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("\n  \n"));
    CHECK_THROWS(parse(" 0.0e+00  1.0e-01\n"));
    CHECK_THROWS(parse("time v(out)\n" + good));
    CHECK_THROWS(parse(good + "simulation interrupted\n"));
    CHECK_THROWS(parse(good + " 2.0e-12  3.0e-01x\n"));
    CHECK_THROWS(parse(good + " 2.0e-12  nan\n"));
    CHECK_THROWS(parse(good + " 2.0e-12  inf\n"));
    CHECK_THROWS(parse(good + " 2.0e-12  1e999\n"));
    CHECK_THROWS(parse(good + " 1.0e-12  3.0e-01\n"));
    CHECK_THROWS(parse(good + " 0.5e-12  3.0e-01\n"));
    CHECK_THROWS(parse(good + " 2.0e-12\n"));
    CHECK_THROWS(parse(good + " 2.0e-12  3.0e-01  4.0e-01\n"));
    CHECK_THROWS(robslip::read_wrdata_file("/nonexistent/robslip/eye.txt", 2));
}
