#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace robslip {

Conditions Conditions::steady(double temp_c, double vdd_v, double shift_s)
{
    Conditions conditions;
    conditions.knots.push_back({0.0, temp_c, vdd_v, shift_s});
    return conditions;
}

Conditions::Knot Conditions::at(double time) const
{
    if (knots.empty())
        throw std::logic_error("conditions without a knot");
    if (time <= knots.front().time)
        return knots.front();
    if (time >= knots.back().time)
        return knots.back();

    auto upper = std::upper_bound(knots.begin(), knots.end(), time,
                                  [](double t, const Knot& knot) { return t < knot.time; });
    const Knot& b = *upper;
    const Knot& a = *(upper - 1);
    double f = (time - a.time) / (b.time - a.time);
    return {time, a.temp_c + f * (b.temp_c - a.temp_c), a.vdd_v + f * (b.vdd_v - a.vdd_v),
            a.shift_s + f * (b.shift_s - a.shift_s)};
}

long ForwardedClock::edge(long present_index) const
{
    long edge = present_index;
    for (const Gap& gap : gaps) {
        if (edge < gap.stop)
            break;
        if (gap.resume == std::numeric_limits<long>::max())
            return gap.resume;
        edge += gap.resume - gap.stop + gap.uncounted;
    }
    return edge;
}

bool ForwardedClock::present(long edge) const
{
    if (edge < 0)
        return false;
    for (const Gap& gap : gaps)
        if (edge >= gap.stop && edge < gap.resume)
            return false;
    return true;
}

std::vector<DataLane> drawn_lanes(const LaneSet& set)
{
    std::vector<DataLane> lanes;
    for (std::size_t k = 0; k < set.lanes.size(); ++k) {
        const LaneSpread& spread = set.lanes[k];
        DataLane lane;
        lane.data_delay_s = spread.data_delay_s();
        lane.clock_delay_s = spread.spine_s;
        lane.aperture_rise_s = spread.aperture_rise_s;
        lane.aperture_fall_s = spread.aperture_fall_s;
        lane.offset_rise_v = spread.offset_rise_v;
        lane.offset_fall_v = spread.offset_fall_v;
        lane.neighbours = set.aggressors.at(k);
        lanes.push_back(lane);
    }
    return lanes;
}

namespace {

DataLane single_data_lane(double offset_v)
{
    DataLane lane;
    lane.offset_rise_v = offset_v;
    lane.offset_fall_v = offset_v;
    return lane;
}

}

Lane::Lane(const Parameters& parameters, const BitStream& stream, const ForwardedClock& clock,
           const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
           double extra_offset_v)
    : Lane(parameters, std::vector<BitStream>(), clock, input, path, conditions, {single_data_lane(extra_offset_v)})
{
    streams_.assign(1, &stream);
}

Lane::Lane(const Parameters& parameters, const std::vector<BitStream>& streams, const ForwardedClock& clock,
           const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
           const std::vector<DataLane>& lanes)
    : p_(parameters), clock_(clock), input_(input),
      path_(path), conditions_(conditions), offset_v_(parameters.slicer_offset_v), lanes_(lanes)
{
    for (const auto& stream : streams)
        streams_.push_back(&stream);
    if (lanes_.empty())
        throw std::invalid_argument("a lane needs at least one data lane");
    if (!streams.empty() && streams.size() != lanes_.size())
        throw std::invalid_argument("each data lane needs the far die's stream of that lane");
    int count = static_cast<int>(lanes_.size());
    bool data_neighbours = false;
    for (const auto& lane : lanes_) {
        if (!(lane.error_rate >= 0.0 && lane.error_rate < 0.5))
            throw std::invalid_argument("a lane's error rate must lie from 0 to below 0.5");
        for (const auto& neighbour : lane.neighbours) {
            if (neighbour.lane != clock_line && (neighbour.lane < 0 || neighbour.lane >= count))
                throw std::invalid_argument("a neighbour is not a lane of the set");
            data_neighbours = data_neighbours || neighbour.lane != clock_line;
        }
        errors_.push_back(lane.error_rate > 0.0 ? std::make_unique<Draws>(lane.error_seed) : nullptr);
    }
    if (data_neighbours)
        edge_ = edge_crosstalk(parameters);

    for (std::size_t i = 1; i < clock_.gaps.size(); ++i)
        if (clock_.gaps[i].stop < clock_.gaps[i - 1].resume)
            throw std::invalid_argument("forwarded clock gaps overlap or are out of order");
    for (const auto& gap : clock_.gaps)
        if (gap.resume <= gap.stop
            || (gap.resume != std::numeric_limits<long>::max() && (gap.resume - gap.stop) % 2 != 0)
            || gap.uncounted < 0 || gap.uncounted % 2 != 0)
            throw std::invalid_argument("a forwarded clock gap must remove a whole number of periods");

    // strobe m has its q0 edge at tree_strobe_edge + 8 m
    lag_ = p_.tree_strobe_s - p_.tree_strobe_edge * p_.ui_s;
    present_ = p_.tree_strobe_edge % 8;
    index_ = -(p_.tree_strobe_edge / 8);
    codes_.push_back({-never, code_count - 1});
}

int Lane::code_at(double time) const
{
    for (auto change = codes_.rbegin(); change != codes_.rend(); ++change)
        if (change->time <= time)
            return change->code;
    return codes_.front().code;
}

void Lane::set_code(double time, int code)
{
    checked_code(code);
    if (code == codes_.back().code)
        return;
    codes_.push_back({time, code});
    while (codes_.size() > 64)
        codes_.pop_front();
}

void Lane::toggle_skip(double time)
{
    toggles_.push_back(time + p_.skip_latency_s);
}

double Lane::strobe_time(long present_index) const
{
    long edge = clock_.edge(present_index);
    if (edge == std::numeric_limits<long>::max())
        return never;
    double nominal = streams_.front()->launch(edge) + lag_;
    Conditions::Knot now = conditions_.at(nominal);
    int code = code_at(nominal);
    return nominal + path_.code_delay(true, code) + path_.drift(code, now.temp_c, now.vdd_v) + now.shift_s;
}

double Lane::next_strobe()
{
    // a skip moves every strobe later than its toggle plus the synchroniser latency
    double time = strobe_time(present_);
    while (!toggles_.empty() && time > toggles_.front() && time != never) {
        toggles_.pop_front();
        present_ += std::lround(p_.skip_slip_ui);
        ++slips_;
        time = strobe_time(present_);
    }
    return time;
}

std::uint8_t Lane::take_strobe()
{
    std::vector<std::uint8_t> q;
    take_strobe(q);
    return q.front();
}

void Lane::take_strobe(std::vector<std::uint8_t>& q)
{
    q.assign(lanes_.size(), 0);
    for (int j = 0; j < 8; ++j) {
        long edge = clock_.edge(present_ + j);
        for (int k = 0; k < lanes(); ++k)
            if (decision(k, edge))
                q[k] |= static_cast<std::uint8_t>(1u << j);
    }
    present_ += 8;
    ++index_;
}

double Lane::sample_time(long edge) const
{
    bool rising = rising_edge(edge);
    double source = streams_.front()->launch(edge);
    double arrival = source + p_.clock_rise_delay_s;
    int code = code_at(arrival);
    Conditions::Knot now = conditions_.at(arrival);
    return source + path_.delay(rising, code) + path_.drift(code, now.temp_c, now.vdd_v) + now.shift_s
           + p_.slicer_aperture_s;
}

double Lane::neighbour(int lane, double time) const
{
    const DataLane& data = lanes_[lane];
    if (data.dead)
        return 0.0;
    const BitStream& stream = *streams_[lane];
    double local = time - data.data_delay_s;
    long bit = static_cast<long>(std::floor((local - stream.origin) / stream.ui));
    if (bit < 0 || stream.bit(bit) == stream.bit(bit - 1))
        return 0.0;
    double sign = stream.bit(bit) ? 1.0 : -1.0;
    return sign * edge_.value(local - stream.launch(bit)) * input_.tx_scale();
}

double Lane::value(int lane, double time) const
{
    const DataLane& data = lanes_.at(lane);
    const BitStream& stream = *streams_.at(lane);
    double v = input_.level_zero();
    if (!data.dead)
        v += input_.isi(time - data.data_delay_s, stream);
    for (const auto& aggressor : data.neighbours) {
        if (aggressor.lane == clock_line)
            v += aggressor.scale * input_.crosstalk(time, *streams_.front());
        else
            v += aggressor.scale * neighbour(aggressor.lane, time);
    }
    return v;
}

bool Lane::decision(int lane, long edge) const
{
    const DataLane& data = lanes_[lane];
    bool rising = rising_edge(edge);
    double sample = sample_time(edge) + data.clock_delay_s + data.aperture_s(rising);
    bool one = value(lane, sample) - offset_v_ - data.offset_v(rising) > 0.0;

    // a lane with bit errors flips each decision at its rate, from its own seeded draws
    if (errors_[lane] && errors_[lane]->uniform() < data.error_rate)
        one = !one;
    return one;
}

}
