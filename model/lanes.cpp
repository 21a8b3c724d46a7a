#include "lanes.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>

namespace robslip {

namespace {

constexpr long lead_uis = 16;
constexpr long measured_uis = 2 * prbs7_period;
constexpr long lane_advance_bits = 16;

// smallest distance of any decision beyond the band on its right side of the threshold
double worst_decision(const LaneInputs& inputs, int lane, const LaneDecisions& d, double offset,
                      double threshold_v, double band_v)
{
    double smallest = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < d.instants.size(); ++k) {
        double v = inputs.value(lane, d.instants[k] + offset) - threshold_v;
        smallest = std::min(smallest, d.wanted[k] ? v - band_v : -v - band_v);
    }
    return smallest;
}

void check_lane(const LaneSet& set, int lane)
{
    if (lane < 0 || lane >= static_cast<int>(set.lanes.size()))
        throw std::out_of_range("lane " + std::to_string(lane) + " is not in the set");
}

}

const char* term_name(SpreadTerm term)
{
    switch (term) {
    case SpreadTerm::trace:
        return "trace";
    case SpreadTerm::bump:
        return "bump";
    case SpreadTerm::driver:
        return "driver";
    case SpreadTerm::aperture:
        return "aperture";
    case SpreadTerm::offset:
        return "offset";
    }
    return "unknown";
}

unsigned long term_seed(unsigned long seed, SpreadTerm term)
{
    return 100 * seed + static_cast<unsigned long>(term);
}

double Draws::uniform()
{
    return static_cast<double>(engine_() >> 11) * 0x1.0p-53;
}

double Draws::normal()
{
    // Box-Muller, one value a pair of draws
    double radius = std::sqrt(-2.0 * std::log(1.0 - uniform()));
    return radius * std::cos(2.0 * M_PI * uniform());
}

double LaneSpread::slicer_skew_s(bool rising) const
{
    return data_delay_s() - spine_s - aperture_s(rising);
}

std::vector<LaneSpread> draw_spreads(const SpreadSettings& s)
{
    auto require = [](double value, const char* name) {
        if (!std::isfinite(value) || value < 0.0)
            throw std::invalid_argument(std::string(name) + " must be a finite value of 0 or more");
    };
    require(s.trace_bound_s, "the trace bound");
    require(s.bump_bound_s, "the bump bound");
    require(s.spine_s, "the clock spine's spread");
    require(s.driver_3sigma_s, "the driver's 3-sigma delay");
    require(s.aperture_3sigma_s, "the slicer's 3-sigma aperture");
    require(s.offset_3sigma_v, "the slicer's 3-sigma offset");

    Draws trace(term_seed(s.seed, SpreadTerm::trace));
    Draws bump(term_seed(s.seed, SpreadTerm::bump));
    Draws driver(term_seed(s.seed, SpreadTerm::driver));
    Draws aperture(term_seed(s.seed, SpreadTerm::aperture));
    Draws offset(term_seed(s.seed, SpreadTerm::offset));

    std::vector<LaneSpread> lanes(lane_count);
    for (int k = 0; k < lane_count; ++k) {
        LaneSpread& lane = lanes[k];
        lane.trace_s = s.trace_bound_s * trace.uniform();
        lane.bump_s = s.bump_bound_s * bump.uniform();
        lane.driver_s = s.driver_3sigma_s / 3.0 * driver.normal();
        lane.spine_s = s.spine_s * k / (lane_count - 1);
        lane.aperture_rise_s = s.aperture_3sigma_s / 3.0 * aperture.normal();
        lane.aperture_fall_s = s.aperture_3sigma_s / 3.0 * aperture.normal();
        lane.offset_rise_v = s.offset_3sigma_v / 3.0 * offset.normal();
        lane.offset_fall_v = s.offset_3sigma_v / 3.0 * offset.normal();
    }
    return lanes;
}

LaneSet bump_order(const std::vector<LaneSpread>& lanes, double data_crosstalk_scale)
{
    LaneSet set;
    set.lanes = lanes;
    int count = static_cast<int>(lanes.size());
    for (int k = 0; k < count; ++k) {
        std::vector<Aggressor> near;
        near.push_back({k == 0 ? clock_line : k - 1, k == 0 ? 1.0 : data_crosstalk_scale});
        if (k + 1 < count)
            near.push_back({k + 1, data_crosstalk_scale});
        set.aggressors.push_back(near);
    }
    return set;
}

LaneSet single_lane()
{
    LaneSet set;
    set.lanes.resize(1);
    set.aggressors.push_back({{clock_line, 1.0}});
    return set;
}

EdgeCrosstalk edge_crosstalk(const Parameters& p)
{
    EdgeCrosstalk edge;
    edge.ui_s = p.ui_s;
    edge.step_s = p.crosstalk_step_s;
    std::size_t count = p.crosstalk_v.size();
    if (count < 2)
        throw std::invalid_argument("crosstalk_v holds too few samples to split into edges");

    // one period of the clock line's crosstalk, interpolated as SlicerInput takes it
    auto clock = [&](double time) {
        double position = time / p.crosstalk_step_s;
        double turns = std::floor(position / static_cast<double>(count));
        position -= turns * static_cast<double>(count);
        auto lower = static_cast<std::size_t>(position) % count;
        std::size_t upper = (lower + 1) % count;
        double fraction = position - std::floor(position);
        return p.crosstalk_v[lower] + fraction * (p.crosstalk_v[upper] - p.crosstalk_v[lower]);
    };

    // a rising edge then a falling one a UI later: the odd part is one edge, the even part is dropped
    long points = std::lround(p.ui_s / p.crosstalk_step_s);
    for (long k = 0; k <= points; ++k) {
        double time = static_cast<double>(k) * p.crosstalk_step_s;
        double now = clock(time);
        double later = clock(time + p.ui_s);
        edge.response_v.push_back((now - later) / 2.0);
        edge.even_part_v = std::max(edge.even_part_v, std::fabs(now + later) / 2.0);
    }
    return edge;
}

double EdgeCrosstalk::value(double after_edge_s) const
{
    if (after_edge_s < 0.0 || after_edge_s >= ui_s || response_v.empty())
        return 0.0;
    double position = after_edge_s / step_s;
    auto lower = static_cast<std::size_t>(position);
    if (lower + 1 >= response_v.size())
        return response_v.back();
    double fraction = position - static_cast<double>(lower);
    return response_v[lower] + fraction * (response_v[lower + 1] - response_v[lower]);
}

Bits lane_bits(int lane, std::size_t count)
{
    if (lane < 0)
        throw std::out_of_range("a lane's bits need a lane of 0 or more");
    auto advance = static_cast<std::size_t>(lane_advance_bits * lane);
    Bits all = prbs7_bits(prbs7_reference_seed, count + advance);
    return Bits(all.begin() + static_cast<long>(advance), all.end());
}

LaneInputs::LaneInputs(const Parameters& parameters, const LaneSet& set, double vddq_tx, double vddq_rx)
    : p_(parameters), set_(set), input_(parameters, vddq_tx, vddq_rx), edge_(edge_crosstalk(parameters))
{
    if (set.aggressors.size() != set.lanes.size())
        throw std::invalid_argument("each lane needs its list of neighbours");
    auto count = static_cast<int>(set.lanes.size());
    for (const auto& near : set.aggressors)
        for (const auto& aggressor : near)
            if (aggressor.lane != clock_line && (aggressor.lane < 0 || aggressor.lane >= count))
                throw std::invalid_argument("a neighbour is not a lane of the set");

    clock_.origin = p_.start_s;
    clock_.ui = p_.ui_s;

    long tail = static_cast<long>(std::ceil(input_.pulse_span() / p_.ui_s)) + 64;
    auto bits = static_cast<std::size_t>(lead_uis + lane_prbs_bits + tail);
    for (int k = 0; k < count; ++k) {
        BitStream stream;
        stream.origin = p_.start_s + set.lanes[k].data_delay_s();
        stream.ui = p_.ui_s;
        stream.bits = lane_bits(k, bits);
        streams_.push_back(stream);
    }
}

double LaneInputs::data_crosstalk(int lane, double time) const
{
    const BitStream& stream = streams_[lane];
    long bit = static_cast<long>(std::floor((time - stream.origin) / stream.ui));
    if (bit < 0 || stream.bit(bit) == stream.bit(bit - 1))
        return 0.0;
    double sign = stream.bit(bit) ? 1.0 : -1.0;
    return sign * edge_.value(time - stream.launch(bit)) * input_.tx_scale();
}

double LaneInputs::value(int lane, double time) const
{
    double v = input_.level_zero() + input_.isi(time, streams_.at(lane));
    for (const auto& aggressor : set_.aggressors[lane]) {
        if (aggressor.lane == clock_line)
            v += aggressor.scale * input_.crosstalk(time, clock_);
        else
            v += aggressor.scale * data_crosstalk(aggressor.lane, time);
    }
    return v;
}

long bit_lag(const Parameters& p, bool rising, int trained_code)
{
    ClockPath path(p);
    double delay = path.delay(rising, trained_code) + p.slicer_aperture_s;
    return std::lround((delay - pulse_centre(p)) / p.ui_s);
}

LaneDecisions lane_decisions(const Parameters& p, const LaneInputs& inputs, const LaneSpread& spread, int lane,
                             bool rising, int code, int trained_code, Frame frame, long edges)
{
    ClockPath path(p);
    long lag = bit_lag(p, rising, trained_code);
    double shift = frame == Frame::actual ? spread.spine_s + spread.aperture_s(rising) : spread.data_delay_s();
    double delay = path.delay(rising, code) + p.slicer_aperture_s + shift;
    const BitStream& stream = inputs.stream(lane);

    LaneDecisions d;
    for (long edge = lead_uis; edge < lead_uis + edges; ++edge) {
        if (rising_edge(edge) != rising)
            continue;
        long bit = edge + lag;
        if (bit < 0 || bit >= static_cast<long>(stream.bits.size()))
            throw std::runtime_error("the lane's bits do not cover edge " + std::to_string(edge));
        d.instants.push_back(p.start_s + static_cast<double>(edge) * p.ui_s + delay);
        d.wanted.push_back(stream.bits[bit]);
    }
    return d;
}

bool lane_open(const Parameters& p, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
               int trained_code)
{
    check_lane(set, lane);
    const LaneSpread& spread = set.lanes[lane];
    for (bool rising : {true, false}) {
        LaneDecisions d =
            lane_decisions(p, inputs, spread, lane, rising, code, trained_code, Frame::actual, measured_uis);
        if (!(worst_decision(inputs, lane, d, 0.0, p.slicer_offset_v + spread.offset_v(rising), 0.0) > 0.0))
            return false;
    }
    return true;
}

CommonRun common_run(const Parameters& p, const LaneSet& set, int trained_code)
{
    checked_code(trained_code);
    LaneInputs inputs(p, set, p.vddq_v, p.vddq_v);
    CommonRun common;
    std::vector<int> rotations(code_count, failing_code);
    for (int code = 0; code < code_count; ++code) {
        bool every = true;
        for (int lane = 0; lane < static_cast<int>(set.lanes.size()) && every; ++lane)
            every = lane_open(p, inputs, set, lane, code, trained_code);
        common.open.push_back(every);
        if (every)
            rotations[code] = 0;
    }
    common.found = chosen_run(code_runs(rotations), common.run);
    return common;
}

double run_span_s(const Parameters& p, const CommonRun& common)
{
    if (!common.found)
        return 0.0;
    ClockPath path(p);
    double rise = path.code_delay(true, common.run.high) - path.code_delay(true, common.run.low);
    double fall = path.code_delay(false, common.run.high) - path.code_delay(false, common.run.low);
    return (rise + fall) / 2.0;
}

LaneEye lane_eye(const Parameters& p, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
                 int trained_code)
{
    check_lane(set, lane);
    const LaneSpread& spread = set.lanes[lane];
    LaneEye result;
    result.open = true;
    bool first = true;
    for (bool rising : {true, false}) {
        LaneDecisions d =
            lane_decisions(p, inputs, spread, lane, rising, code, trained_code, Frame::actual, measured_uis);
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (std::size_t k = 0; k < d.instants.size(); ++k) {
            double v = inputs.value(lane, d.instants[k]);
            if (d.wanted[k])
                lowest_one = std::min(lowest_one, v);
            else
                highest_zero = std::max(highest_zero, v);
        }
        double threshold = p.slicer_offset_v + spread.offset_v(rising);
        SlicerEye eye = eye_search(
            [&](double offset) { return worst_decision(inputs, lane, d, offset, threshold, 0.0); }, p.ui_s);
        bool inside = eye.open && eye.left_s <= 0.0 && eye.right_s >= 0.0;
        double width = eye.open ? eye.right_s - eye.left_s : 0.0;
        double height = lowest_one - highest_zero;
        if (first || height < result.height_v)
            result.height_v = height;
        if (first || width < result.width_s)
            result.width_s = width;
        result.open = result.open && inside;
        first = false;
    }
    return result;
}

long lane_errors(const Parameters& p, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
                 int trained_code, long bits)
{
    check_lane(set, lane);
    if (bits < 2 || bits > lane_prbs_bits)
        throw std::invalid_argument("the PRBS7 count must lie between 2 and " + std::to_string(lane_prbs_bits));
    const LaneSpread& spread = set.lanes[lane];
    long errors = 0;
    for (bool rising : {true, false}) {
        LaneDecisions d = lane_decisions(p, inputs, spread, lane, rising, code, trained_code, Frame::actual, bits);
        double threshold = p.slicer_offset_v + spread.offset_v(rising);
        for (std::size_t k = 0; k < d.instants.size(); ++k) {
            bool one = inputs.value(lane, d.instants[k]) - threshold > 0.0;
            if (one != (d.wanted[k] != 0))
                ++errors;
        }
    }
    return errors;
}

SkewSpread skew_spread(const std::vector<LaneSpread>& lanes)
{
    if (lanes.empty())
        throw std::invalid_argument("no lane to take a skew spread from");
    SkewSpread spread;
    spread.earliest_s = std::numeric_limits<double>::infinity();
    spread.latest_s = -std::numeric_limits<double>::infinity();
    for (const auto& lane : lanes)
        for (bool rising : {true, false}) {
            spread.earliest_s = std::min(spread.earliest_s, lane.slicer_skew_s(rising));
            spread.latest_s = std::max(spread.latest_s, lane.slicer_skew_s(rising));
        }
    return spread;
}

double table_spread_s(const SpreadSettings& s)
{
    double squares = s.driver_3sigma_s * s.driver_3sigma_s + s.aperture_3sigma_s * s.aperture_3sigma_s;
    double mismatch = std::sqrt(2.0 * squares);
    return s.trace_bound_s + s.bump_bound_s + s.spine_s + mismatch;
}

std::vector<EyeCase> lane_margin_eyes(const Parameters& p, const MarginSettings& s, const LaneSet& set, int lane)
{
    check_settings(s);
    check_lane(set, lane);
    const LaneSpread& spread = set.lanes[lane];
    double noise = s.vddq_noise_pp_v / 2.0 / p.vddq_v;
    std::vector<EyeCase> eyes;
    for (Direction direction : {Direction::up, Direction::down}) {
        double sign = direction == Direction::up ? 1.0 : -1.0;
        double tx = p.vddq_v * (1.0 - sign * (s.rails_apart + noise));
        double rx = p.vddq_v * (1.0 + sign * (s.rails_apart + noise));
        LaneInputs inputs(p, set, tx, rx);
        double threshold = p.slicer_offset_v + sign * s.slicer_offset_3sigma_v;
        for (bool rising : {true, false}) {
            LaneDecisions d =
                lane_decisions(p, inputs, spread, lane, rising, s.code, s.code, Frame::own, measured_uis);
            EyeCase eye;
            eye.rising = rising;
            eye.direction = direction;
            eye.eye = eye_search(
                [&](double offset) {
                    return worst_decision(inputs, lane, d, offset, threshold, s.slicer_resolution_v);
                },
                p.ui_s);
            eyes.push_back(eye);
        }
    }
    return eyes;
}

LaneMargin lane_margin(const std::vector<EyeCase>& eyes, const JitterTerms& jitter, double spread_pp_s,
                       double sample_s, double density, double target)
{
    if (eyes.empty())
        throw std::invalid_argument("no eye to take a margin from");
    if (!std::isfinite(spread_pp_s) || spread_pp_s < 0.0)
        throw std::invalid_argument("the skew spread must be a finite value of 0 or more");
    LaneMargin result;
    result.eyes = eyes;
    for (std::size_t k = 0; k < eyes.size(); ++k) {
        Bathtub tub = bathtub(eyes[k].eye, jitter.bounded_pp_s() + spread_pp_s, jitter.rms_s(), density);
        double margin = margin_at(target_points(tub, target), sample_s);
        if (k == 0 || margin < result.margin_s) {
            result.margin_s = margin;
            result.worst = k;
        }
    }
    return result;
}

std::size_t worst_lane(const std::vector<LaneMargin>& margins)
{
    if (margins.empty())
        throw std::invalid_argument("no lane margin to pick from");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < margins.size(); ++k)
        if (margins[k].margin_s < margins[worst].margin_s)
            worst = k;
    return worst;
}

}
