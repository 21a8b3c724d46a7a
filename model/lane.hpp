#pragma once

#include "channel.hpp"
#include "lanes.hpp"

#include <cstdint>
#include <deque>
#include <limits>
#include <memory>
#include <vector>

namespace robslip {

constexpr double never = std::numeric_limits<double>::infinity();

// die temperature, supply and an added clock path delay, linear between knots
struct Conditions {
    struct Knot {
        double time;
        double temp_c;
        double vdd_v;
        double shift_s;
    };
    std::vector<Knot> knots;

    static Conditions steady(double temp_c, double vdd_v, double shift_s = 0.0);
    Knot at(double time) const;
};

// the far die's forwarded clock: source edge n at origin + n * ui unless a gap removes it; a restart
// can leave the dividers a few edges behind, which then arrive without being counted
struct ForwardedClock {
    struct Gap {
        long stop;
        long resume;
        long uncounted = 0;
    };
    std::vector<Gap> gaps;

    // edge index once the edges missing from the gaps are skipped
    long edge(long present_index) const;
    bool present(long edge) const;
};

// one data lane of a die's receiver against the lane that the parameter file describes: its data and its
// slicers' clock later by the two delays, and each decision flipped at the error rate
struct DataLane {
    double data_delay_s = 0.0;
    double clock_delay_s = 0.0;
    double aperture_rise_s = 0.0;
    double aperture_fall_s = 0.0;
    double offset_rise_v = 0.0;
    double offset_fall_v = 0.0;
    std::vector<Aggressor> neighbours = std::vector<Aggressor>(1);
    bool dead = false;
    double error_rate = 0.0;
    unsigned long error_seed = 1;

    double aperture_s(bool rising) const { return rising ? aperture_rise_s : aperture_fall_s; }
    double offset_v(bool rising) const { return rising ? offset_rise_v : offset_fall_v; }
};

// lanes from the drawn spreads, in bump order beside the clock line
std::vector<DataLane> drawn_lanes(const LaneSet& set);

// one direction of the link: the far die's bits sampled by the near die's slicers and trees, all lanes
// on the one clock path and tree clock
class Lane {
public:
    Lane(const Parameters& parameters, const BitStream& stream, const ForwardedClock& clock,
         const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
         double extra_offset_v = 0.0);
    Lane(const Parameters& parameters, const std::vector<BitStream>& streams, const ForwardedClock& clock,
         const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
         const std::vector<DataLane>& lanes);

    double next_strobe();
    std::uint8_t take_strobe();
    void take_strobe(std::vector<std::uint8_t>& q);
    int lanes() const { return static_cast<int>(lanes_.size()); }
    const DataLane& data_lane(int lane) const { return lanes_.at(lane); }
    long strobe_index() const { return index_; }
    int slips() const { return slips_; }

    void set_code(double time, int code);
    void toggle_skip(double time);
    int code() const { return codes_.back().code; }

    double sample_time(long edge) const;
    bool decision(long edge) const { return decision(0, edge); }
    bool decision(int lane, long edge) const;
    double value(int lane, double time) const;

private:
    struct CodeChange {
        double time;
        int code;
    };

    int code_at(double time) const;
    double strobe_time(long present_index) const;
    double neighbour(int lane, double time) const;

    const Parameters& p_;
    std::vector<const BitStream*> streams_;
    const ForwardedClock& clock_;
    const SlicerInput& input_;
    const ClockPath& path_;
    const Conditions& conditions_;
    double offset_v_;
    double lag_;
    std::vector<DataLane> lanes_;
    EdgeCrosstalk edge_;
    std::vector<std::unique_ptr<Draws>> errors_;

    std::deque<CodeChange> codes_;
    std::deque<double> toggles_;
    long present_ = 0;
    long index_ = 0;
    int slips_ = 0;
};

}
