#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "lanes.hpp"

#include <cmath>
#include <sstream>

using namespace robslip;

namespace {

constexpr double ps = 1e-12;
constexpr double q_at_1e12 = 6.838551;

// the trained code of the synthetic lane, whose rising instants sit mid-bit
constexpr int centred_code = 62;

Parameters parameters(const synthetic::ParameterSettings& settings)
{
    std::istringstream input(synthetic::parameter_file(settings));
    return read_parameters(input, "synthetic");
}

// a clean trapezoid about 0 V with no crosstalk: a decision is right only between the 100 ps edges,
// which are centred 100 ps and 600 ps after its bit's launch
synthetic::ParameterSettings clean()
{
    synthetic::ParameterSettings settings;
    settings.crosstalk = 0.0;
    return settings;
}

MarginSettings complete(int code)
{
    MarginSettings settings;
    settings.code = code;
    settings.clock_jitter_rms_s = 1 * ps;
    settings.slicer_offset_3sigma_v = 0.03;
    settings.duty_mismatch_3sigma_pct = 0.0;
    settings.slicer_resolution_v = 2e-3;
    settings.rails_apart = 0.0;
    settings.vddq_noise_pp_v = 0.0;
    return settings;
}

// eight lanes with no spread but the data delays given, lane 0 beside the clock and no data crosstalk
LaneSet delayed(const std::vector<double>& delays)
{
    std::vector<LaneSpread> lanes(delays.size());
    for (std::size_t k = 0; k < delays.size(); ++k)
        lanes[k].trace_s = delays[k];
    return bump_order(lanes, 0.0);
}

EyeCase eye_case(bool rising, Direction direction, double left, double right)
{
    EyeCase result;
    result.rising = rising;
    result.direction = direction;
    result.eye.left_s = left;
    result.eye.right_s = right;
    result.eye.open = true;
    return result;
}

JitterTerms jitter(double bounded, double rms)
{
    JitterTerms terms;
    terms.supply_pp_s = bounded;
    terms.clock_rms_s = rms;
    return terms;
}

std::vector<std::string> tool_arguments(const check::TemporaryFolder& folder)
{
    return {"--params", folder.path("params.txt"), "--code", std::to_string(centred_code), "--clock-jitter-s",
            "1e-12", "--slicer-offset-3sigma-v", "0.0187", "--duty-mismatch-3sigma-pct", "5.16"};
}

}

TEST_CASE(lanes_single_run_of_a_trapezoid)
{
    // rising instants sit 1920 + 15 c ps after their edge and decide the bit 5 UI back, so the rising slicer
    // is right for 680 < 15 c < 1180 (codes 46 to 78); the falling one at 1925 + 15.15 c ps for 45 to 77
    Parameters p = parameters(clean());
    CHECK(bit_lag(p, true, centred_code) == 5);
    CHECK(bit_lag(p, false, centred_code) == 5);
    CommonRun single = common_run(p, single_lane(), centred_code);
    CHECK(single.found);
    CHECK(single.run.low == 46);
    CHECK(single.run.high == 77);
    CHECK(single.codes() == 32);
    CHECK_NEAR(run_span_s(p, single), 31 * 15 * 1.005 * ps, 1e-3 * ps);
}

TEST_CASE(lanes_known_skews_give_known_run_and_spread)
{
    // data 30 ps late opens codes 48 to 79, 15 ps early 45 to 76, so the run is 48 to 76; swapped signs
    // would give 47 to 75 and doubled skews 50 to 75
    Parameters p = parameters(clean());
    LaneSet set = delayed({30 * ps, 0, 0, 0, 0, 0, 0, -15 * ps});
    CommonRun common = common_run(p, set, centred_code);
    CHECK(common.found);
    CHECK(common.run.low == 48);
    CHECK(common.run.high == 76);
    CHECK(common.codes() == 29);

    // a clock later at the lane is data earlier: 30 ps of spine opens lane 7 from 44 to 75, so the run is 46 to 75
    LaneSet spine = delayed(std::vector<double>(lane_count, 0.0));
    spine.lanes[7].spine_s = 30 * ps;
    CommonRun early = common_run(p, spine, centred_code);
    CHECK(early.run.low == 46);
    CHECK(early.run.high == 75);

    SkewSpread spread = skew_spread(set.lanes);
    CHECK_NEAR(spread.earliest_s, -15 * ps, 1e-18);
    CHECK_NEAR(spread.latest_s, 30 * ps, 1e-18);
    CHECK_NEAR(spread.centre_s(), 7.5 * ps, 1e-18);
    CHECK_NEAR(spread.pp_s(), 45 * ps, 1e-18);

    // each slicer's aperture counts against its own skew
    set.lanes[3].aperture_fall_s = 20 * ps;
    set.lanes[4].aperture_rise_s = -40 * ps;
    SkewSpread apart = skew_spread(set.lanes);
    CHECK_NEAR(apart.earliest_s, -20 * ps, 1e-18);
    CHECK_NEAR(apart.latest_s, 40 * ps, 1e-18);
    CHECK_NEAR(apart.pp_s(), 60 * ps, 1e-18);

    // 1, 5 and 5 ps of bounds and the difference of two lanes' 5 ps driver and aperture terms
    CHECK_NEAR(table_spread_s(SpreadSettings()), 21 * ps, 1e-18);
}

TEST_CASE(lanes_spread_narrows_the_margin_by_itself)
{
    // 400 ps of eye, 40 ps bounded and 2 ps rms give 2 (180 - 2 q) ps; 45 ps of spread takes 45 ps more
    std::vector<EyeCase> eyes = {eye_case(true, Direction::up, -200 * ps, 200 * ps)};
    LaneMargin alone = lane_margin(eyes, jitter(40 * ps, 2 * ps), 0.0, 0.0, 0.5, 1e-12);
    LaneMargin spread = lane_margin(eyes, jitter(40 * ps, 2 * ps), 45 * ps, 0.0, 0.5, 1e-12);
    CHECK_NEAR(alone.margin_s, 2 * (180 - 2 * q_at_1e12) * ps, 0.02 * ps);
    CHECK_NEAR(spread.margin_s, alone.margin_s - 45 * ps, 0.02 * ps);
    CHECK_THROWS(lane_margin(eyes, jitter(40 * ps, 2 * ps), -1 * ps, 0.0, 0.5, 1e-12));

    // the same through the lanes' own eyes of the trapezoid: each lane is the single lane less the spread
    Parameters p = parameters(clean());
    MarginSettings settings = complete(centred_code);
    JitterTerms terms = jitter_terms(p, settings, settings.vdd_noise_pp_v);
    LinkMargin single = link_margin(margin_eyes(p, settings), terms, 0.0, settings.density, settings.target);
    LaneSet set = delayed({30 * ps, 0, 0, 0, 0, 0, 0, -15 * ps});
    double pp = skew_spread(set.lanes).pp_s();
    for (int lane : {0, 7}) {
        LaneMargin margin = lane_margin(lane_margin_eyes(p, settings, set, lane), terms, pp, 0.0, settings.density,
                                        settings.target);
        CHECK_NEAR(margin.margin_s, single.margin_s() - 45 * ps, 0.02 * ps);
    }
}

TEST_CASE(lanes_identical_lanes_are_the_single_lane)
{
    // with a tail and the clock line's crosstalk on every lane, and no spread, each lane is the single lane
    synthetic::ParameterSettings settings = synthetic::lane_settings();
    Parameters p = parameters(settings);
    LaneSet set;
    set.lanes.resize(lane_count);
    for (int k = 0; k < lane_count; ++k)
        set.aggressors.push_back({{clock_line, 1.0}});

    MarginSettings margin_settings = complete(centred_code);
    margin_settings.rails_apart = 0.05;
    margin_settings.vddq_noise_pp_v = 0.01;
    std::vector<EyeCase> single = margin_eyes(p, margin_settings);
    JitterTerms terms = jitter_terms(p, margin_settings, margin_settings.vdd_noise_pp_v);
    LinkMargin single_margin = link_margin(single, terms, 0.0, margin_settings.density, margin_settings.target);

    LaneSet alone = single_lane();
    LaneInputs alone_inputs(p, alone, p.vddq_v, p.vddq_v);
    LaneEye single_eye = lane_eye(p, alone_inputs, alone, 0, centred_code, centred_code);
    CHECK(single_eye.open);
    CommonRun single_run = common_run(p, alone, centred_code);
    CommonRun run = common_run(p, set, centred_code);
    CHECK(single_run.found && run.found);
    CHECK(run.run.low == single_run.run.low);
    CHECK(run.run.high == single_run.run.high);

    LaneInputs inputs(p, set, p.vddq_v, p.vddq_v);
    for (int lane = 0; lane < lane_count; ++lane) {
        std::vector<EyeCase> eyes = lane_margin_eyes(p, margin_settings, set, lane);
        CHECK(eyes.size() == single.size());
        for (std::size_t k = 0; k < eyes.size(); ++k) {
            CHECK(eyes[k].rising == single[k].rising);
            CHECK(eyes[k].direction == single[k].direction);
            CHECK_NEAR(eyes[k].eye.left_s, single[k].eye.left_s, 0.01 * ps);
            CHECK_NEAR(eyes[k].eye.right_s, single[k].eye.right_s, 0.01 * ps);
        }
        LaneMargin margin = lane_margin(eyes, terms, 0.0, 0.0, margin_settings.density, margin_settings.target);
        CHECK_NEAR(margin.margin_s, single_margin.margin_s(), 0.02 * ps);

        LaneEye eye = lane_eye(p, inputs, set, lane, centred_code, centred_code);
        CHECK(eye.open);
        CHECK_NEAR(eye.height_v, single_eye.height_v, 1e-9);
        CHECK_NEAR(eye.width_s, single_eye.width_s, 0.01 * ps);
        CHECK(lane_errors(p, inputs, set, lane, centred_code, centred_code, lane_prbs_bits) == 0);
    }
    CHECK(skew_spread(set.lanes).pp_s() == 0.0);
}

TEST_CASE(lanes_worst_lane_in_both_orders)
{
    // the narrower eye's nearer edge is 150 ps away, so that lane gives 2 (150 - 20 - 2 q) ps
    double narrow = 2 * (150 - 20 - 2 * q_at_1e12) * ps;
    LaneMargin wide = lane_margin({eye_case(true, Direction::up, -200 * ps, 200 * ps),
                                   eye_case(false, Direction::down, -210 * ps, 200 * ps)},
                                  jitter(40 * ps, 2 * ps), 0.0, 0.0, 0.5, 1e-12);
    LaneMargin short_side = lane_margin({eye_case(true, Direction::up, -200 * ps, 200 * ps),
                                         eye_case(false, Direction::down, -150 * ps, 250 * ps)},
                                        jitter(40 * ps, 2 * ps), 0.0, 0.0, 0.5, 1e-12);
    CHECK(short_side.worst == 1);
    CHECK_NEAR(short_side.margin_s, narrow, 0.02 * ps);

    std::vector<LaneMargin> first = {short_side, wide, wide};
    std::vector<LaneMargin> last = {wide, wide, short_side};
    CHECK(worst_lane(first) == 0);
    CHECK(worst_lane(last) == 2);
    CHECK(worst_lane({wide, short_side, short_side}) == 1);
    CHECK_THROWS(worst_lane({}));
}

TEST_CASE(lanes_closed_lane_empties_the_run)
{
    // a slicer offset beyond the swing never decides a 1
    Parameters p = parameters(clean());
    LaneSet set = delayed(std::vector<double>(lane_count, 0.0));
    CHECK(common_run(p, set, centred_code).codes() == 32);
    set.lanes[5].offset_fall_v = 0.3;
    CommonRun common = common_run(p, set, centred_code);
    CHECK(!common.found);
    CHECK(common.codes() == 0);
    for (bool open : common.open)
        CHECK(!open);

    LaneInputs inputs(p, set, p.vddq_v, p.vddq_v);
    CHECK(!lane_eye(p, inputs, set, 5, centred_code, centred_code).open);
    CHECK(lane_eye(p, inputs, set, 4, centred_code, centred_code).open);
    long ones = 0;
    for (long edge = 16; edge < 16 + 1000; edge += 2)
        ones += inputs.stream(5).bits[edge + 5];
    CHECK(ones > 200);
    CHECK(lane_errors(p, inputs, set, 5, centred_code, centred_code, 1000) == ones);
    CHECK(lane_errors(p, inputs, set, 4, centred_code, centred_code, 1000) == 0);
}

TEST_CASE(lanes_fixed_seeds_repeat)
{
    // mt19937_64's first output from its default seed 5489 is fixed by the standard
    Draws draws(5489);
    CHECK(draws.uniform() == static_cast<double>(14514284786278117030ull >> 11) * 0x1.0p-53);
    CHECK(term_seed(1, SpreadTerm::trace) == 101);
    CHECK(term_seed(1, SpreadTerm::offset) == 105);

    SpreadSettings settings;
    settings.offset_3sigma_v = 0.0187;
    std::vector<LaneSpread> a = draw_spreads(settings);
    std::vector<LaneSpread> b = draw_spreads(settings);
    CHECK(a.size() == static_cast<std::size_t>(lane_count));
    bool differ = false;
    settings.seed = 2;
    std::vector<LaneSpread> other = draw_spreads(settings);
    for (int k = 0; k < lane_count; ++k) {
        CHECK(a[k].trace_s == b[k].trace_s);
        CHECK(a[k].bump_s == b[k].bump_s);
        CHECK(a[k].driver_s == b[k].driver_s);
        CHECK(a[k].aperture_rise_s == b[k].aperture_rise_s);
        CHECK(a[k].aperture_fall_s == b[k].aperture_fall_s);
        CHECK(a[k].offset_rise_v == b[k].offset_rise_v);
        CHECK(a[k].offset_fall_v == b[k].offset_fall_v);
        CHECK(a[k].trace_s >= 0.0 && a[k].trace_s < 1 * ps);
        CHECK(a[k].bump_s >= 0.0 && a[k].bump_s < 5 * ps);
        CHECK_NEAR(a[k].spine_s, 5 * ps * k / 7, 1e-20);
        differ = differ || other[k].driver_s != a[k].driver_s;
    }
    CHECK(differ);

    settings.driver_3sigma_s = -1 * ps;
    CHECK_THROWS(draw_spreads(settings));
}

TEST_CASE(lanes_edge_crosstalk_of_the_clock)
{
    // a sine over the clock period changes sign each half period, so one edge is its first half and there is
    // no even part
    synthetic::ParameterSettings settings;
    Parameters p = parameters(settings);
    EdgeCrosstalk edge = edge_crosstalk(p);
    CHECK_NEAR(edge.even_part_v, 0.0, 1e-9);
    CHECK_NEAR(edge.value(125 * ps), settings.crosstalk * std::sqrt(0.5), 1e-6);
    CHECK_NEAR(edge.value(250 * ps), settings.crosstalk, 1e-6);
    CHECK_NEAR(edge.value(0.0), 0.0, 1e-9);
    CHECK(edge.value(-1 * ps) == 0.0);
    CHECK(edge.value(500 * ps) == 0.0);

    // the neighbour's crosstalk reaches a lane once a transition a time, with the edge's sign
    std::vector<LaneSpread> lanes(2);
    LaneSet set = bump_order(lanes, 0.5);
    LaneInputs inputs(p, set, p.vddq_v, p.vddq_v);
    const BitStream& neighbour = inputs.stream(0);
    long rising = -1;
    for (long bit = 20; bit < 200 && rising < 0; ++bit)
        if (neighbour.bits[bit] && !neighbour.bits[bit - 1])
            rising = bit;
    CHECK(rising > 0);
    LaneSet quiet = bump_order(lanes, 0.0);
    LaneInputs without(p, quiet, p.vddq_v, p.vddq_v);
    double time = neighbour.launch(rising) + 250 * ps;
    CHECK_NEAR(inputs.value(1, time) - without.value(1, time), 0.5 * settings.crosstalk, 1e-6);
}

TEST_CASE(tool_robslip_lanes)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(clean()));
    auto run = check::run_tool(folder, "robslip_lanes", tool_arguments(folder));
    CHECK(run.status == 0);
    CHECK(run.figure("seed") == 1.0);
    CHECK(run.figure("trace_seed") == 101.0);
    CHECK(run.figure("single_run_low") == 46.0);
    CHECK(run.figure("single_run_high") == 77.0);
    CHECK(run.figure("common_run_codes") <= 32.0);
    CHECK_NEAR(run.figure("slicer_offset_3sigma_mv"), 18.7, 1e-9);
    for (const char* name : {"assumed_driver_delay_3sigma_ps", "assumed_aperture_3sigma_ps",
                             "assumed_clk_to_q_3sigma_ps", "assumed_data_crosstalk_scale", "skew_spread_pp_ps",
                             "single_lane_margin_ui", "lane7_eye_height_mv", "lane7_prbs_errors", "worst_lane"})
        run.figure(name);
    CHECK(run.out.find("missing measurement") != std::string::npos);
    CHECK(run.figure("timing_margin_ui") < run.figure("single_lane_margin_ui"));

    // the same seed gives the same lanes, another seed others
    auto again = check::run_tool(folder, "robslip_lanes", tool_arguments(folder));
    CHECK(again.out == run.out);
    std::vector<std::string> seeded = tool_arguments(folder);
    seeded.insert(seeded.end(), {"--seed", "7"});
    auto other = check::run_tool(folder, "robslip_lanes", seeded);
    CHECK(other.status == 0);
    CHECK(other.figure("trace_seed") == 701.0);
    CHECK(other.figure("lane3_skew_ps") != run.figure("lane3_skew_ps"));
}

TEST_CASE(tool_robslip_lanes_fails_on_bad_input)
{
    check::TemporaryFolder folder;
    folder.write("params.txt", synthetic::parameter_file(clean()));
    std::vector<std::string> full = tool_arguments(folder);

    // every option left out in turn
    for (std::size_t drop = 0; drop < full.size(); drop += 2) {
        std::vector<std::string> arguments = full;
        arguments.erase(arguments.begin() + static_cast<long>(drop), arguments.begin() + static_cast<long>(drop) + 2);
        auto run = check::run_tool(folder, "robslip_lanes", arguments);
        CHECK(run.status == 2);
        CHECK(run.figures.empty());
        CHECK(!run.err.empty());
    }

    // garbled options, and terms out of range
    struct Bad {
        const char* option;
        const char* value;
        int status;
    };
    for (const Bad& bad : {Bad{"--code", "sixty", 2}, Bad{"--clock-jitter-s", "1ps", 2}, Bad{"--seed", "-3", 2},
                           Bad{"--seed", "x", 2}, Bad{"--code", "128", 1}, Bad{"--clock-jitter-s", "0", 1},
                           Bad{"--slicer-offset-3sigma-v", "-0.01", 1}}) {
        std::vector<std::string> arguments = full;
        bool replaced = false;
        for (std::size_t k = 0; k + 1 < arguments.size(); k += 2)
            if (arguments[k] == bad.option) {
                arguments[k + 1] = bad.value;
                replaced = true;
            }
        if (!replaced)
            arguments.insert(arguments.end(), {bad.option, bad.value});
        auto run = check::run_tool(folder, "robslip_lanes", arguments);
        CHECK(run.status == bad.status);
        CHECK(run.figures.empty());
        CHECK(!run.err.empty());
    }
    std::vector<std::string> extra = full;
    extra.insert(extra.end(), {"--lanes", "8"});
    CHECK(check::run_tool(folder, "robslip_lanes", extra).status == 2);

    // a missing file, a missing key and a garbled value
    std::vector<std::string> missing = full;
    missing[1] = folder.path("none.txt");
    auto absent = check::run_tool(folder, "robslip_lanes", missing);
    CHECK(absent.status == 1);
    CHECK(absent.figures.empty());

    synthetic::ParameterSettings dropped = clean();
    dropped.drop = {"crosstalk_v"};
    folder.write("params.txt", synthetic::parameter_file(dropped));
    auto no_key = check::run_tool(folder, "robslip_lanes", full);
    CHECK(no_key.status == 1);
    CHECK(no_key.figures.empty());
    CHECK(no_key.err.find("crosstalk_v") != std::string::npos);

    synthetic::ParameterSettings garbled = clean();
    garbled.drop = {"slicer_offset_v"};
    garbled.extra_lines = {"slicer_offset_v = 2 mV"};
    folder.write("params.txt", synthetic::parameter_file(garbled));
    auto bad_value = check::run_tool(folder, "robslip_lanes", full);
    CHECK(bad_value.status == 1);
    CHECK(bad_value.figures.empty());
    CHECK(bad_value.err.find("slicer_offset_v") != std::string::npos);
}
