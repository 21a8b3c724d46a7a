#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "margin.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace robslip;

namespace {

constexpr double ps = 1e-12;

// Q(x) = 4e-12, the single edge's share of 1e-12 at a transition density of 0.5
constexpr double q_at_1e12 = 6.838551;

Parameters parameters(const synthetic::ParameterSettings& settings)
{
    std::istringstream input(synthetic::parameter_file(settings));
    return read_parameters(input, "synthetic");
}

// a clean trapezoid 200 mV high about a mid-level of `middle`, with no crosstalk
synthetic::ParameterSettings trapezoid(double middle)
{
    synthetic::ParameterSettings settings;
    settings.crosstalk = 0.0;
    settings.pulse_height = 0.2;
    settings.level_zero = -0.1 + middle;
    return settings;
}

MarginSettings complete(int code)
{
    MarginSettings settings;
    settings.code = code;
    settings.clock_jitter_rms_s = 1 * ps;
    settings.slicer_offset_3sigma_v = 0.03;
    settings.duty_mismatch_3sigma_pct = 0.0;
    settings.slicer_resolution_v = 2e-3;
    settings.rails_apart = 0.0;
    settings.vddq_noise_pp_v = 0.0;
    return settings;
}

SlicerEye eye(double left, double right)
{
    SlicerEye result;
    result.left_s = left;
    result.right_s = right;
    result.open = true;
    return result;
}

double margin_of(const SlicerEye& slicer, double bounded, double sigma, double sample)
{
    return margin_at(target_points(bathtub(slicer, bounded, sigma, 0.5), 1e-12), sample);
}

EyeCase eye_case(bool rising, Direction direction, double left, double right)
{
    EyeCase result;
    result.rising = rising;
    result.direction = direction;
    result.eye = eye(left, right);
    return result;
}

JitterTerms jitter(double bounded, double rms)
{
    JitterTerms terms;
    terms.supply_pp_s = bounded;
    terms.clock_rms_s = rms;
    return terms;
}

}

TEST_CASE(margin_q_function)
{
    CHECK_NEAR(q_function(0.0), 0.5, 1e-15);
    CHECK_NEAR(q_function(2.0), 0.0227501319, 1e-9);
    CHECK_NEAR(q_inverse(4e-12), q_at_1e12, 1e-5);
    CHECK_NEAR(log_q_function(5.0), std::log(q_function(5.0)), 1e-9);
    CHECK_NEAR(log_q_function(30.0), std::log(q_function(30.0)), 1e-6);
    CHECK(std::isfinite(log_q_function(60.0)));
}

TEST_CASE(margin_known_eye_and_jitter)
{
    // 400 ps of eye, 40 ps of bounded jitter and 2 ps rms: the 1e-12 points are 13.68 ps inside
    // the bounded edges at -180 and 180 ps
    Bathtub tub = bathtub(eye(-200 * ps, 200 * ps), 40 * ps, 2 * ps, 0.5);
    CHECK_NEAR(tub.left_s, -180 * ps, 1e-16);
    CHECK_NEAR(tub.right_s, 180 * ps, 1e-16);
    CHECK_NEAR(tub.ber(-176 * ps), 0.25 * q_function(2.0), 1e-12);
    CHECK_NEAR(tub.ber(176 * ps), 0.25 * q_function(2.0), 1e-12);

    TargetPoints points = target_points(tub, 1e-12);
    CHECK(points.open);
    CHECK_NEAR(points.left_s, (-180 + 2 * q_at_1e12) * ps, 0.01 * ps);
    CHECK_NEAR(points.right_s, (180 - 2 * q_at_1e12) * ps, 0.01 * ps);
    CHECK_NEAR(tub.ber(points.left_s), 1e-12, 1e-16);
    CHECK_NEAR(margin_at(points, 0.0), 2 * (180 - 2 * q_at_1e12) * ps, 0.02 * ps);
}

TEST_CASE(margin_sampler_off_centre_gives_less)
{
    double centred = margin_of(eye(-200 * ps, 200 * ps), 40 * ps, 2 * ps, 0.0);
    CHECK_NEAR(margin_of(eye(-200 * ps, 200 * ps), 40 * ps, 2 * ps, 30 * ps), centred - 60 * ps, 0.02 * ps);
    CHECK_NEAR(margin_of(eye(-200 * ps, 200 * ps), 40 * ps, 2 * ps, -30 * ps), centred - 60 * ps, 0.02 * ps);

    // beyond a target point the margin is negative
    CHECK(margin_of(eye(-200 * ps, 200 * ps), 40 * ps, 2 * ps, 170 * ps) < 0.0);
}

TEST_CASE(margin_nearer_edge_in_both_orders)
{
    double expected = 2 * (150 - 20 - 2 * q_at_1e12) * ps;
    CHECK_NEAR(margin_of(eye(-150 * ps, 250 * ps), 40 * ps, 2 * ps, 0.0), expected, 0.02 * ps);
    CHECK_NEAR(margin_of(eye(-250 * ps, 150 * ps), 40 * ps, 2 * ps, 0.0), expected, 0.02 * ps);

    TargetPoints points = target_points(bathtub(eye(-150 * ps, 250 * ps), 40 * ps, 2 * ps, 0.5), 1e-12);
    CHECK_NEAR(points.left_s, (-130 + 2 * q_at_1e12) * ps, 0.01 * ps);
    CHECK_NEAR(points.right_s, (230 - 2 * q_at_1e12) * ps, 0.01 * ps);
}

TEST_CASE(margin_closed_eye)
{
    // 100 ps of eye less 90 ps of bounded jitter leaves 10 ps, under the 27 ps that 1e-12 needs at 2 ps
    TargetPoints points = target_points(bathtub(eye(-50 * ps, 50 * ps), 90 * ps, 2 * ps, 0.5), 1e-12);
    CHECK(!points.open);
    CHECK_NEAR(margin_at(points, 0.0), 0.0, 1e-18);
    CHECK_NEAR(margin_at(points, 10 * ps), -20 * ps, 1e-18);
}

TEST_CASE(margin_worse_slicer_in_both_orders)
{
    double narrow = 2 * (150 - 20 - 2 * q_at_1e12) * ps;
    std::vector<EyeCase> first = {eye_case(true, Direction::up, -150 * ps, 250 * ps),
                                  eye_case(false, Direction::up, -200 * ps, 200 * ps)};
    LinkMargin a = link_margin(first, jitter(40 * ps, 2 * ps), 0.0, 0.5, 1e-12);
    CHECK(a.cases[a.worst].source->rising);
    CHECK_NEAR(a.margin_s(), narrow, 0.02 * ps);

    std::vector<EyeCase> second = {eye_case(true, Direction::up, -200 * ps, 200 * ps),
                                   eye_case(false, Direction::up, -250 * ps, 150 * ps)};
    LinkMargin b = link_margin(second, jitter(40 * ps, 2 * ps), 0.0, 0.5, 1e-12);
    CHECK(!b.cases[b.worst].source->rising);
    CHECK_NEAR(b.margin_s(), narrow, 0.02 * ps);

    // each slicer's own worse direction, in both orders
    std::vector<EyeCase> four = {eye_case(true, Direction::up, -200 * ps, 200 * ps),
                                 eye_case(false, Direction::up, -160 * ps, 200 * ps),
                                 eye_case(true, Direction::down, -180 * ps, 200 * ps),
                                 eye_case(false, Direction::down, -200 * ps, 200 * ps)};
    LinkMargin c = link_margin(four, jitter(40 * ps, 2 * ps), 0.0, 0.5, 1e-12);
    CHECK(c.cases[worse_direction(c, true)].source->direction == Direction::down);
    CHECK(c.cases[worse_direction(c, false)].source->direction == Direction::up);
    CHECK(!c.cases[c.worst].source->rising);
}

TEST_CASE(margin_eye_of_a_trapezoid)
{
    // rising samples at code 62 sit at the centre of a 500 ps bit whose 100 ps edges are centred on its
    // boundaries; a threshold x above the mid-level and a band r narrow each side by E (|x| + r) / H
    Parameters p = parameters(trapezoid(0.0));
    SlicerInput input(p, p.vddq_v, p.vddq_v);
    ClockPath path(p);
    SlicerEye middle = slicer_eye(p, input, path, 62, true, 0.0, 0.0);
    CHECK(middle.open);
    CHECK_NEAR(middle.left_s, -250 * ps, 0.01 * ps);
    CHECK_NEAR(middle.right_s, 250 * ps, 0.01 * ps);

    SlicerEye moved = slicer_eye(p, input, path, 62, true, 0.04, 0.002);
    CHECK_NEAR(moved.left_s, (-250 + 100 * 0.042 / 0.2) * ps, 0.01 * ps);
    CHECK_NEAR(moved.right_s, (250 - 100 * 0.042 / 0.2) * ps, 0.01 * ps);

    // the falling slicer samples 5 ps and 1% of the code delay later, from its own delays
    double late = 5 * ps + 0.01 * 62 * 15 * ps;
    SlicerEye falling = slicer_eye(p, input, path, 62, false, -0.04, 0.002);
    CHECK_NEAR(falling.left_s, (-250 + 21) * ps - late, 0.01 * ps);
    CHECK_NEAR(falling.right_s, (250 - 21) * ps - late, 0.01 * ps);

    // 16 codes later the trained instant lies 11 ps past the eye, which is still found, wholly to one side
    SlicerEye aside = slicer_eye(p, input, path, 62 + 16, true, 0.04, 0.002);
    CHECK(aside.open);
    CHECK_NEAR(aside.left_s, (-250 + 21 - 240) * ps, 0.01 * ps);
    CHECK_NEAR(aside.right_s, (250 - 21 - 240) * ps, 0.01 * ps);
}

TEST_CASE(margin_threshold_worse_direction_in_both_orders)
{
    // with the signal's mid-level 10 mV above the slicer's zero, moving the threshold down by 30 mV
    // takes it 40 mV from the middle and up only 20 mV; 10 mV below, the other way round
    for (double middle : {0.01, -0.01}) {
        Parameters p = parameters(trapezoid(middle));
        MarginSettings settings = complete(62);
        std::vector<EyeCase> eyes = margin_eyes(p, settings);
        CHECK(eyes.size() == 4);
        LinkMargin margin = link_margin(eyes, jitter_terms(p, settings, 0.0), 0.0, 0.5, 1e-12);
        const EyeCase& worse = *margin.cases[worse_direction(margin, true)].source;
        CHECK(worse.direction == (middle > 0 ? Direction::down : Direction::up));
        double narrowing = 100 * (0.04 + 0.002) / 0.2;
        CHECK_NEAR(worse.eye.left_s, (-250 + narrowing) * ps, 0.01 * ps);
        CHECK_NEAR(worse.eye.right_s, (250 - narrowing) * ps, 0.01 * ps);
        for (const auto& item : margin.cases)
            if (item.source->rising && item.source->direction == worse.direction)
                CHECK_NEAR(item.margin_s, margin.cases[worse_direction(margin, true)].margin_s, 1e-18);
    }
}

TEST_CASE(margin_rails_apart_move_the_threshold)
{
    // 5% on each rail and 10 mV of noise on each move vref against the pad's mid-swing by
    // (5% + 1%) of vref + mid-swing
    Parameters p = parameters(trapezoid(0.0));
    MarginSettings settings = complete(62);
    settings.rails_apart = 0.05;
    settings.vddq_noise_pp_v = 0.01;
    ThresholdTerms terms = threshold_terms(p, settings);
    double both = p.vref_v + p.midswing_v;
    CHECK_NEAR(terms.rails_apart_v, 0.05 * both, 1e-12);
    CHECK_NEAR(terms.vddq_noise_v, 0.01 * both, 1e-12);
    CHECK_NEAR(terms.shift_v(), 0.06 * both + 0.03, 1e-12);

    // on the nominal swing the slicer sees the threshold at (x + vref s_rx) / s_tx - vref and the band
    // at r / s_tx, with s_tx and s_rx 6% apart from 1 in opposite directions
    std::vector<EyeCase> eyes = margin_eyes(p, settings);
    CHECK(eyes.size() == 4);
    for (const auto& item : eyes) {
        double sign = item.direction == Direction::up ? 1.0 : -1.0;
        double tx = 1.0 - sign * 0.06;
        double rx = 1.0 + sign * 0.06;
        double threshold = (sign * 0.03 + p.vref_v * rx) / tx - p.vref_v;
        double narrowing = 100 * ps * (std::fabs(threshold) + 0.002 / tx) / 0.2;
        double late = item.rising ? 0.0 : 5 * ps + 0.01 * 62 * 15 * ps;
        CHECK_NEAR(item.eye.left_s, -250 * ps + narrowing - late, 0.01 * ps);
        CHECK_NEAR(item.eye.right_s, 250 * ps - narrowing - late, 0.01 * ps);
    }
}

TEST_CASE(margin_jitter_terms)
{
    Parameters p = parameters(trapezoid(0.0));
    MarginSettings settings = complete(64);
    settings.duty_mismatch_3sigma_pct = 5.0;
    settings.clock_jitter_rms_s = 1.5 * ps;
    settings.far_die_jitter_rms_s = 2 * ps;

    // -200 ps/V at code 0 and -400 ps/V at code 127
    double slope = -200e-12 - 64.0 / 127.0 * 200e-12;
    CHECK_NEAR(supply_slope_s_per_v(p, 64), slope, 1e-18);
    JitterTerms terms = jitter_terms(p, settings, 0.02);
    CHECK_NEAR(terms.duty_mismatch_pp_s, 50 * ps, 1e-18);
    CHECK_NEAR(terms.supply_pp_s, -slope * 0.02, 1e-18);
    CHECK_NEAR(terms.far_die_rms_s, std::sqrt(2.0) * 2 * ps, 1e-18);
    CHECK_NEAR(terms.rms_s(), std::sqrt(1.5 * 1.5 + 8.0) * ps, 1e-18);
    CHECK_NEAR(terms.bounded_pp_s(), 50 * ps - slope * 0.02, 1e-18);
}

TEST_CASE(margin_missing_term_fails)
{
    CHECK_THROWS(check_settings(complete(-1)));
    check_settings(complete(62));
    Parameters p = parameters(trapezoid(0.0));

    MarginSettings settings = complete(62);
    settings.clock_jitter_rms_s = not_given;
    CHECK_THROWS(check_settings(settings));
    CHECK_THROWS(margin_eyes(p, settings));
    settings.clock_jitter_rms_s = 0.0;
    CHECK_THROWS(check_settings(settings));

    settings = complete(62);
    settings.slicer_offset_3sigma_v = not_given;
    CHECK_THROWS(check_settings(settings));
    settings = complete(62);
    settings.duty_mismatch_3sigma_pct = not_given;
    CHECK_THROWS(check_settings(settings));
    settings = complete(62);
    settings.slicer_resolution_v = not_given;
    CHECK_THROWS(check_settings(settings));
    settings = complete(62);
    settings.vdd_noise_pp_v = -1e-3;
    CHECK_THROWS(check_settings(settings));
}

TEST_CASE(margin_level_crossing)
{
    std::vector<ScanPoint> scan = {{0.0, 0.5}, {1.0, 0.4}, {2.0, 0.2}, {3.0, -0.1}};
    LevelCrossing at = level_crossing(scan, 0.3);
    CHECK(at.reached);
    CHECK_NEAR(at.change, 1.5, 1e-12);
    at = level_crossing(scan, 0.0);
    CHECK(at.reached);
    CHECK_NEAR(at.change, 2.0 + 2.0 / 3.0, 1e-12);
    at = level_crossing(scan, 0.6);
    CHECK(at.reached);
    CHECK_NEAR(at.change, 0.0, 1e-12);
    at = level_crossing(scan, -0.2);
    CHECK(!at.reached);
    CHECK_NEAR(at.change, 3.0, 1e-12);

    std::vector<double> steps = scan_steps(2.5, 1.0);
    CHECK(steps.size() == 4);
    CHECK_NEAR(steps.back(), 2.5, 1e-12);
    CHECK(scan_steps(0.0, 1.0).size() == 1);
}

namespace {

// the trapezoid at code 62 with a 30 mV offset, 2 mV of band, 2% of duty mismatch, 1 ps of clock jitter
// and 35 mV of vdd noise: the rising eye is -234 to 234 ps in both directions, the falling eye 14.3 ps
// earlier, so the nearer edges are -234 ps (rising) and 219.7 ps (falling)
struct TrapezoidMargin {
    Parameters p = parameters(trapezoid(0.0));
    MarginSettings settings;
    std::vector<EyeCase> eyes;
    double slope = -200e-12 - 62.0 / 127.0 * 200e-12;
    double sigma = 3 * ps;

    TrapezoidMargin()
    {
        settings = complete(62);
        settings.duty_mismatch_3sigma_pct = 2.0;
        settings.vdd_noise_pp_v = 0.035;
        eyes = margin_eyes(p, settings);
    }
    double bounded(double amplitude) const { return 20 * ps - slope * amplitude; }
    double left(double amplitude) const { return -234 * ps + bounded(amplitude) / 2 + q_at_1e12 * sigma; }
    double right(double amplitude) const { return 219.7 * ps - bounded(amplitude) / 2 - q_at_1e12 * sigma; }
    MarginCurve curve() const
    {
        JitterTerms terms = jitter_terms(p, settings, settings.vdd_noise_pp_v);
        return margin_curve(link_margin(eyes, terms, 0.0, 0.5, 1e-12), p.ui_s);
    }
};

// 2.5 ps/C later when hotter, 3 ps/mV earlier when vdd rises, from 27 C and 1.8 V
double linear_drift(const OperatingPoint& at)
{
    return 2.5 * ps * (at.temp_c - 27.0) - 3 * ps * (at.vdd_v - 1.8) * 1e3;
}

}

TEST_CASE(margin_noise_scan_on_a_trapezoid)
{
    TrapezoidMargin trapezoid;
    CHECK_NEAR(trapezoid.settings.vdd_noise_pp_v, 0.035, 1e-15);
    CHECK(std::fabs(trapezoid.settings.vdd_noise_pp_v - assumed_vdd_noise_pp_v) > 1e-3);
    JitterTerms terms = jitter_terms(trapezoid.p, trapezoid.settings, 0.035);
    CHECK_NEAR(terms.bounded_pp_s(), trapezoid.bounded(0.035), 1e-18);
    CHECK_NEAR(terms.rms_s(), trapezoid.sigma, 1e-18);

    std::vector<ScanPoint> scan = noise_scan(trapezoid.p, trapezoid.settings, trapezoid.eyes, 0.0, 1.0, 0.01);
    CHECK(scan.size() == 101);
    for (std::size_t k : {0ul, 3ul, 20ul, 77ul}) {
        double amplitude = scan[k].change;
        CHECK_NEAR(amplitude, 0.01 * static_cast<double>(k), 1e-12);
        CHECK_NEAR(scan[k].margin_ui, 2 * trapezoid.right(amplitude) / trapezoid.p.ui_s, 1e-4);
    }

    // 0.3 UI where 2 (219.7 ps - b / 2 - Q sigma) is 150 ps, b = 20 ps + |slope| a
    double amplitude = (2 * (219.7 * ps - q_at_1e12 * trapezoid.sigma - 75 * ps) - 20 * ps) / -trapezoid.slope;
    LevelCrossing at = level_crossing(scan, 0.3);
    CHECK(at.reached);
    CHECK_NEAR(at.change, amplitude, 0.2e-3);
}

TEST_CASE(margin_drift_scans_on_a_trapezoid)
{
    TrapezoidMargin trapezoid;
    MarginCurve curve = trapezoid.curve();
    double ui = trapezoid.p.ui_s;
    double left = trapezoid.left(0.035);
    double right = trapezoid.right(0.035);
    CHECK_NEAR(curve(0.0), 2 * std::min(-left, right) / ui, 1e-5);
    CHECK_NEAR(curve(40 * ps), 2 * (right - 40 * ps) / ui, 1e-5);
    CHECK_NEAR(curve(-40 * ps), 2 * (-40 * ps - left) / ui, 1e-5);

    // hotter moves the sampling point later, towards `right`; colder has 67 C of room, hotter 78 C
    OperatingPoint trained{27.0, 1.8};
    SidedScan temps = temp_scan(curve, linear_drift, trained, 67.0, 78.0, 1.0);
    CHECK(temps.lower.back().change == 67.0 && temps.higher.back().change == 78.0);
    SidedCrossing to_level = sided_crossing(temps, 0.3);
    CHECK(to_level.higher.reached && to_level.lower.reached);
    CHECK_NEAR(to_level.higher.change, (right - 75 * ps) / (2.5 * ps), 0.01);
    CHECK_NEAR(to_level.lower.change, (-left - 75 * ps) / (2.5 * ps), 0.01);
    CHECK_NEAR(to_level.nearer().change, to_level.higher.change, 1e-12);

    // zero is reached only hotter: colder needs more than the 67 C of room
    SidedCrossing to_zero = sided_crossing(temps, 0.0);
    CHECK(to_zero.higher.reached);
    CHECK_NEAR(to_zero.higher.change, right / (2.5 * ps), 0.01);
    CHECK(!to_zero.lower.reached);
    CHECK(-left / (2.5 * ps) > 67.0);
    CHECK(to_zero.nearer().reached);
    CHECK_NEAR(to_zero.nearer().change, to_zero.higher.change, 1e-12);

    // lower vdd moves the sampling point later
    SidedScan vdds = vdd_scan(curve, linear_drift, trained, 0.1, 0.1, 1e-3);
    SidedCrossing vdd_level = sided_crossing(vdds, 0.3);
    CHECK_NEAR(vdd_level.lower.change, (right - 75 * ps) / (3 * ps) * 1e-3, 0.01e-3);
    CHECK_NEAR(vdd_level.higher.change, (-left - 75 * ps) / (3 * ps) * 1e-3, 0.01e-3);
    CHECK_NEAR(vdd_level.nearer().change, vdd_level.lower.change, 1e-15);
    SidedCrossing vdd_zero = sided_crossing(vdds, 0.0);
    CHECK_NEAR(vdd_zero.lower.change, right / (3 * ps) * 1e-3, 0.01e-3);
    CHECK_NEAR(vdd_zero.higher.change, -left / (3 * ps) * 1e-3, 0.01e-3);
}

TEST_CASE(margin_crossing_on_one_side_only_is_reached)
{
    // trained at -20 C, colder stops at -40 C before 0.3 UI while hotter gets there
    TrapezoidMargin trapezoid;
    MarginCurve curve = trapezoid.curve();
    double left = trapezoid.left(0.035);
    double right = trapezoid.right(0.035);
    SidedScan temps = temp_scan(curve, linear_drift, OperatingPoint{-20.0, 1.8}, 20.0, 125.0, 1.0);
    SidedCrossing crossing = sided_crossing(temps, 0.3);
    CHECK(!crossing.lower.reached);
    CHECK_NEAR(crossing.lower.change, 20.0, 1e-12);
    CHECK(crossing.higher.reached);
    CHECK_NEAR(crossing.higher.change, (right - 75 * ps) / (2.5 * ps), 0.01);
    CHECK(crossing.nearer().reached);
    CHECK_NEAR(crossing.nearer().change, crossing.higher.change, 1e-12);

    // in both orders, and a scan with one side left out takes the other
    CHECK(nearer_crossing({5.0, false}, {9.0, true}).reached);
    CHECK(nearer_crossing({9.0, true}, {5.0, false}).reached);
    CHECK_NEAR(nearer_crossing({9.0, true}, {7.0, true}).change, 7.0, 1e-12);
    CHECK_NEAR(nearer_crossing({7.0, true}, {9.0, true}).change, 7.0, 1e-12);
    SidedScan hot_only = temp_scan(curve, linear_drift, OperatingPoint{-40.0, 1.8}, 0.0, 145.0, 1.0);
    CHECK(hot_only.lower.empty());
    CHECK_NEAR(sided_crossing(hot_only, 0.3).nearer().change, (-75 * ps + right) / (2.5 * ps), 0.01);
    CHECK(-left > right);
}

TEST_CASE(margin_change_limits_over_the_range)
{
    // with eye edges at -150 and 250 ps, 40 ps bounded and 2 ps rms, 0.3 UI lies at -41.32 and 141.32 ps;
    // at 2.066 ps/C and -4.132 ps/mV the nearest ways there are 20 C colder and 10 mV higher from any
    // training point with room for them, and both at once need half of each
    std::vector<EyeCase> eyes = {eye_case(true, Direction::up, -150 * ps, 250 * ps),
                                 eye_case(false, Direction::up, -150 * ps, 250 * ps)};
    LinkMargin at_training = link_margin(eyes, jitter(40 * ps, 2 * ps), 0.0, 0.5, 1e-12);
    MarginCurve curve = margin_curve(at_training, 500 * ps);
    double edge = (-130 + 2 * q_at_1e12 + 75) * ps;
    CHECK_NEAR(curve(edge), 0.3, 1e-6);
    double per_c = -edge / 20.0;
    double per_mv = -edge / 10.0;
    DriftOf drift = [&](const OperatingPoint& at) { return per_c * at.temp_c - per_mv * at.vdd_v * 1e3; };

    RangeGrid range;
    range.temp_low_c = 0.0;
    range.temp_high_c = 40.0;
    range.vdd_low_v = 1.78;
    range.vdd_high_v = 1.82;
    range.temp_step_c = 1.0;
    range.vdd_step_v = 0.5e-3;
    CHECK(range.temps().size() == 41 && range.vdds().size() == 81);

    ChangeLimit temp = temp_change_limit(curve, drift, range, 0.3);
    CHECK(temp.crossing.reached);
    CHECK(!temp.higher);
    CHECK_NEAR(temp.crossing.change, 20.0, 1e-4);
    CHECK(temp.trained.temp_c >= 20.0);
    ChangeLimit vdd = vdd_change_limit(curve, drift, range, 0.3);
    CHECK(vdd.crossing.reached);
    CHECK(vdd.higher);
    CHECK_NEAR(vdd.crossing.change, 10e-3, 2e-8);

    CombinedLimit both = combined_change_limit(curve, drift, range, 0.3, 20.0, 10e-3);
    CHECK(both.reached);
    CHECK(both.share >= 0.5 - 1e-9);
    CHECK_NEAR(both.share, 0.5, 0.051);
    CHECK(both.running.temp_c < both.trained.temp_c && both.running.vdd_v > both.trained.vdd_v);

    // zero is 116.32 ps early: 56.3 C colder, more than the range holds, or 28.2 mV higher, which only
    // a training point low in the 40 mV range has room for
    ChangeLimit cold = temp_change_limit(curve, drift, range, 0.0);
    CHECK(!cold.crossing.reached);
    CHECK_NEAR(cold.crossing.change, 40.0, 1e-12);
    ChangeLimit low = vdd_change_limit(curve, drift, range, 0.0);
    CHECK(low.crossing.reached);
    CHECK_NEAR(low.crossing.change, (130 - 2 * q_at_1e12) * ps / per_mv * 1e-3, 2e-8);

    // the worst pair: trained hot at low vdd and run cold at high vdd
    RangeWorst worst = range_worst(curve, drift, range);
    CHECK_NEAR(worst.trained.temp_c, 40.0, 1e-9);
    CHECK_NEAR(worst.trained.vdd_v, 1.78, 1e-9);
    CHECK_NEAR(worst.running.temp_c, 0.0, 1e-9);
    CHECK_NEAR(worst.running.vdd_v, 1.82, 1e-9);
    CHECK_NEAR(worst.margin_ui, curve(-per_c * 40.0 - per_mv * 40.0), 1e-12);
}

TEST_CASE(margin_own_terms_at_each_corner)
{
    // the same eye with two corners' own offset and duty terms: 6.3 mV more offset narrows both edges by
    // 3.15 ps, 2.84% more duty mismatch widens the bounded jitter by 28.4 ps
    TrapezoidMargin trapezoid;
    auto margin_with = [&](double offset_v, double duty_pct) {
        MarginSettings settings = trapezoid.settings;
        settings.slicer_offset_3sigma_v = offset_v;
        settings.duty_mismatch_3sigma_pct = duty_pct;
        std::vector<EyeCase> eyes = margin_eyes(trapezoid.p, settings);
        JitterTerms terms = jitter_terms(trapezoid.p, settings, settings.vdd_noise_pp_v);
        return link_margin(eyes, terms, 0.0, 0.5, 1e-12).margin_s();
    };
    double typical = margin_with(0.0187, 5.16);
    double slow = margin_with(0.025, 8.0);
    CHECK_NEAR(typical - slow, 2 * (3.15 + 14.2) * ps, 0.02 * ps);
    CHECK_NEAR(margin_with(0.025, 5.16), typical - 2 * 3.15 * ps, 0.02 * ps);
    CHECK_NEAR(margin_with(0.0187, 8.0), typical - 2 * 14.2 * ps, 0.02 * ps);
}

TEST_CASE(tool_robslip_margin)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(trapezoid(0.0)));
    std::vector<std::string> arguments = {"--params", folder.path("params.txt"), "--code", "62",
                                          "--clock-jitter-s", "1e-12", "--slicer-offset-3sigma-v", "0.0183",
                                          "--duty-mismatch-3sigma-pct", "5.16", "--bathtub",
                                          folder.path("bathtub.txt"), "--scans", folder.path("scans.txt")};
    auto run = check::run_tool(folder, "robslip_margin", arguments);
    CHECK(run.status == 0);

    // every term, and the margin from the library with the same terms
    for (const char* name : {"threshold_shift_mv", "vref_rails_apart_mv", "vddq_noise_threshold_mv",
                             "slicer_offset_3sigma_mv", "slicer_resolution_mv", "duty_mismatch_ps",
                             "supply_jitter_pp_ps", "clock_jitter_rms_ps", "far_die_jitter_rms_ps", "total_rj_rms_ps",
                             "eye_left_ui", "eye_right_ui", "sample_point_ui", "ber_target", "q_at_target",
                             "assumed_vdd_noise_pp_mv", "assumed_vddq_noise_pp_mv", "assumed_far_die_jitter_rms_ps",
                             "drift_vdd_0p3ui_mv", "drift_vdd_zero_mv", "drift_temp_0p3ui_c", "drift_temp_zero_c",
                             "noise_vdd_0p3ui_mv"})
        run.figure(name);
    CHECK_NEAR(run.figure("duty_mismatch_ps"), 51.6, 1e-6);
    CHECK_NEAR(run.figure("far_die_jitter_rms_ps"), 2 * std::sqrt(2.0), 1e-5);
    CHECK_NEAR(run.figure("slicer_resolution_mv"), 2.0, 1e-9);

    Parameters p = parameters(trapezoid(0.0));
    MarginSettings settings;
    settings.code = 62;
    settings.clock_jitter_rms_s = 1e-12;
    settings.slicer_offset_3sigma_v = 0.0183;
    settings.duty_mismatch_3sigma_pct = 5.16;
    settings.slicer_resolution_v = p.slicer_resolution_v;
    std::vector<EyeCase> eyes = margin_eyes(p, settings);
    LinkMargin margin = link_margin(eyes, jitter_terms(p, settings, settings.vdd_noise_pp_v), 0.0, 0.5, 1e-12);
    CHECK_NEAR(run.figure("timing_margin_ui"), margin.margin_s() / p.ui_s, 2e-6);

    std::ifstream bathtub_file(folder.path("bathtub.txt"));
    std::ifstream scans_file(folder.path("scans.txt"));
    CHECK(bathtub_file.good() && scans_file.good());

    // a supply change since training moves the sampling point by the code's slope
    arguments.insert(arguments.end(), {"--drift-vdd-v", "-0.05"});
    auto drifted = check::run_tool(folder, "robslip_margin", arguments);
    CHECK(drifted.status == 0);
    CHECK_NEAR(drifted.figure("sample_point_ui"), supply_slope_s_per_v(p, 62) * -0.05 / p.ui_s, 2e-6);
    CHECK(drifted.figure("timing_margin_ui") < run.figure("timing_margin_ui"));
}

TEST_CASE(tool_robslip_margin_scans_each_side)
{
    // a supply slope ten times the default, so that both vdd sides reach 0.3 UI inside 100 mV
    synthetic::ParameterSettings steep = trapezoid(0.0);
    steep.drift_vdd_code0 = -2e-9;
    steep.drift_vdd_code127 = -4e-9;
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(steep));
    std::vector<std::string> arguments = {"--params", folder.path("params.txt"), "--code", "62",
                                          "--clock-jitter-s", "1e-12", "--slicer-offset-3sigma-v", "0.0183",
                                          "--duty-mismatch-3sigma-pct", "5.16", "--retrain-s", "20e-6"};
    auto run = check::run_tool(folder, "robslip_margin", arguments);
    CHECK(run.status == 0);
    CHECK_NEAR(run.figure("retrain_time_us"), 20.0, 1e-9);

    std::istringstream input(synthetic::parameter_file(steep));
    Parameters p = read_parameters(input, "synthetic");
    MarginSettings settings = complete(62);
    settings.clock_jitter_rms_s = 1e-12;
    settings.slicer_offset_3sigma_v = 0.0183;
    settings.duty_mismatch_3sigma_pct = 5.16;
    settings.vdd_noise_pp_v = assumed_vdd_noise_pp_v;
    settings.vddq_noise_pp_v = assumed_vddq_noise_pp_v;
    settings.rails_apart = assumed_rails_apart;
    std::vector<EyeCase> eyes = margin_eyes(p, settings);
    LinkMargin margin = link_margin(eyes, jitter_terms(p, settings, settings.vdd_noise_pp_v), 0.0, 0.5, 1e-12);
    CHECK_NEAR(run.figure("timing_margin_ui"), margin.margin_s() / p.ui_s, 2e-6);

    MarginCurve curve = margin_curve(margin, p.ui_s);
    DriftOf drift = [&](const OperatingPoint& at) { return ClockPath(p).drift(62, at.temp_c, at.vdd_v); };
    OperatingPoint trained{p.temp_c, p.vdd_v};
    SidedCrossing vdd = sided_crossing(vdd_scan(curve, drift, trained, 0.09, 0.09, 1e-3), 0.3);
    CHECK(vdd.lower.reached && vdd.higher.reached);
    CHECK(std::fabs(vdd.lower.change - vdd.higher.change) > 1e-3);
    CHECK_NEAR(run.figure("drift_vdd_lower_0p3ui_mv"), vdd.lower.change * 1e3, 1e-3);
    CHECK_NEAR(run.figure("drift_vdd_higher_0p3ui_mv"), vdd.higher.change * 1e3, 1e-3);
    CHECK_NEAR(run.figure("drift_vdd_0p3ui_mv"), std::min(vdd.lower.change, vdd.higher.change) * 1e3, 1e-3);

    SidedCrossing temp = sided_crossing(temp_scan(curve, drift, trained, 67.0, 78.0, 1.0), 0.0);
    CHECK(std::fabs(temp.lower.change - temp.higher.change) > 1.0);
    CHECK_NEAR(run.figure("drift_temp_hot_zero_c"), temp.higher.change, 1e-3);
    CHECK_NEAR(run.figure("drift_temp_cold_zero_c"), temp.lower.change, 1e-3);
    for (const char* name : {"range_worst_margin_ui", "range_temp_0p3ui_c", "range_vdd_0p3ui_mv", "range_combined_0p3ui_c",
                             "range_combined_0p3ui_mv", "range_temp_zero_c", "range_vdd_zero_mv"})
        run.figure(name);
}

TEST_CASE(tool_robslip_margin_fails_without_a_term)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(trapezoid(0.0)));
    std::vector<std::string> full = {"--params", folder.path("params.txt"), "--code", "62", "--clock-jitter-s",
                                     "1e-12", "--slicer-offset-3sigma-v", "0.0183", "--duty-mismatch-3sigma-pct",
                                     "5.16"};
    for (std::size_t drop = 2; drop < full.size(); drop += 2) {
        std::vector<std::string> arguments = full;
        arguments.erase(arguments.begin() + static_cast<long>(drop), arguments.begin() + static_cast<long>(drop) + 2);
        auto run = check::run_tool(folder, "robslip_margin", arguments);
        CHECK(run.status != 0);
        CHECK(run.figures.count("timing_margin_ui") == 0);
        CHECK(!run.err.empty());
    }

    synthetic::ParameterSettings settings = trapezoid(0.0);
    settings.drop = {"slicer_resolution_v"};
    folder.write("params.txt", synthetic::parameter_file(settings));
    auto run = check::run_tool(folder, "robslip_margin", full);
    CHECK(run.status != 0);
    CHECK(run.figures.count("timing_margin_ui") == 0);
    CHECK(run.err.find("slicer_resolution_v") != std::string::npos);
}
