#pragma once

#include "channel.hpp"

#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace robslip {

// assumed amplitudes, not measured here
constexpr double assumed_vdd_noise_pp_v = 20e-3;
constexpr double assumed_vddq_noise_pp_v = 10e-3;
constexpr double assumed_far_die_jitter_rms_s = 2e-12;
constexpr double assumed_rails_apart = 0.05;
constexpr double prbs_transition_density = 0.5;
constexpr double margin_ber_target = 1e-12;

constexpr double not_given = std::numeric_limits<double>::quiet_NaN();

double q_function(double x);
double log_q_function(double x);
double q_inverse(double probability);

// deterministic eye of one slicer, edges relative to its trained sampling instant
struct SlicerEye {
    double left_s = 0.0;
    double right_s = 0.0;
    bool open = false;
};

// centre of the pulse between its half-height crossings, from the start of the bit at the source
double pulse_centre(const Parameters& parameters);

// the eye about offset 0 of a function of the sampling offset that is positive where every
// decision is right: its edges to 1 fs, or the widest open stretch within a UI either side
// when offset 0 is outside it
SlicerEye eye_search(const std::function<double(double)>& worst, double ui);

// the decision must lie beyond band_v on the right side of threshold_v
SlicerEye slicer_eye(const Parameters& parameters, const SlicerInput& input, const ClockPath& path, int code,
                     bool rising, double threshold_v, double band_v);

// dual-Dirac bathtub of one eye after its bounded terms
struct Bathtub {
    double left_s = 0.0;
    double right_s = 0.0;
    double sigma_s = 0.0;
    double density = prbs_transition_density;

    double ber(double time) const;
    double log10_ber(double time) const;
};

Bathtub bathtub(const SlicerEye& eye, double bounded_pp_s, double sigma_s, double density);

struct TargetPoints {
    double left_s = 0.0;
    double right_s = 0.0;
    bool open = false;
};

// where the bathtub reaches the target on each side; a bathtub that never does gives its floor for both
TargetPoints target_points(const Bathtub& tub, double target);

// twice the distance from the sampling point to the nearer target point, negative outside them
double margin_at(const TargetPoints& points, double sample_s);

struct MarginSettings {
    int code = -1;
    double clock_jitter_rms_s = not_given;
    double slicer_offset_3sigma_v = not_given;
    double duty_mismatch_3sigma_pct = not_given;
    double slicer_resolution_v = not_given;
    double vdd_noise_pp_v = assumed_vdd_noise_pp_v;
    double vddq_noise_pp_v = assumed_vddq_noise_pp_v;
    double far_die_jitter_rms_s = assumed_far_die_jitter_rms_s;
    double rails_apart = assumed_rails_apart;
    double density = prbs_transition_density;
    double target = margin_ber_target;
};

// throws with the name of the first term missing or out of range
void check_settings(const MarginSettings& settings);

struct ThresholdTerms {
    double rails_apart_v = 0.0;
    double vddq_noise_v = 0.0;
    double offset_v = 0.0;
    double resolution_v = 0.0;
    double shift_v() const { return rails_apart_v + vddq_noise_v + offset_v; }
};

ThresholdTerms threshold_terms(const Parameters& parameters, const MarginSettings& settings);

struct JitterTerms {
    double duty_mismatch_pp_s = 0.0;
    double supply_pp_s = 0.0;
    double clock_rms_s = 0.0;
    double far_die_rms_s = 0.0;
    double bounded_pp_s() const { return duty_mismatch_pp_s + supply_pp_s; }
    double rms_s() const;
};

// supply slope of the drift table at a code, at the parameter file's own temperature and supply
double supply_slope_s_per_v(const Parameters& parameters, int code);
JitterTerms jitter_terms(const Parameters& parameters, const MarginSettings& settings, double vdd_noise_pp_v);

// the threshold moved up (the sending rail low, the receiving rail high, offset positive) or down
enum class Direction { up, down };
const char* direction_name(Direction direction);

struct EyeCase {
    bool rising = true;
    Direction direction = Direction::up;
    SlicerEye eye;
};

// both slicers at both directions of the threshold error, at the settings' code
std::vector<EyeCase> margin_eyes(const Parameters& parameters, const MarginSettings& settings);

struct CaseMargin {
    const EyeCase* source = nullptr;
    Bathtub tub;
    TargetPoints points;
    double margin_s = 0.0;
};

struct LinkMargin {
    std::vector<CaseMargin> cases;
    std::size_t worst = 0;
    double sample_s = 0.0;
    double margin_s() const { return cases.at(worst).margin_s; }
};

// the worst of every eye case for one sampling point and one set of jitter terms
LinkMargin link_margin(const std::vector<EyeCase>& eyes, const JitterTerms& jitter, double sample_s,
                       double density, double target);

// the worse direction of one slicer
std::size_t worse_direction(const LinkMargin& margin, bool rising);

struct ScanPoint {
    double change = 0.0;
    double margin_ui = 0.0;
};

// first change at which the margin falls below a level, interpolated between scan points;
// reached is false when the scan never gets there
struct LevelCrossing {
    double change = 0.0;
    bool reached = false;
};

LevelCrossing level_crossing(const std::vector<ScanPoint>& scan, double level);

// the nearer of two crossings; one that is reached comes before one that is not
LevelCrossing nearer_crossing(const LevelCrossing& a, const LevelCrossing& b);

std::vector<double> scan_steps(double end, double step);

// the margin in UI at a sampling point, each case's target points fixed
struct MarginCurve {
    std::vector<TargetPoints> points;
    double ui_s = 0.0;
    double operator()(double sample_s) const;
};

MarginCurve margin_curve(const LinkMargin& margin, double ui_s);

struct OperatingPoint {
    double temp_c = 0.0;
    double vdd_v = 0.0;
};

// the clock path's delay at the trained code, from the corner's own conditions
using DriftOf = std::function<double(const OperatingPoint&)>;

// the margin of a lane trained at one point and run at another
double margin_after(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained,
                    const OperatingPoint& running);

// one variable moved each way from training, up to `lower` and `higher` from it
struct SidedScan {
    std::vector<ScanPoint> lower;
    std::vector<ScanPoint> higher;
};

SidedScan temp_scan(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained, double lower_c,
                    double higher_c, double step_c);
SidedScan vdd_scan(const MarginCurve& margin, const DriftOf& drift, const OperatingPoint& trained, double lower_v,
                   double higher_v, double step_v);

struct SidedCrossing {
    LevelCrossing lower;
    LevelCrossing higher;
    LevelCrossing nearer() const { return nearer_crossing(lower, higher); }
};

SidedCrossing sided_crossing(const SidedScan& scan, double level);

// the margin in UI against the vdd noise amplitude, at a fixed sampling point
std::vector<ScanPoint> noise_scan(const Parameters& parameters, const MarginSettings& settings,
                                  const std::vector<EyeCase>& eyes, double sample_s, double end_v, double step_v);

// the datasheet's range of temperature and supply, and the steps that cover it
struct RangeGrid {
    double temp_low_c = -40.0;
    double temp_high_c = 105.0;
    double vdd_low_v = 1.71;
    double vdd_high_v = 1.89;
    double temp_step_c = 1.0;
    double vdd_step_v = 2.5e-3;
    std::vector<double> temps() const;
    std::vector<double> vdds() const;
};

// the smallest change of one variable, over every training point of the range, at which the margin
// falls to a level; not reached when no training point gets there inside the range
struct ChangeLimit {
    LevelCrossing crossing;
    OperatingPoint trained;
    bool higher = false;
};

ChangeLimit temp_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range, double level);
ChangeLimit vdd_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range, double level);

// both variables together: the smallest share of the two scales that a change needs, over every pair
// of training and running points of the range, to bring the margin to a level
struct CombinedLimit {
    double share = 0.0;
    bool reached = false;
    OperatingPoint trained;
    OperatingPoint running;
};

CombinedLimit combined_change_limit(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range,
                                    double level, double temp_scale_c, double vdd_scale_v);

// the least margin over every pair of training and running points of the range
struct RangeWorst {
    double margin_ui = 0.0;
    OperatingPoint trained;
    OperatingPoint running;
};

RangeWorst range_worst(const MarginCurve& margin, const DriftOf& drift, const RangeGrid& range);

}
