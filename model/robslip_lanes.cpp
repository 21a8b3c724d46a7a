#include "command_line.hpp"
#include "lanes.hpp"
#include "margin.hpp"
#include "parameters.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <string>

using namespace robslip;

namespace {

const char* usage =
    "usage: robslip_lanes --params FILE --code C --clock-jitter-s S --slicer-offset-3sigma-v V\n"
    "                     --duty-mismatch-3sigma-pct P [--seed N]\n"
    "prints eight data lanes on one forwarded clock, built from one corner's parameter file: each\n"
    "lane's eye, skew and offsets, the codes at which every lane is open, the timing margin at a BER\n"
    "of 1e-12 with the lanes' skew spread as a term, and each lane's PRBS7 errors; C is the single\n"
    "lane's trained code and N (default 1) seeds the lanes' spreads\n";

constexpr long maximum_seed = 1000000;

// the report is printed only once every figure is made, so a failure leaves no figure behind
std::string report;

void say(const char* format, ...) __attribute__((format(printf, 1, 2)));

void say(const char* format, ...)
{
    char text[600];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    report += text;
}

void figure(const std::string& name, double value)
{
    say("%s = %.6g\n", name.c_str(), value + 0.0);
}

std::string lane_name(int lane, const char* what)
{
    return "lane" + std::to_string(lane) + "_" + what;
}

int run(const Parameters& p, const MarginSettings& settings, const SpreadSettings& spreads)
{
    const double ui = p.ui_s;
    const int trained = settings.code;

    say("eight data lanes on one forwarded clock, an estimate from the link model; the transistors are one lane\n");

    // spreads and their sources
    figure("seed", static_cast<double>(spreads.seed));
    for (SpreadTerm term : {SpreadTerm::trace, SpreadTerm::bump, SpreadTerm::driver, SpreadTerm::aperture,
                            SpreadTerm::offset})
        figure(std::string(term_name(term)) + "_seed", static_cast<double>(term_seed(spreads.seed, term)));
    say("package trace, matched within 0.1 mm: a bound, each lane uniform from 0 to the bound\n");
    figure("assumed_trace_bound_ps", spreads.trace_bound_s * 1e12);
    say("bumps and escape routing: a bound, each lane uniform from 0 to the bound\n");
    figure("assumed_bump_bound_ps", spreads.bump_bound_s * 1e12);
    say("clock spine: lane 7's clock later than lane 0's, in even steps along the lanes, an estimate until drawn\n");
    figure("assumed_spine_ps", spreads.spine_s * 1e12);
    say("driver delay under mismatch: not measured, assumed\n");
    figure("assumed_driver_delay_3sigma_ps", spreads.driver_3sigma_s * 1e12);
    say("slicer aperture under mismatch: not measured, assumed, drawn for each slicer\n");
    figure("assumed_aperture_3sigma_ps", spreads.aperture_3sigma_s * 1e12);
    say("slicer clock-to-output under mismatch: not measured, assumed; it moves when the tree takes a\n"
        "decision, not which bit is decided, so it enters no eye and takes from the tree's setup and hold\n");
    figure("assumed_clk_to_q_3sigma_ps", spreads.clk_to_q_3sigma_s * 1e12);
    say("slicer offset under mismatch: the 3 sigma given, drawn for each slicer\n");
    figure("slicer_offset_3sigma_mv", spreads.offset_3sigma_v * 1e3);

    // crosstalk
    EdgeCrosstalk edge = edge_crosstalk(p);
    say("bumps in the order clock, lane 0 to lane 7: lane 0 takes the clock line's crosstalk_v, each data\n"
        "neighbour its edge crosstalk, lane 7 has one neighbour\n");
    say("missing measurement: the parameter file holds no data lane's single-bit crosstalk response, so a data\n"
        "neighbour's crosstalk is crosstalk_v split into one edge's response (half the difference of its\n"
        "two half periods, one UI long) at each of the neighbour's transitions, times an assumed scale\n");
    figure("assumed_data_crosstalk_scale", spreads.data_crosstalk_scale);
    double peak = 0.0;
    for (double value : edge.response_v)
        peak = std::max(peak, std::fabs(value));
    figure("edge_crosstalk_peak_mv", peak * 1e3);
    figure("dropped_even_crosstalk_mv", edge.even_part_v * 1e3);

    std::vector<LaneSpread> drawn = draw_spreads(spreads);
    LaneSet lanes = bump_order(drawn, spreads.data_crosstalk_scale);
    LaneSet alone = single_lane();

    // common run
    CommonRun single = common_run(p, alone, trained);
    CommonRun common = common_run(p, lanes, trained);
    figure("trained_code", trained);
    if (!single.found)
        throw std::runtime_error("the single lane is open at no code near the trained code " + std::to_string(trained));
    figure("single_run_low", single.run.low);
    figure("single_run_high", single.run.high);
    figure("single_run_codes", single.codes());
    figure("single_run_ps", run_span_s(p, single) * 1e12);
    if (single.run.centre() != trained)
        say("the single lane's run is centred on code %d, not on the trained code\n", single.run.centre());
    int code = trained;
    if (common.found) {
        figure("common_run_low", common.run.low);
        figure("common_run_high", common.run.high);
        figure("common_run_codes", common.codes());
        figure("common_run_ps", run_span_s(p, common) * 1e12);
        figure("run_loss_codes", single.codes() - common.codes());
        figure("run_loss_ps", (run_span_s(p, single) - run_span_s(p, common)) * 1e12);
        code = common.run.centre();
        figure("eight_lane_code", code);
    } else {
        say("no code opens every lane, so the eight lanes do not train; the lanes below are at the trained code\n");
        figure("common_run_codes", 0);
    }

    // each lane at the eight lanes' code
    LaneInputs nominal(p, lanes, p.vddq_v, p.vddq_v);
    long total_errors = 0;
    for (int lane = 0; lane < lane_count; ++lane) {
        const LaneSpread& spread = drawn[lane];
        LaneEye eye = lane_eye(p, nominal, lanes, lane, code, trained);
        long errors = lane_errors(p, nominal, lanes, lane, code, trained, lane_prbs_bits);
        total_errors += errors;
        figure(lane_name(lane, "skew_ps"), spread.skew_s() * 1e12);
        figure(lane_name(lane, "aperture_rise_ps"), spread.aperture_rise_s * 1e12);
        figure(lane_name(lane, "aperture_fall_ps"), spread.aperture_fall_s * 1e12);
        figure(lane_name(lane, "offset_rise_mv"), spread.offset_rise_v * 1e3);
        figure(lane_name(lane, "offset_fall_mv"), spread.offset_fall_v * 1e3);
        if (!eye.open)
            say("lane %d: a slicer's instant lies outside its eye\n", lane);
        figure(lane_name(lane, "eye_height_mv"), eye.height_v * 1e3);
        figure(lane_name(lane, "eye_width_ui"), eye.width_s / ui);
        figure(lane_name(lane, "prbs_errors"), static_cast<double>(errors));
    }
    figure("prbs_bits_per_lane", static_cast<double>(lane_prbs_bits));
    figure("prbs_errors", static_cast<double>(total_errors));
    say("the PRBS7 count is of wrong decisions in the noiseless model over a short run, so it proves no low\n"
        "error rate; the rate at 1e-12 is the margin's estimate below\n");

    // margin terms, as robslip_margin takes them
    figure("assumed_vdd_noise_pp_mv", settings.vdd_noise_pp_v * 1e3);
    figure("assumed_vddq_noise_pp_mv", settings.vddq_noise_pp_v * 1e3);
    figure("assumed_far_die_jitter_rms_ps", settings.far_die_jitter_rms_s * 1e12);
    figure("assumed_rails_apart_pct", settings.rails_apart * 100);
    figure("transition_density", settings.density);
    figure("ber_target", settings.target);
    figure("q_at_target", q_inverse(2.0 * settings.target / settings.density));
    ThresholdTerms threshold = threshold_terms(p, settings);
    figure("vref_rails_apart_mv", threshold.rails_apart_v * 1e3);
    figure("vddq_noise_threshold_mv", threshold.vddq_noise_v * 1e3);
    figure("threshold_shift_mv", threshold.shift_v() * 1e3);
    figure("slicer_resolution_mv", threshold.resolution_v * 1e3);
    JitterTerms jitter = jitter_terms(p, settings, settings.vdd_noise_pp_v);
    figure("duty_mismatch_ps", jitter.duty_mismatch_pp_s * 1e12);
    figure("supply_slope_ps_per_mv", supply_slope_s_per_v(p, trained) * 1e9);
    figure("supply_jitter_pp_ps", jitter.supply_pp_s * 1e12);
    figure("clock_jitter_rms_ps", jitter.clock_rms_s * 1e12);
    figure("far_die_jitter_rms_ps", jitter.far_die_rms_s * 1e12);
    figure("total_rj_rms_ps", jitter.rms_s() * 1e12);

    // the single lane, as robslip_margin gives it with no drift
    std::vector<EyeCase> single_eyes = margin_eyes(p, settings);
    LinkMargin single_margin = link_margin(single_eyes, jitter, 0.0, settings.density, settings.target);
    figure("single_lane_margin_ui", single_margin.margin_s() / ui);

    // skew spread about the middle of the earliest and latest slicer
    SkewSpread skew = skew_spread(drawn);
    figure("skew_earliest_ps", skew.earliest_s * 1e12);
    figure("skew_latest_ps", skew.latest_s * 1e12);
    figure("skew_centre_ps", skew.centre_s() * 1e12);
    figure("skew_spread_pp_ps", skew.pp_s() * 1e12);
    figure("bounded_pp_ps", (jitter.bounded_pp_s() + skew.pp_s()) * 1e12);

    std::vector<LaneMargin> margins;
    std::vector<LaneMargin> widest;
    double table = table_spread_s(spreads);
    for (int lane = 0; lane < lane_count; ++lane) {
        std::vector<EyeCase> eyes = lane_margin_eyes(p, settings, lanes, lane);
        margins.push_back(lane_margin(eyes, jitter, skew.pp_s(), 0.0, settings.density, settings.target));
        widest.push_back(lane_margin(eyes, jitter, table, 0.0, settings.density, settings.target));
        figure(lane_name(lane, "margin_ui"), margins.back().margin_s / ui);
    }
    std::size_t worst = worst_lane(margins);
    const EyeCase& limit = margins[worst].eyes[margins[worst].worst];
    say("lane %zu's %s slicer with the threshold moved %s sets the margin\n", worst,
                limit.rising ? "rising" : "falling", direction_name(limit.direction));
    if (!limit.eye.open)
        say("that eye is closed at the moved threshold\n");
    figure("worst_lane", static_cast<double>(worst));
    figure("eye_left_ui", limit.eye.left_s / ui);
    figure("eye_right_ui", limit.eye.right_s / ui);
    figure("timing_margin_ui", margins[worst].margin_s / ui);

    // the same lanes at the widest spread of the table in place of the drawn one
    say("at the table's widest spread, bounds added and the mismatch terms as the 3-sigma difference of two lanes:\n");
    figure("table_spread_pp_ps", table * 1e12);
    figure("table_timing_margin_ui", widest[worst_lane(widest)].margin_s / ui);
    return 0;
}

}

int main(int argc, char** argv)
{
    MarginSettings settings;
    SpreadSettings spreads;
    std::string params_path;
    try {
        CommandLine line(argc, argv,
                         {"--params", "--code", "--clock-jitter-s", "--slicer-offset-3sigma-v",
                          "--duty-mismatch-3sigma-pct", "--seed"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        params_path = line.text("--params");
        settings.code = static_cast<int>(line.integer("--code"));
        settings.clock_jitter_rms_s = line.number("--clock-jitter-s");
        settings.slicer_offset_3sigma_v = line.number("--slicer-offset-3sigma-v");
        settings.duty_mismatch_3sigma_pct = line.number("--duty-mismatch-3sigma-pct");
        long seed = line.integer("--seed", 1);
        if (seed < 0 || seed > maximum_seed)
            throw UsageError("--seed must lie between 0 and " + std::to_string(maximum_seed));
        spreads.seed = static_cast<unsigned long>(seed);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_lanes: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);
        say("parameters of corner %s from %s\n", p.corner.c_str(), params_path.c_str());
        settings.slicer_resolution_v = p.slicer_resolution_v;
        check_settings(settings);
        spreads.offset_3sigma_v = settings.slicer_offset_3sigma_v;
        int status = run(p, settings, spreads);
        std::fputs(report.c_str(), stdout);
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_lanes: %s\n", error.what());
        return 1;
    }
}
