#pragma once

#include "channel.hpp"

#include <cstdint>
#include <deque>
#include <limits>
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

// the far die's forwarded clock: source edge n at origin + n * ui unless a gap removes it
struct ForwardedClock {
    struct Gap {
        long stop;
        long resume;
    };
    std::vector<Gap> gaps;

    // edge index once the edges missing from the gaps are skipped
    long edge(long present_index) const;
    bool present(long edge) const;
};

// one direction of the link: the far die's bits sampled by the near die's slicers and tree
class Lane {
public:
    Lane(const Parameters& parameters, const BitStream& stream, const ForwardedClock& clock,
         const SlicerInput& input, const ClockPath& path, const Conditions& conditions,
         double extra_offset_v = 0.0);

    double next_strobe();
    std::uint8_t take_strobe();
    long strobe_index() const { return index_; }
    int slips() const { return slips_; }

    void set_code(double time, int code);
    void toggle_skip(double time);
    int code() const { return codes_.back().code; }

    double sample_time(long edge) const;
    bool decision(long edge) const;

private:
    struct CodeChange {
        double time;
        int code;
    };

    int code_at(double time) const;
    double strobe_time(long present_index) const;

    const Parameters& p_;
    const BitStream& stream_;
    const ForwardedClock& clock_;
    const SlicerInput& input_;
    const ClockPath& path_;
    const Conditions& conditions_;
    double offset_v_;
    double lag_;

    std::deque<CodeChange> codes_;
    std::deque<double> toggles_;
    long present_ = 0;
    long index_ = 0;
    int slips_ = 0;
};

}
