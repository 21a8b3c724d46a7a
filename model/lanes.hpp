#pragma once

#include "channel.hpp"
#include "margin.hpp"
#include "model_eye.hpp"
#include "prbs.hpp"

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace robslip {

constexpr int lane_count = 8;
constexpr long lane_prbs_bits = 4096;

// lane-to-lane spreads, bounds and 3-sigma values
struct SpreadSettings {
    double trace_bound_s = 1e-12;
    double bump_bound_s = 5e-12;
    double spine_s = 5e-12;
    double driver_3sigma_s = 5e-12;
    double aperture_3sigma_s = 5e-12;
    double clk_to_q_3sigma_s = 10e-12;
    double offset_3sigma_v = 0.0;
    double data_crosstalk_scale = 1.0;
    unsigned long seed = 1;
};

// the draws of each term come from their own generator
enum class SpreadTerm { trace = 1, bump, driver, aperture, offset };
const char* term_name(SpreadTerm term);
unsigned long term_seed(unsigned long seed, SpreadTerm term);

// uniform and normal draws made here from mt19937_64, whose sequence the standard fixes, so the
// numbers do not depend on the library's distributions
class Draws {
public:
    explicit Draws(unsigned long seed) : engine_(seed) {}
    double uniform();
    double normal();

private:
    std::mt19937_64 engine_;
};

struct LaneSpread {
    double trace_s = 0.0;
    double bump_s = 0.0;
    double driver_s = 0.0;
    double spine_s = 0.0;
    double aperture_rise_s = 0.0;
    double aperture_fall_s = 0.0;
    double offset_rise_v = 0.0;
    double offset_fall_v = 0.0;

    // data later than its reference, clock later at the lane, and the data against each slicer's instant
    double data_delay_s() const { return trace_s + bump_s + driver_s; }
    double skew_s() const { return data_delay_s() - spine_s; }
    double slicer_skew_s(bool rising) const;
    double aperture_s(bool rising) const { return rising ? aperture_rise_s : aperture_fall_s; }
    double offset_v(bool rising) const { return rising ? offset_rise_v : offset_fall_v; }
};

std::vector<LaneSpread> draw_spreads(const SpreadSettings& settings);

// a neighbour whose crosstalk reaches a lane: the clock line or another data lane
constexpr int clock_line = -1;

struct Aggressor {
    int lane = clock_line;
    double scale = 1.0;
};

struct LaneSet {
    std::vector<LaneSpread> lanes;
    std::vector<std::vector<Aggressor>> aggressors;
};

// bumps in the order clock, lane 0 to lane 7, with nothing beyond lane 7
LaneSet bump_order(const std::vector<LaneSpread>& lanes, double data_crosstalk_scale);

// the single lane, lane 0 alone beside the clock line
LaneSet single_lane();

// the clock line's crosstalk split into the response to one edge, for a data lane as aggressor
struct EdgeCrosstalk {
    std::vector<double> response_v;
    double step_s = 0.0;
    double ui_s = 0.0;
    double even_part_v = 0.0;

    double value(double after_edge_s) const;
};

EdgeCrosstalk edge_crosstalk(const Parameters& parameters);

// lane k sends the reference PRBS7 advanced by 16 k bits
Bits lane_bits(int lane, std::size_t count);

class LaneInputs {
public:
    LaneInputs(const Parameters& parameters, const LaneSet& set, double vddq_tx, double vddq_rx);

    double value(int lane, double time) const;
    const BitStream& stream(int lane) const { return streams_.at(lane); }
    std::size_t count() const { return streams_.size(); }

private:
    const Parameters& p_;
    const LaneSet& set_;
    SlicerInput input_;
    EdgeCrosstalk edge_;
    BitStream clock_;
    std::vector<BitStream> streams_;

    double data_crosstalk(int lane, double time) const;
};

// where a slicer's instants sit: at the lane's own clock, or moved with its data to the single lane's place
enum class Frame { actual, own };

struct LaneDecisions {
    std::vector<double> instants;
    std::vector<std::uint8_t> wanted;
};

// the bit each slicer must decide is fixed by the single lane at the trained code
long bit_lag(const Parameters& parameters, bool rising, int trained_code);

LaneDecisions lane_decisions(const Parameters& parameters, const LaneInputs& inputs, const LaneSpread& spread,
                             int lane, bool rising, int code, int trained_code, Frame frame, long edges);

// every decision of the lane's two slicers beyond its own threshold, over two PRBS7 periods
bool lane_open(const Parameters& parameters, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
               int trained_code);

struct CommonRun {
    std::vector<bool> open;
    CodeRun run;
    bool found = false;
    int codes() const { return found ? run.width() : 0; }
};

// the codes at which every lane of the set is open, and the run that training would take
CommonRun common_run(const Parameters& parameters, const LaneSet& set, int trained_code);

double run_span_s(const Parameters& parameters, const CommonRun& common);

struct LaneEye {
    double height_v = 0.0;
    double width_s = 0.0;
    bool open = false;
};

// eye at the lane's instants at a code, at its own threshold and no band
LaneEye lane_eye(const Parameters& parameters, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
                 int trained_code);

// errors of the lane's decisions over a number of bits at a code
long lane_errors(const Parameters& parameters, const LaneInputs& inputs, const LaneSet& set, int lane, int code,
                 int trained_code, long bits);

// the spread of every slicer's skew about the middle of the earliest and the latest
struct SkewSpread {
    double earliest_s = 0.0;
    double latest_s = 0.0;
    double centre_s() const { return (earliest_s + latest_s) / 2.0; }
    double pp_s() const { return latest_s - earliest_s; }
};

SkewSpread skew_spread(const std::vector<LaneSpread>& lanes);

// the widest spread the table allows between two lanes: the bounds added, and the mismatch terms'
// difference between two lanes at 3 sigma
double table_spread_s(const SpreadSettings& settings);

// both slicers at both threshold directions as margin_eyes takes them, in the lane's own frame at the code
std::vector<EyeCase> lane_margin_eyes(const Parameters& parameters, const MarginSettings& settings,
                                      const LaneSet& set, int lane);

// the worst eye case of one lane, its bathtub narrowed by the skew spread besides the bounded terms
struct LaneMargin {
    std::vector<EyeCase> eyes;
    std::size_t worst = 0;
    double margin_s = 0.0;
};

LaneMargin lane_margin(const std::vector<EyeCase>& eyes, const JitterTerms& jitter, double spread_pp_s,
                       double sample_s, double density, double target);

// the first lane of the lowest margin
std::size_t worst_lane(const std::vector<LaneMargin>& margins);

}
