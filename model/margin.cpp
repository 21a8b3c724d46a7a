#include "margin.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

namespace robslip {

namespace {

constexpr long lead_uis = 16;
constexpr long measured_uis = 2 * prbs7_period;
constexpr double search_step_s = 1e-12;
constexpr double edge_resolution_s = 1e-15;

double log_sum(double a, double b)
{
    double top = std::max(a, b);
    if (!std::isfinite(top))
        return top;
    return top + std::log(std::exp(a - top) + std::exp(b - top));
}

struct Decisions {
    BitStream stream;
    std::vector<double> instants;
    std::vector<std::uint8_t> wanted;
};

// the edges of one slicer over two PRBS7 periods, and the bit each one must decide
Decisions decisions(const Parameters& p, const SlicerInput& input, const ClockPath& path, int code, bool rising)
{
    const double ui = p.ui_s;
    double delay = path.delay(rising, code) + p.slicer_aperture_s;
    long lag = std::lround((delay - pulse_centre(p)) / ui);

    Decisions result;
    result.stream.origin = p.start_s;
    result.stream.ui = ui;
    long tail = static_cast<long>(std::ceil(input.pulse_span() / ui)) + 2;
    long count = lead_uis + measured_uis + std::max(0L, lag) + tail;
    result.stream.bits = prbs7_bits(prbs7_reference_seed, static_cast<std::size_t>(count));

    for (long edge = lead_uis; edge < lead_uis + measured_uis; ++edge) {
        if (rising_edge(edge) != rising)
            continue;
        long bit = edge + lag;
        if (bit < 0)
            throw std::runtime_error("the data lags the clock path by more than the run-in");
        result.instants.push_back(result.stream.launch(edge) + delay);
        result.wanted.push_back(result.stream.bit(bit));
    }
    return result;
}

}

double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double log_q_function(double x)
{
    if (x < 30.0)
        return std::log(q_function(x));
    double inverse = 1.0 / (x * x);
    return -x * x / 2.0 - std::log(x) - 0.5 * std::log(2.0 * M_PI)
           + std::log1p(-inverse + 3.0 * inverse * inverse - 15.0 * inverse * inverse * inverse);
}

double q_inverse(double probability)
{
    if (!(probability > 0.0 && probability < 0.5))
        throw std::invalid_argument("q_inverse needs a probability between 0 and 0.5");
    double low = 0.0;
    double high = 40.0;
    for (int step = 0; step < 200; ++step) {
        double middle = (low + high) / 2.0;
        if (q_function(middle) > probability)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2.0;
}

// centre of the pulse between its half-height crossings, from the start of the bit at the source
double pulse_centre(const Parameters& p)
{
    const auto& pulse = p.pulse_v;
    auto peak = std::max_element(pulse.begin(), pulse.end()) - pulse.begin();
    double half = pulse[peak] / 2.0;
    if (!(half > 0.0))
        throw std::runtime_error("pulse_v has no positive peak");

    long rise = peak;
    while (rise > 0 && pulse[rise - 1] > half)
        --rise;
    long fall = peak;
    while (fall + 1 < static_cast<long>(pulse.size()) && pulse[fall + 1] > half)
        ++fall;
    if (rise == 0 || fall + 1 == static_cast<long>(pulse.size()))
        throw std::runtime_error("pulse_v does not fall below half its peak on both sides");

    auto crossing = [&](long below, long above) {
        double fraction = (half - pulse[below]) / (pulse[above] - pulse[below]);
        return (static_cast<double>(below) + fraction * static_cast<double>(above - below)) * p.pulse_step_s;
    };
    return p.pulse_start_s + (crossing(rise - 1, rise) + crossing(fall + 1, fall)) / 2.0;
}

SlicerEye eye_search(const std::function<double(double)>& worst, double ui)
{
    auto edge = [&](double inside, double outside) {
        while (std::fabs(outside - inside) > edge_resolution_s) {
            double middle = (inside + outside) / 2.0;
            if (worst(middle) > 0.0)
                inside = middle;
            else
                outside = middle;
        }
        return (inside + outside) / 2.0;
    };

    const double reach = 1.5 * ui;
    SlicerEye eye;
    if (worst(0.0) > 0.0) {
        double left = 0.0;
        while (worst(left - search_step_s) > 0.0) {
            left -= search_step_s;
            if (left < -reach)
                throw std::runtime_error("the eye never closes to the left");
        }
        double right = 0.0;
        while (worst(right + search_step_s) > 0.0) {
            right += search_step_s;
            if (right > reach)
                throw std::runtime_error("the eye never closes to the right");
        }
        eye.left_s = edge(left, left - search_step_s);
        eye.right_s = edge(right, right + search_step_s);
        eye.open = true;
        return eye;
    }

    // the trained instant is outside the eye: the widest open stretch within a UI either side
    long steps = std::lround(ui / search_step_s);
    long best_first = 0, best_last = -1, first = 0;
    bool inside = false;
    double best_value = -std::numeric_limits<double>::infinity();
    double best_offset = 0.0;
    for (long k = -steps; k <= steps; ++k) {
        double offset = static_cast<double>(k) * search_step_s;
        double value = worst(offset);
        if (value > best_value) {
            best_value = value;
            best_offset = offset;
        }
        if (value > 0.0 && !inside) {
            inside = true;
            first = k;
        }
        if ((value <= 0.0 || k == steps) && inside) {
            long last = value > 0.0 ? k : k - 1;
            inside = false;
            if (last - first > best_last - best_first) {
                best_first = first;
                best_last = last;
            }
        }
    }
    if (best_last < best_first) {
        eye.left_s = eye.right_s = best_offset;
        eye.open = false;
        return eye;
    }
    double low = static_cast<double>(best_first) * search_step_s;
    double high = static_cast<double>(best_last) * search_step_s;
    eye.left_s = best_first > -steps ? edge(low, low - search_step_s) : low;
    eye.right_s = best_last < steps ? edge(high, high + search_step_s) : high;
    eye.open = true;
    return eye;
}

SlicerEye slicer_eye(const Parameters& p, const SlicerInput& input, const ClockPath& path, int code, bool rising,
                     double threshold_v, double band_v)
{
    Decisions d = decisions(p, input, path, code, rising);

    // smallest distance of any decision beyond the band, negative where one fails
    auto worst = [&](double offset) {
        double smallest = std::numeric_limits<double>::infinity();
        for (std::size_t k = 0; k < d.instants.size(); ++k) {
            double v = input.value(d.instants[k] + offset, d.stream, true) - threshold_v;
            smallest = std::min(smallest, d.wanted[k] ? v - band_v : -v - band_v);
        }
        return smallest;
    };
    return eye_search(worst, p.ui_s);
}

double Bathtub::ber(double time) const
{
    return density / 2.0 * (q_function((time - left_s) / sigma_s) + q_function((right_s - time) / sigma_s));
}

double Bathtub::log10_ber(double time) const
{
    double both = log_sum(log_q_function((time - left_s) / sigma_s), log_q_function((right_s - time) / sigma_s));
    return (std::log(density / 2.0) + both) / std::log(10.0);
}

Bathtub bathtub(const SlicerEye& eye, double bounded_pp_s, double sigma_s, double density)
{
    if (!(sigma_s > 0.0))
        throw std::invalid_argument("the bathtub needs a random jitter above zero");
    Bathtub tub;
    tub.left_s = eye.left_s + bounded_pp_s / 2.0;
    tub.right_s = eye.right_s - bounded_pp_s / 2.0;
    tub.sigma_s = sigma_s;
    tub.density = density;
    return tub;
}

TargetPoints target_points(const Bathtub& tub, double target)
{
    // the bathtub is symmetric about the middle of its edges, its floor, and falls towards it from both sides
    double middle = (tub.left_s + tub.right_s) / 2.0;
    TargetPoints points;
    if (tub.ber(middle) > target) {
        points.left_s = points.right_s = middle;
        return points;
    }
    auto solve = [&](double above, double below) {
        for (int step = 0; step < 200 && std::fabs(above - below) > edge_resolution_s / 10.0; ++step) {
            double point = (above + below) / 2.0;
            if (tub.ber(point) > target)
                above = point;
            else
                below = point;
        }
        return (above + below) / 2.0;
    };
    points.left_s = solve(std::min(tub.left_s, middle), middle);
    points.right_s = solve(std::max(tub.right_s, middle), middle);
    points.open = true;
    return points;
}

double margin_at(const TargetPoints& points, double sample_s)
{
    return 2.0 * std::min(sample_s - points.left_s, points.right_s - sample_s);
}

void check_settings(const MarginSettings& s)
{
    auto require = [](double value, const char* name) {
        if (std::isnan(value))
            throw std::invalid_argument(std::string(name) + " is not given");
        if (!std::isfinite(value) || value < 0.0)
            throw std::invalid_argument(std::string(name) + " must be a finite value of 0 or more");
    };
    if (s.code < 0 || s.code >= code_count)
        throw std::invalid_argument("the trained code is not given or lies outside 0 to 127");
    require(s.clock_jitter_rms_s, "the clock path's random jitter");
    if (!(s.clock_jitter_rms_s > 0.0))
        throw std::invalid_argument("the clock path's random jitter must be above zero");
    require(s.slicer_offset_3sigma_v, "the slicer's 3-sigma offset");
    require(s.duty_mismatch_3sigma_pct, "the 3-sigma duty-cycle error at ck");
    require(s.slicer_resolution_v, "slicer_resolution_v");
    require(s.vdd_noise_pp_v, "the vdd noise amplitude");
    require(s.vddq_noise_pp_v, "the vddq noise amplitude");
    require(s.far_die_jitter_rms_s, "the far die's clock jitter");
    require(s.rails_apart, "the rails' spread");
    if (!(s.density > 0.0 && s.density <= 1.0))
        throw std::invalid_argument("the transition density must lie above 0 and at most 1");
    if (!(s.target > 0.0 && s.target < 0.1))
        throw std::invalid_argument("the BER target must lie above 0 and below 0.1");
}

ThresholdTerms threshold_terms(const Parameters& p, const MarginSettings& s)
{
    // vref follows the receiving rail and the pad's mid-swing the sending one, in opposite directions
    double both = p.vref_v + p.midswing_v;
    ThresholdTerms terms;
    terms.rails_apart_v = s.rails_apart * both;
    terms.vddq_noise_v = s.vddq_noise_pp_v / 2.0 / p.vddq_v * both;
    terms.offset_v = s.slicer_offset_3sigma_v;
    terms.resolution_v = s.slicer_resolution_v;
    return terms;
}

double JitterTerms::rms_s() const
{
    return std::sqrt(clock_rms_s * clock_rms_s + far_die_rms_s * far_die_rms_s);
}

double supply_slope_s_per_v(const Parameters& p, int code)
{
    return table_vdd_slope(p.drift_table, checked_code(code), p.temp_c, p.vdd_v);
}

JitterTerms jitter_terms(const Parameters& p, const MarginSettings& s, double vdd_noise_pp_v)
{
    JitterTerms terms;
    terms.duty_mismatch_pp_s = s.duty_mismatch_3sigma_pct / 100.0 * 2.0 * p.ui_s;
    terms.supply_pp_s = std::fabs(supply_slope_s_per_v(p, s.code)) * vdd_noise_pp_v;
    terms.clock_rms_s = s.clock_jitter_rms_s;
    terms.far_die_rms_s = std::sqrt(2.0) * s.far_die_jitter_rms_s;
    return terms;
}

const char* direction_name(Direction direction)
{
    return direction == Direction::up ? "up" : "down";
}

std::vector<EyeCase> margin_eyes(const Parameters& p, const MarginSettings& s)
{
    check_settings(s);
    ClockPath path(p);
    double noise = s.vddq_noise_pp_v / 2.0 / p.vddq_v;
    std::vector<EyeCase> eyes;
    for (Direction direction : {Direction::up, Direction::down}) {
        double sign = direction == Direction::up ? 1.0 : -1.0;
        double tx = p.vddq_v * (1.0 - sign * (s.rails_apart + noise));
        double rx = p.vddq_v * (1.0 + sign * (s.rails_apart + noise));
        SlicerInput input(p, tx, rx);
        double threshold = p.slicer_offset_v + sign * s.slicer_offset_3sigma_v;
        for (bool rising : {true, false}) {
            EyeCase eye;
            eye.rising = rising;
            eye.direction = direction;
            eye.eye = slicer_eye(p, input, path, s.code, rising, threshold, s.slicer_resolution_v);
            eyes.push_back(eye);
        }
    }
    return eyes;
}

LinkMargin link_margin(const std::vector<EyeCase>& eyes, const JitterTerms& jitter, double sample_s,
                       double density, double target)
{
    if (eyes.empty())
        throw std::invalid_argument("no eye to take a margin from");
    LinkMargin result;
    result.sample_s = sample_s;
    for (const auto& eye : eyes) {
        CaseMargin item;
        item.source = &eye;
        item.tub = bathtub(eye.eye, jitter.bounded_pp_s(), jitter.rms_s(), density);
        item.points = target_points(item.tub, target);
        item.margin_s = margin_at(item.points, sample_s);
        result.cases.push_back(item);
    }
    for (std::size_t k = 1; k < result.cases.size(); ++k)
        if (result.cases[k].margin_s < result.cases[result.worst].margin_s)
            result.worst = k;
    return result;
}

std::size_t worse_direction(const LinkMargin& margin, bool rising)
{
    std::size_t found = margin.cases.size();
    for (std::size_t k = 0; k < margin.cases.size(); ++k) {
        if (margin.cases[k].source->rising != rising)
            continue;
        if (found == margin.cases.size() || margin.cases[k].margin_s < margin.cases[found].margin_s)
            found = k;
    }
    if (found == margin.cases.size())
        throw std::invalid_argument(std::string("no eye of the ") + (rising ? "rising" : "falling") + " slicer");
    return found;
}

LevelCrossing level_crossing(const std::vector<ScanPoint>& scan, double level)
{
    if (scan.empty())
        throw std::invalid_argument("an empty scan");
    LevelCrossing crossing;
    for (std::size_t k = 0; k < scan.size(); ++k) {
        if (scan[k].margin_ui > level)
            continue;
        crossing.reached = true;
        if (k == 0) {
            crossing.change = scan[0].change;
            return crossing;
        }
        const ScanPoint& a = scan[k - 1];
        const ScanPoint& b = scan[k];
        crossing.change = a.change + (level - a.margin_ui) * (b.change - a.change) / (b.margin_ui - a.margin_ui);
        return crossing;
    }
    crossing.change = scan.back().change;
    return crossing;
}

LevelCrossing nearer_crossing(const LevelCrossing& a, const LevelCrossing& b)
{
    if (a.reached != b.reached)
        return a.reached ? a : b;
    return a.change <= b.change ? a : b;
}

std::vector<double> scan_steps(double end, double step)
{
    if (!(step > 0.0) || !(end >= 0.0))
        throw std::invalid_argument("a scan needs a positive step and an end of 0 or more");
    std::vector<double> steps;
    for (long k = 0;; ++k) {
        double value = static_cast<double>(k) * step;
        if (value >= end - step * 1e-9) {
            steps.push_back(end);
            break;
        }
        steps.push_back(value);
    }
    return steps;
}

double MarginCurve::operator()(double sample_s) const
{
    if (points.empty())
        throw std::invalid_argument("a margin curve without target points");
    double smallest = std::numeric_limits<double>::infinity();
    for (const auto& item : points)
        smallest = std::min(smallest, margin_at(item, sample_s));
    return smallest / ui_s;
}

MarginCurve margin_curve(const LinkMargin& margin, double ui_s)
{
    if (!(ui_s > 0.0))
        throw std::invalid_argument("a margin curve needs a UI above zero");
    MarginCurve curve;
    curve.ui_s = ui_s;
    for (const auto& item : margin.cases)
        curve.points.push_back(item.points);
    if (curve.points.empty())
        throw std::invalid_argument("no eye to take a margin curve from");
    return curve;
}

double margin_after(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained,
                    const OperatingPoint& running)
{
    return margin(drift(running) - drift(trained));
}

namespace {

std::vector<ScanPoint> one_side(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained,
                                double reach, double step, double sign, bool temperature)
{
    std::vector<ScanPoint> points;
    if (!(reach > 0.0))
        return points;
    for (double change : scan_steps(reach, step)) {
        OperatingPoint running = trained;
        if (temperature)
            running.temp_c += sign * change;
        else
            running.vdd_v += sign * change;
        points.push_back({change, margin_after(margin, drift, trained, running)});
    }
    return points;
}

}

SidedScan temp_scan(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained, double lower_c,
                    double higher_c, double step_c)
{
    SidedScan scan;
    scan.lower = one_side(margin, drift, trained, lower_c, step_c, -1.0, true);
    scan.higher = one_side(margin, drift, trained, higher_c, step_c, 1.0, true);
    return scan;
}

SidedScan vdd_scan(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained, double lower_v,
                   double higher_v, double step_v)
{
    SidedScan scan;
    scan.lower = one_side(margin, drift, trained, lower_v, step_v, -1.0, false);
    scan.higher = one_side(margin, drift, trained, higher_v, step_v, 1.0, false);
    return scan;
}

SidedCrossing sided_crossing(const SidedScan& scan, double level)
{
    if (scan.lower.empty() && scan.higher.empty())
        throw std::invalid_argument("a scan with neither side");
    // a side left out takes the other's crossing, so that the nearer is the one scanned
    SidedCrossing crossing;
    crossing.lower = level_crossing(scan.lower.empty() ? scan.higher : scan.lower, level);
    crossing.higher = level_crossing(scan.higher.empty() ? scan.lower : scan.higher, level);
    return crossing;
}

std::vector<ScanPoint> noise_scan(const Parameters& p, const MarginSettings& settings, const std::vector<EyeCase>& eyes,
                                  double sample_s, double end_v, double step_v)
{
    std::vector<ScanPoint> points;
    for (double amplitude : scan_steps(end_v, step_v)) {
        JitterTerms jitter = jitter_terms(p, settings, amplitude);
        double margin = link_margin(eyes, jitter, sample_s, settings.density, settings.target).margin_s();
        points.push_back({amplitude, margin / p.ui_s});
    }
    return points;
}

std::vector<double> RangeGrid::temps() const
{
    std::vector<double> values;
    for (double change : scan_steps(temp_high_c - temp_low_c, temp_step_c))
        values.push_back(temp_low_c + change);
    return values;
}

std::vector<double> RangeGrid::vdds() const
{
    std::vector<double> values;
    for (double change : scan_steps(vdd_high_v - vdd_low_v, vdd_step_v))
        values.push_back(vdd_low_v + change);
    return values;
}

namespace {

ChangeLimit change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range, double level,
                         bool temperature)
{
    ChangeLimit limit;
    limit.crossing.change = temperature ? range.temp_high_c - range.temp_low_c : range.vdd_high_v - range.vdd_low_v;
    for (double temp : range.temps()) {
        for (double vdd : range.vdds()) {
            OperatingPoint trained{temp, vdd};
            SidedScan scan = temperature
                                 ? temp_scan(margin, drift, trained, temp - range.temp_low_c,
                                             range.temp_high_c - temp, range.temp_step_c)
                                 : vdd_scan(margin, drift, trained, vdd - range.vdd_low_v, range.vdd_high_v - vdd,
                                            range.vdd_step_v);
            SidedCrossing crossing = sided_crossing(scan, level);
            LevelCrossing nearer = crossing.nearer();
            if (!nearer.reached)
                continue;
            if (!limit.crossing.reached || nearer.change < limit.crossing.change) {
                limit.crossing = nearer;
                limit.trained = trained;
                limit.higher = scan.lower.empty() || !(crossing.lower.reached && crossing.lower.change == nearer.change);
            }
        }
    }
    return limit;
}

struct GridDrift {
    std::vector<OperatingPoint> points;
    std::vector<double> drift_s;
};

GridDrift grid_drift(const DriftOf& drift, const RangeGrid& range)
{
    GridDrift grid;
    for (double temp : range.temps())
        for (double vdd : range.vdds()) {
            grid.points.push_back({temp, vdd});
            grid.drift_s.push_back(drift({temp, vdd}));
        }
    return grid;
}

}

ChangeLimit temp_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range, double level)
{
    return change_limit(margin, drift, range, level, true);
}

ChangeLimit vdd_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range, double level)
{
    return change_limit(margin, drift, range, level, false);
}

CombinedLimit combined_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range,
                                    double level, double temp_scale_c, double vdd_scale_v)
{
    if (!(temp_scale_c > 0.0 && vdd_scale_v > 0.0))
        throw std::invalid_argument("a combined change needs scales above zero");
    GridDrift grid = grid_drift(drift, range);
    CombinedLimit limit;
    for (std::size_t a = 0; a < grid.points.size(); ++a)
        for (std::size_t b = 0; b < grid.points.size(); ++b) {
            double share = std::max(std::fabs(grid.points[b].temp_c - grid.points[a].temp_c) / temp_scale_c,
                                    std::fabs(grid.points[b].vdd_v - grid.points[a].vdd_v) / vdd_scale_v);
            if (limit.reached && share >= limit.share)
                continue;
            if (margin(grid.drift_s[b] - grid.drift_s[a]) > level)
                continue;
            limit.share = share;
            limit.reached = true;
            limit.trained = grid.points[a];
            limit.running = grid.points[b];
        }
    return limit;
}

RangeWorst range_worst(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range)
{
    GridDrift grid = grid_drift(drift, range);
    RangeWorst worst;
    worst.margin_ui = std::numeric_limits<double>::infinity();
    for (std::size_t a = 0; a < grid.points.size(); ++a)
        for (std::size_t b = 0; b < grid.points.size(); ++b) {
            double value = margin(grid.drift_s[b] - grid.drift_s[a]);
            if (value < worst.margin_ui) {
                worst.margin_ui = value;
                worst.trained = grid.points[a];
                worst.running = grid.points[b];
            }
        }
    return worst;
}

}
