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

std::vector<double> scan_steps(double end, double step);

}
