#pragma once

#include "channel.hpp"
#include "lane.hpp"
#include "latency.hpp"
#include "logic.hpp"
#include "word_check.hpp"
#include "parameters.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <vector>

namespace robslip {

enum Register : int {
    control_register = 0,
    status_register = 1,
    codes_register = 2,
    errors_register = 3,
    retries_register = 4,
    driver_register = 5,
    dly_set_register = 6,
    timer_register = 7,
    run_register = 8,
    deskew_time_register = 9,
    align_time_register = 10,
    lane_status_register = 11,
    lane_slips_register = 12,
    lane_select_register = 13,
    lane_errors_register = 14,
    pass_map_register = 15,
};

enum Pattern : int { training_pattern = 0, prbs7_pattern = 1, zero_pattern = 2 };

constexpr double config_period_s = 10e-9;
constexpr double word_period_s = 8e-9;

// clk_rx's squelch verdict against the forwarded clock at the pad: it falls a few nanoseconds after the
// last edge and rises one period after the clock returns
constexpr double present_fall_s = 4e-9;
constexpr int present_rise_periods = 1;

// what sets one die apart in a case; a vddq of 0 and empty conditions take the corner's, and no
// incoming lanes give each lane the single lane's terms
struct DieSetup {
    int lanes = 1;
    std::vector<DataLane> incoming;

    double reset_release_s = 100e-9;
    std::vector<std::pair<double, double>> resets;
    double tx_ppm = 0.0;
    double tx_origin_s = 0.0;
    int framing = 0;
    double cfg_phase_s = 0.0;
    double vddq_v = 0.0;
    Conditions conditions;

    // outgoing forwarded clock off between two times, the second of which may be never; after each
    // restart the far die's dividers miss this many edges
    std::vector<std::pair<double, double>> clock_off;
    long restart_uncounted_edges = 0;

    // serialiser output held at 0, and a skip circuit that ignores skp
    double data_held_from_s = never;
    bool skip_stuck = false;

    double code_scale = 1.0;
    double slicer_offset_v = 0.0;
};

class Host {
public:
    void write(int address, std::uint16_t data) { writes_.push_back({address, data}); }
    void write_control(bool train, bool clear);
    void set_lanes(int lanes) { lanes_ = lanes; }

    // reads one register at every cycle, so a flag that is set for a single cycle is seen
    void watch(int address) { watched_ = address; }
    void unwatch() { watched_ = -1; }
    void set_pattern(int pattern) { pattern_ = pattern; write_control(false, false); }
    void set_timer_enable(bool on) { timer_enable_ = on; write_control(false, false); }
    void set_override_enable(bool on) { override_enable_ = on; write_control(false, false); }
    bool idle() const { return writes_.empty(); }

    std::uint16_t value(int address) const;
    double read_time(int address) const;

    // writes wait until the die has been out of reset for a few clk_cfg cycles
    void clock(LogicPins& pins, double time, bool ready);

private:
    struct Write {
        int address;
        std::uint16_t data;
    };
    std::deque<Write> writes_;
    int pattern_ = training_pattern;
    bool timer_enable_ = false;
    bool override_enable_ = false;
    int lanes_ = 1;
    int watched_ = -1;
    int in_flight_ = -1;
    std::size_t next_read_ = 0;
    std::map<int, std::pair<std::uint16_t, double>> values_;
};

struct DieRecord {
    double first_up = never;
    double last_up_rise = never;
    int up_drops = 0;
    bool fail_seen = false;
    bool fail_without_clock_seen = false;
    double first_fail = never;
    int dly_violations = 0;
    int strobe_hazards = 0;
    long last_word_clk_strobe = 0;
    int word_clk_parity = -1;
    std::vector<int> lane_checker_errors;
    std::uint16_t status_seen = 0;
};

class Die {
public:
    Die(const Parameters& parameters, const DieSetup& setup, int index);
    ~Die();
    Die(const Die&) = delete;
    Die& operator=(const Die&) = delete;

    LogicPins& pins() { return logic_->pins; }
    int lanes() const { return logic_->lanes(); }
    Host& host() { return host_; }
    const DieSetup& setup() const { return setup_; }
    DieRecord& record() { return record_; }
    const DieRecord& record() const { return record_; }
    int assertion_errors() const;

    bool up() const;
    bool fail() const;
    int dly() const;
    std::uint16_t training_word(int lane = 0) const { return training_words_.at(lane); }

    // lane k of what this die sends and receives at index k
    std::vector<BitStream> streams;
    ForwardedClock clock;
    std::vector<std::vector<SentWord>> sent;
    std::vector<std::vector<ReceivedWord>> received;
    std::vector<WordCheck> checks;
    WordCheck& check(int lane = 0) { return checks.at(lane); }
    bool record_strobes = false;
    std::vector<Strobe> strobes;

private:
    friend class Link;
    const DieSetup setup_;
    std::unique_ptr<Logic> logic_;
    Host host_;
    DieRecord record_;
    std::vector<std::uint16_t> training_words_;

    double ui_ = 0.0;
    long tx_edges_ = 0;
    long cfg_edges_ = 0;
    int cycles_out_of_reset_ = 0;
    bool cfg_high_ = false;
    bool tx_high_ = false;
    bool hw_high_ = false;
    double hw_fall_ = never;
    int dly_last_ = code_count - 1;
    bool dly_fell_ = false;
    bool skp_last_ = false;
    bool word_clk_last_ = false;
    bool up_last_ = false;
    std::vector<std::pair<double, bool>> reset_pin_;
    std::size_t reset_next_ = 0;
    std::vector<std::pair<double, bool>> present_pin_;
    std::size_t present_next_ = 0;
    std::vector<std::uint8_t> tree_q_;
};

// two dies, each sending to the other over its own lane
class Link {
public:
    Link(const Parameters& parameters, const DieSetup& a, const DieSetup& b);
    ~Link();

    Die& die(int index) { return *dies_[index]; }
    Lane& lane_into(int index) { return *lanes_[index]; }
    const SlicerInput& input_into(int index) const { return *inputs_[index]; }
    double pad_lag() const { return pad_lag_; }
    const ClockPath& path_into(int index) const { return *paths_[index]; }

    // knots may be added for times from now on while the link runs
    Conditions& conditions_of(int index) { return conditions_[index]; }
    double now() const { return now_; }
    const Parameters& parameters() const { return p_; }

    void run_to(double time);
    bool run_until(const std::function<bool()>& done, double limit);

    std::size_t events() const { return events_; }

private:
    struct Next {
        double time;
        int die;
        int kind;
    };
    Next next_event();
    void fire(const Next& event);
    void after_hw_rise(int index, double time);
    void present_times(int index);

    const Parameters& p_;
    std::unique_ptr<Die> dies_[2];
    std::unique_ptr<SlicerInput> inputs_[2];
    std::unique_ptr<ClockPath> paths_[2];
    Conditions conditions_[2];
    std::unique_ptr<Lane> lanes_[2];
    double now_ = 0.0;
    double pad_lag_ = 0.0;
    std::size_t events_ = 0;
};

}
