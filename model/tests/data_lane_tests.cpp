#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "channel.hpp"
#include "lane.hpp"
#include "latency.hpp"
#include "prbs.hpp"
#include "word_check.hpp"

#include <limits>
#include <sstream>

using namespace robslip;

namespace {

Parameters parameters()
{
    std::istringstream input(synthetic::parameter_file());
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

// two lanes of different bits; at code 62 a rising edge samples the eye centre of bit n + 5
struct LanesFixture {
    Parameters p = parameters();
    std::vector<BitStream> streams = {stream_of(prbs7_bits(0x7F, 600)), stream_of(prbs7_bits(0x35, 600))};
    ForwardedClock clock;
    SlicerInput input{p, 0.5, 0.5};
    ClockPath path{p};
    Conditions conditions = Conditions::steady(27.0, 1.8);

    std::vector<DataLane> lanes(const DataLane& second) const
    {
        DataLane first;
        DataLane other = second;
        other.neighbours = {{0, 1.0}};
        first.neighbours = {{clock_line, 1.0}, {1, 1.0}};
        return {first, other};
    }
};

std::vector<SentWord> sent_words(const BitStream& stream, std::size_t count)
{
    std::vector<SentWord> sent;
    for (std::size_t k = 0; k < count; ++k) {
        long first = 3 + 16 * static_cast<long>(k);
        std::uint16_t word = 0;
        for (int j = 0; j < 16; ++j)
            word |= static_cast<std::uint16_t>(stream.bit(first + j) << j);
        sent.push_back({stream.launch(first) - 1e-9, first, word});
    }
    return sent;
}

}

TEST_CASE(data_lane_delays_move_the_sampled_bit)
{
    // data a UI late gives the bit before, a clock a UI late the bit after
    for (double data : {0.0, 500e-12})
        for (double clock : {0.0, 500e-12}) {
            LanesFixture f;
            DataLane second;
            second.data_delay_s = data;
            second.clock_delay_s = clock;
            Lane lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second));
            lane.set_code(-1.0, 62);
            long moved = (clock > 0.0 ? 1 : 0) - (data > 0.0 ? 1 : 0);
            for (long edge = 40; edge < 200; ++edge) {
                CHECK(lane.decision(0, edge) == static_cast<bool>(f.streams[0].bit(edge + 5)));
                CHECK(lane.decision(1, edge) == static_cast<bool>(f.streams[1].bit(edge + 5 + moved)));
            }
        }
}

TEST_CASE(data_lane_aperture_and_offset_follow_the_edge)
{
    // an aperture of a UI on the falling slicer only, and an offset above the pulse on the rising one only
    LanesFixture f;
    DataLane second;
    second.aperture_fall_s = 500e-12;
    second.offset_rise_v = 0.2;
    Lane lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second));
    lane.set_code(-1.0, 62);
    for (long edge = 40; edge < 200; ++edge) {
        if (rising_edge(edge))
            CHECK(!lane.decision(1, edge));
        else
            CHECK(lane.decision(1, edge) == static_cast<bool>(f.streams[1].bit(edge + 6)));
    }
}

TEST_CASE(data_lane_neighbour_crosstalk_and_dead_lane)
{
    // the synthetic crosstalk is a 4 mV sine, whose edge response is 4 mV at a quarter of the clock period
    LanesFixture f;
    Bits quiet(600, 0);
    Bits step(600, 0);
    for (std::size_t i = 50; i < step.size(); ++i)
        step[i] = 1;
    f.streams = {stream_of(quiet), stream_of(step)};
    DataLane second;
    Lane lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second));
    double edge = f.streams[1].launch(50);
    double clock_line_part = f.input.crosstalk(edge + 250e-12, f.streams[0]);
    CHECK_NEAR(lane.value(0, edge + 250e-12) - clock_line_part, -0.1125 + 0.004, 1e-9);
    CHECK_NEAR(lane.value(0, edge + 250e-12 + 500e-12) - f.input.crosstalk(edge + 750e-12, f.streams[0]), -0.1125,
               1e-9);

    // a dead lane sends nothing to its slicers or its neighbours
    DataLane dead;
    dead.dead = true;
    Lane dark(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(dead));
    dark.set_code(-1.0, 62);
    CHECK_NEAR(dark.value(0, edge + 250e-12) - clock_line_part, -0.1125, 1e-9);
    for (long n = 40; n < 200; ++n)
        CHECK(!dark.decision(1, n));
}

TEST_CASE(data_lane_error_rate)
{
    // a rate of 0.25 flips about a quarter of 8,000 decisions, the same ones for the same seed
    auto flips = [](double rate, unsigned long seed) {
        LanesFixture f;
        DataLane second;
        second.error_rate = rate;
        second.error_seed = seed;
        Lane lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second));
        lane.set_code(-1.0, 62);
        long count = 0;
        for (long edge = 40; edge < 8040; ++edge)
            count += lane.decision(1, edge) != static_cast<bool>(f.streams[1].bit(edge + 5));
        return count;
    };
    CHECK(flips(0.0, 1) == 0);
    long quarter = flips(0.25, 1);
    CHECK(quarter > 1800 && quarter < 2200);
    CHECK(flips(0.25, 1) == quarter);
    CHECK(flips(0.25, 2) != quarter);

    LanesFixture f;
    for (double rate : {-0.1, 0.5, std::numeric_limits<double>::quiet_NaN()}) {
        DataLane second;
        second.error_rate = rate;
        CHECK_THROWS(Lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second)));
    }
    DataLane stray;
    std::vector<DataLane> lanes = f.lanes(stray);
    lanes[1].neighbours = {{2, 1.0}};
    CHECK_THROWS(Lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, lanes));
    CHECK_THROWS(Lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, {DataLane()}));
}

TEST_CASE(data_lanes_share_the_strobes)
{
    LanesFixture f;
    DataLane second;
    second.data_delay_s = 500e-12;
    Lane lane(f.p, f.streams, f.clock, f.input, f.path, f.conditions, f.lanes(second));
    lane.set_code(-1.0, 62);
    for (int m = -3; m < 0; ++m)
        lane.take_strobe();
    std::vector<std::uint8_t> q;
    lane.take_strobe(q);
    CHECK(q.size() == 2);
    for (int j = 0; j < 8; ++j) {
        CHECK(((q[0] >> j) & 1u) == f.streams[0].bit(28 + j + 5));
        CHECK(((q[1] >> j) & 1u) == f.streams[1].bit(28 + j + 4));
    }
}

TEST_CASE(clock_restart_leaves_edges_uncounted)
{
    // four edges after the gap reach the slicers but not the dividers, so the framing moves 4 UI
    LanesFixture f;
    f.clock.gaps = {{20, 60, 4}};
    CHECK(f.clock.edge(19) == 19);
    CHECK(f.clock.edge(20) == 64);
    Lane lane(f.p, f.streams[0], f.clock, f.input, f.path, f.conditions);
    lane.set_code(-1.0, 62);
    lane.take_strobe();
    lane.take_strobe();
    std::uint8_t q = lane.take_strobe();
    for (int j = 0; j < 8; ++j)
        CHECK(((q >> j) & 1u) == f.streams[0].bit(64 + j + 5));

    ForwardedClock odd;
    odd.gaps = {{20, 60, 3}};
    CHECK_THROWS(Lane(f.p, f.streams[0], odd, f.input, f.path, f.conditions));
}

TEST_CASE(word_latency_known_answer)
{
    // taken at 30 ns with 1.6 ns of clock insertion, first bit at the pad at 17 ns
    CHECK_NEAR(word_latency_s(30e-9, 17e-9), 14.6e-9, 1e-18);
    CHECK_NEAR(word_latency_s(17e-9, 30e-9), -11.4e-9, 1e-18);
    CHECK_THROWS(word_latency_s(std::numeric_limits<double>::quiet_NaN(), 17e-9));
    CHECK_THROWS(word_latency_s(30e-9, std::numeric_limits<double>::infinity()));
}

TEST_CASE(worst_latency_in_either_order)
{
    WorstLatency found = worst_latency({{13.0e-9, 13.4e-9}, {12.9e-9, 13.1e-9}});
    CHECK(found.alignment == 0 && found.lane == 1);
    CHECK_NEAR(found.latency_s, 13.4e-9, 1e-18);

    found = worst_latency({{13.1e-9, 12.9e-9}, {13.4e-9, 13.0e-9}});
    CHECK(found.alignment == 1 && found.lane == 0);
    CHECK_NEAR(found.latency_s, 13.4e-9, 1e-18);

    // the first of two equal values
    found = worst_latency({{13.0e-9, 13.5e-9}, {13.5e-9, 13.0e-9}});
    CHECK(found.alignment == 0 && found.lane == 1);
}

TEST_CASE(worst_latency_fails_on_missing_or_garbled_input)
{
    CHECK_THROWS(worst_latency({}));
    CHECK_THROWS(worst_latency({{}}));
    CHECK_THROWS(worst_latency({{13e-9, 13e-9}, {13e-9}}));
    CHECK_THROWS(worst_latency({{13e-9, std::numeric_limits<double>::quiet_NaN()}}));
    CHECK_THROWS(worst_latency({{13e-9, -std::numeric_limits<double>::infinity()}}));
}

TEST_CASE(word_check_latency_is_the_worst_word)
{
    // two words matched at 12 and 13 ns after their first bit's launch, in both orders, with 0.5 ns from
    // launch to the pad; a word with an error counts no latency
    BitStream stream = stream_of(prbs7_bits(0x7F, 200));
    std::vector<SentWord> sent = sent_words(stream, 4);
    for (bool later_first : {true, false}) {
        WordCheck check;
        check.start(0.0);
        double first = later_first ? 13e-9 : 12e-9;
        double second = later_first ? 12e-9 : 13e-9;
        check.take({stream.launch(sent[1].first_bit) + first, sent[1].word}, sent, stream, 0.5e-9);
        check.take({stream.launch(sent[2].first_bit) + second, sent[2].word}, sent, stream, 0.5e-9);
        check.take({stream.launch(sent[3].first_bit) + 20e-9, static_cast<std::uint16_t>(sent[3].word ^ 1u)}, sent,
                   stream, 0.5e-9);
        CHECK(check.errors() == 1);
        CHECK(check.bits() == 48);
        CHECK_NEAR(check.worst_latency_s(), 13e-9 + 1.6e-9 - 0.5e-9, 1e-18);
    }

    WordCheck none;
    none.start(0.0);
    CHECK(none.worst_latency_s() == never);
}
