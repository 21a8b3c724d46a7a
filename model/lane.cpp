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
        edge += gap.resume - gap.stop;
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

Lane::Lane(const Parameters& parameters, const BitStream& stream, const ForwardedClock& clock,
           const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
           double extra_offset_v)
    : p_(parameters), stream_(stream), clock_(clock), input_(input), path_(path),
      conditions_(conditions), offset_v_(parameters.slicer_offset_v + extra_offset_v)
{
    for (std::size_t i = 1; i < clock_.gaps.size(); ++i)
        if (clock_.gaps[i].stop < clock_.gaps[i - 1].resume)
            throw std::invalid_argument("forwarded clock gaps overlap or are out of order");
    for (const auto& gap : clock_.gaps)
        if (gap.resume <= gap.stop
            || (gap.resume != std::numeric_limits<long>::max() && (gap.resume - gap.stop) % 2 != 0))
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
    double nominal = stream_.launch(edge) + lag_;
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
    std::uint8_t q = 0;
    for (int j = 0; j < 8; ++j)
        if (decision(clock_.edge(present_ + j)))
            q |= static_cast<std::uint8_t>(1u << j);
    present_ += 8;
    ++index_;
    return q;
}

double Lane::sample_time(long edge) const
{
    bool rising = rising_edge(edge);
    double source = stream_.launch(edge);
    double arrival = source + p_.clock_rise_delay_s;
    int code = code_at(arrival);
    Conditions::Knot now = conditions_.at(arrival);
    return source + path_.delay(rising, code) + path_.drift(code, now.temp_c, now.vdd_v) + now.shift_s
           + p_.slicer_aperture_s;
}

bool Lane::decision(long edge) const
{
    double v = input_.value(sample_time(edge), stream_, true);
    return v - offset_v_ > 0.0;
}

}
