#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "channel.hpp"
#include "lane.hpp"
#include "prbs.hpp"

#include <sstream>

using namespace robslip;

namespace {

Parameters parameters(const synthetic::ParameterSettings& settings = synthetic::ParameterSettings())
{
    std::istringstream input(synthetic::parameter_file(settings));
    return read_parameters(input, "synthetic");
}

BitStream stream_of(const Bits& bits)
{
    BitStream stream;
    stream.origin = 1e-9;
    stream.ui = 500e-12;
    stream.bits = bits;
    return stream;
}

// the bit whose eye centre edge n samples at this code, found by hand from the synthetic delays
struct LaneFixture {
    Parameters p = parameters();
    BitStream stream = stream_of(prbs7_bits(0x7F, 600));
    ForwardedClock clock;
    SlicerInput input{p, 0.5, 0.5};
    ClockPath path{p};
    Conditions conditions = Conditions::steady(27.0, 1.8);
};

}

TEST_CASE(slicer_input_single_bit)
{
    Parameters p = parameters();
    Bits bits(40, 0);
    bits[4] = 1;
    BitStream stream = stream_of(bits);
    SlicerInput input(p, 0.5, 0.5);

    // the pulse edge is centred 100 ps into the bit and is 100 ps long
    double start = stream.launch(4);
    CHECK_NEAR(input.isi(start + 40e-12, stream), 0.0, 1e-12);
    CHECK_NEAR(input.value(start + 100e-12, stream, false), 0.0, 1e-9);
    CHECK_NEAR(input.value(start + 350e-12, stream, false), 0.1125, 1e-9);
    CHECK_NEAR(input.value(start + 600e-12, stream, false), 0.0, 1e-9);
    CHECK_NEAR(input.value(start + 700e-12, stream, false), -0.1125, 1e-9);
    CHECK_NEAR(input.value(stream.launch(3) + 350e-12, stream, false), -0.1125, 1e-9);
}

TEST_CASE(slicer_input_adjacent_bits_sum)
{
    Parameters p = parameters();
    Bits bits(40, 0);
    bits[4] = bits[5] = 1;
    BitStream stream = stream_of(bits);
    SlicerInput input(p, 0.5, 0.5);
    CHECK_NEAR(input.value(stream.launch(5) + 100e-12, stream, false), 0.1125, 1e-9);
    CHECK_NEAR(input.value(stream.launch(6) + 100e-12, stream, false), 0.0, 1e-9);
}

TEST_CASE(slicer_input_rails_apart)
{
    // the pad follows the sender's rail, vref the receiver's
    Parameters p = parameters();
    Bits bits(40, 0);
    bits[4] = 1;
    BitStream stream = stream_of(bits);
    double top = stream.launch(4) + 350e-12;

    SlicerInput low_high(p, 0.475, 0.525);
    CHECK_NEAR(low_high.level_zero(), -0.1125 * 1.05, 1e-12);
    CHECK_NEAR(low_high.value(top, stream, false), 0.225 * 0.95 - 0.1125 * 1.05, 1e-9);

    SlicerInput high_low(p, 0.525, 0.475);
    CHECK_NEAR(high_low.level_zero(), -0.1125 * 0.95, 1e-12);
    CHECK_NEAR(high_low.value(top, stream, false), 0.225 * 1.05 - 0.1125 * 0.95, 1e-9);
}

TEST_CASE(slicer_input_crosstalk_phase)
{
    Parameters p = parameters();
    BitStream stream = stream_of(Bits(40, 0));
    SlicerInput input(p, 0.5, 0.5);

    // a 4 mV sine that starts at the rising source edge 1
    double rising = stream.launch(1);
    CHECK_NEAR(input.value(rising + 250e-12, stream, true), -0.1125 + 0.004, 1e-9);
    CHECK_NEAR(input.value(rising + 750e-12, stream, true), -0.1125 - 0.004, 1e-9);
    CHECK_NEAR(input.value(stream.launch(7) + 250e-12, stream, true), -0.1125 + 0.004, 1e-9);
    CHECK_NEAR(input.value(rising + 250e-12, stream, false), -0.1125, 1e-12);
}

TEST_CASE(clock_path_delays_and_drift)
{
    Parameters p = parameters();
    ClockPath path(p);
    CHECK_NEAR(path.delay(true, 0), 1.9e-9, 1e-18);
    CHECK_NEAR(path.delay(true, 10), 1.9e-9 + 150e-12, 1e-18);
    CHECK_NEAR(path.delay(false, 10), 1.905e-9 + 151.5e-12, 1e-18);

    CHECK_NEAR(path.drift(0, 37.0, 1.8), 10e-12, 1e-17);
    CHECK_NEAR(path.drift(127, 37.0, 1.8), 20e-12, 1e-17);
    CHECK_NEAR(path.drift(127, 17.0, 1.8), -20e-12, 1e-17);
    CHECK_NEAR(path.drift(0, 27.0, 1.89), -18e-12, 1e-17);
    CHECK_NEAR(path.drift(127, 27.0, 1.71), 36e-12, 1e-17);
    CHECK_NEAR(path.drift(127, 105.0, 1.71), 78 * 2e-12 + 0.09 * 400e-12, 1e-17);

    ClockPath stretched(p, 2.0);
    CHECK_NEAR(stretched.delay(true, 10), 1.9e-9 + 300e-12, 1e-18);
    CHECK_THROWS(path.delay(true, 128));
    CHECK_THROWS(path.delay(true, -1));
}

TEST_CASE(conditions_ramp)
{
    Conditions conditions;
    conditions.knots = {{1e-6, -40.0, 1.89, 0.0}, {3e-6, 105.0, 1.71, 100e-12}};
    CHECK_NEAR(conditions.at(0.0).temp_c, -40.0, 0.0);
    CHECK_NEAR(conditions.at(2e-6).temp_c, 32.5, 1e-9);
    CHECK_NEAR(conditions.at(2.5e-6).vdd_v, 1.755, 1e-9);
    CHECK_NEAR(conditions.at(2e-6).shift_s, 50e-12, 1e-18);
    CHECK_NEAR(conditions.at(9e-6).vdd_v, 1.71, 0.0);
}

TEST_CASE(lane_decisions_follow_the_code)
{
    // at code 62 a rising edge samples 0.35 ns into bit n + 5, the eye centre; 33 codes is one UI more
    LaneFixture f;
    Lane lane(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
    lane.set_code(-1.0, 62);
    CHECK_NEAR(lane.sample_time(41), f.stream.launch(46) + 350e-12, 1e-15);
    for (long edge = 40; edge < 200; ++edge)
        CHECK(lane.decision(edge) == static_cast<bool>(f.stream.bit(edge + 5)));

    Lane later(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
    later.set_code(-1.0, 95);
    for (long edge = 40; edge < 200; ++edge)
        CHECK(later.decision(edge) == static_cast<bool>(f.stream.bit(edge + 6)));
}

TEST_CASE(lane_code_applies_from_its_time)
{
    LaneFixture f;
    Lane lane(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
    lane.set_code(-1.0, 62);
    lane.set_code(f.stream.launch(100), 95);
    CHECK_NEAR(lane.sample_time(91), f.stream.launch(96) + 350e-12, 1e-15);
    CHECK_NEAR(lane.sample_time(105), f.stream.launch(111) + 345e-12, 1e-15);
}

TEST_CASE(lane_strobes_map_edges_to_q)
{
    LaneFixture f;
    Lane lane(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
    lane.set_code(-1.0, 62);

    // strobe m has q0 at edge 28 + 8 m, 7.2 ns after that source edge plus the code's delay
    CHECK(lane.strobe_index() == -3);
    CHECK_NEAR(lane.next_strobe(), f.stream.launch(4) + 7.2e-9 + 0.93e-9, 1e-15);
    for (int m = -3; m < 0; ++m)
        lane.take_strobe();
    CHECK(lane.strobe_index() == 0);
    CHECK_NEAR(lane.next_strobe(), 23.13e-9, 1e-15);
    std::uint8_t q = lane.take_strobe();
    for (int j = 0; j < 8; ++j)
        CHECK(((q >> j) & 1u) == f.stream.bit(28 + j + 5));
    CHECK_NEAR(lane.next_strobe(), 27.13e-9, 1e-15);
}

TEST_CASE(lane_skip_moves_later_strobes_by_two_edges)
{
    // a toggle at 17.0 ns reaches strobe 0 at 23.13 ns, one at 17.2 ns reaches only strobe 1
    for (double toggle : {17.0e-9, 17.2e-9}) {
        LaneFixture f;
        Lane lane(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
        lane.set_code(-1.0, 62);
        for (int m = -3; m < 0; ++m)
            lane.take_strobe();
        lane.toggle_skip(toggle);

        bool moved_first = toggle < 17.1e-9;
        CHECK_NEAR(lane.next_strobe(), moved_first ? 24.13e-9 : 23.13e-9, 1e-15);
        std::uint8_t q = lane.take_strobe();
        long q0 = moved_first ? 30 : 28;
        for (int j = 0; j < 8; ++j)
            CHECK(((q >> j) & 1u) == f.stream.bit(q0 + j + 5));

        CHECK_NEAR(lane.next_strobe(), 28.13e-9, 1e-15);
        q = lane.take_strobe();
        for (int j = 0; j < 8; ++j)
            CHECK(((q >> j) & 1u) == f.stream.bit(38 + j + 5));
        CHECK(lane.slips() == 1);
        CHECK(lane.strobe_index() == 2);
    }
}

TEST_CASE(lane_clock_gap_holds_the_tree)
{
    LaneFixture f;
    f.clock.gaps = {{20, 60}};
    Lane lane(f.p, f.stream, f.clock, f.input, f.path, f.conditions);
    lane.set_code(-1.0, 62);
    lane.take_strobe();
    lane.take_strobe();

    // present edge 20 is source edge 60 once the 40 missing edges are skipped
    CHECK_NEAR(lane.next_strobe(), f.stream.launch(60) + 7.2e-9 + 0.93e-9, 1e-15);
    std::uint8_t q = lane.take_strobe();
    for (int j = 0; j < 8; ++j)
        CHECK(((q >> j) & 1u) == f.stream.bit(60 + j + 5));

    ForwardedClock absent;
    absent.gaps = {{0, std::numeric_limits<long>::max()}};
    Lane dark(f.p, f.stream, absent, f.input, f.path, f.conditions);
    CHECK(dark.next_strobe() == never);
    CHECK(!absent.present(3));
    CHECK(f.clock.present(19) && !f.clock.present(20) && !f.clock.present(59) && f.clock.present(60));

    ForwardedClock odd;
    odd.gaps = {{20, 61}};
    CHECK_THROWS(Lane(f.p, f.stream, odd, f.input, f.path, f.conditions));
}

TEST_CASE(lane_drift_moves_samples)
{
    LaneFixture f;
    Conditions hot = Conditions::steady(77.0, 1.8);
    Lane lane(f.p, f.stream, f.clock, f.input, f.path, hot);
    lane.set_code(-1.0, 127);
    CHECK_NEAR(lane.sample_time(41), f.stream.launch(41) + 1.9e-9 + 127 * 15e-12 + 100e-12 + 20e-12, 1e-15);

    Conditions shifted = Conditions::steady(27.0, 1.8, 500e-12);
    Lane late(f.p, f.stream, f.clock, f.input, f.path, shifted);
    late.set_code(-1.0, 62);
    for (long edge = 40; edge < 120; ++edge)
        CHECK(late.decision(edge) == static_cast<bool>(f.stream.bit(edge + 6)));
}
