#include "cases.hpp"

#include "lanes.hpp"
#include "model_eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>

namespace robslip {

void write_lane_record(Link& link, const std::string& folder);

namespace {

constexpr double training_limit_s = 60e-6;
constexpr double failure_window_s = 130e-6;
constexpr int die_a = 0;
constexpr int die_b = 1;

const char* lane_name(int near)
{
    return near == die_b ? "a_to_b" : "b_to_a";
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[1024];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

DieSetup die_setup(int index, int framing)
{
    DieSetup setup;
    setup.framing = framing;
    setup.cfg_phase_s = index == die_a ? 1.3e-9 : 6.1e-9;
    return setup;
}

// a lane that the case makes dead or erroneous is expected to be left out by the logic
bool expected_in(Link& link, int near, int lane)
{
    const DataLane& data = link.lane_into(near).data_lane(lane);
    return !data.dead && data.error_rate == 0.0;
}

int field(int value, int lane)
{
    return (value >> (2 * lane)) & 3;
}

bool both_up(Link& link)
{
    return link.die(die_a).up() && link.die(die_b).up();
}

// faults that fail any case: the one-code rule, the RTL's own assertions, a strobe out of order
std::string hazards(Link& link)
{
    std::string found;
    for (int d : {die_a, die_b}) {
        Die& die = link.die(d);
        const char* name = d == die_a ? "A" : "B";
        if (die.record().dly_violations > 0)
            found += format("die %s: dly fell by more than one code a word clock %d times; ", name,
                            die.record().dly_violations);
        if (die.assertion_errors() > 0)
            found += format("die %s: %d RTL assertion errors; ", name, die.assertion_errors());
        if (die.record().strobe_hazards > 0)
            found += format("die %s: %d strobes came before the last edge; ", name, die.record().strobe_hazards);
    }
    return found;
}

std::string up_state(Link& link)
{
    return format("A up %d fail %d, B up %d fail %d", link.die(die_a).up(), link.die(die_a).fail(),
                  link.die(die_b).up(), link.die(die_b).fail());
}

// both dies up, then the words on each lane are the far die's training word with no rotation
std::string bring_up(Link& link, double limit)
{
    if (!link.run_until([&] { return both_up(link); }, limit))
        return format("not up by %.1f us (%s)", limit * 1e6, up_state(link).c_str());

    double up_at = link.now();
    link.run_to(up_at + 200e-9);
    std::string found;
    for (int near : {die_a, die_b}) {
        Die& die = link.die(near);
        for (int k = 0; k < die.lanes(); ++k) {
            if (!expected_in(link, near, k))
                continue;
            std::uint16_t expected = link.die(1 - near).training_word(k);
            std::size_t words = 0;
            std::size_t wrong = 0;
            for (const auto& received : die.received[k])
                if (received.time > up_at + 40e-9) {
                    ++words;
                    wrong += received.word != expected;
                }
            if (words < 10 || wrong > 0)
                found += format("%s%s: %zu of %zu words after up differ from the training word; ", lane_name(near),
                                die.lanes() > 1 ? format(" lane %d", k).c_str() : "", wrong, words);
        }
    }
    return found;
}

// each lane's checker count through lane_select, which reaches the word clock and comes back through
// two handshakes, so each read waits 60 clk_cfg cycles
void read_lane_errors(Link& link)
{
    if (link.die(die_a).lanes() == 1)
        return;
    for (int d : {die_a, die_b})
        link.die(d).record().lane_checker_errors.assign(link.die(d).lanes(), -1);
    for (int k = 0; k < link.die(die_a).lanes(); ++k) {
        for (int d : {die_a, die_b})
            link.die(d).host().write(lane_select_register, static_cast<std::uint16_t>(k));
        double written = link.now();
        link.run_to(written + 600e-9);
        for (int d : {die_a, die_b}) {
            Host& host = link.die(d).host();
            if (host.read_time(lane_errors_register) > written + 400e-9)
                link.die(d).record().lane_checker_errors[k] = host.value(lane_errors_register);
        }
    }
}

// both dies switch to PRBS7, errors are cleared and both lanes are checked over 'bits' bits
void run_prbs(Link& link, std::size_t bits)
{
    for (int d : {die_a, die_b})
        link.die(d).host().set_pattern(prbs7_pattern);
    link.run_to(link.now() + 400e-9);
    for (int d : {die_a, die_b})
        link.die(d).host().write_control(false, true);
    link.run_to(link.now() + 200e-9);

    for (int d : {die_a, die_b})
        for (auto& check : link.die(d).checks)
            check.start(link.now());
    link.run_to(link.now() + static_cast<double>(bits) * link.parameters().ui_s + 100e-9);
    for (int d : {die_a, die_b})
        for (auto& check : link.die(d).checks)
            check.stop();

    // one full turn of the host's register reads
    link.run_to(link.now() + 200e-9);
    read_lane_errors(link);
}

std::string prbs_faults(Link& link, std::size_t bits)
{
    std::string found;
    for (int near : {die_a, die_b}) {
        LaneFigures lane = lane_figures(link, near);
        Die& die = link.die(near);
        if (!lane.up)
            found += format("%s: down after the PRBS7 run; ", lane_name(near));
        if (die.lanes() == 1) {
            if (lane.prbs_bits < bits)
                found += format("%s: only %zu bits checked; ", lane_name(near), lane.prbs_bits);
            if (lane.prbs_errors > 0)
                found += format("%s: %zu bit errors in %zu; ", lane_name(near), lane.prbs_errors, lane.prbs_bits);
            if (lane.checker_errors != 0)
                found += format("%s: the logic's checker counted %d; ", lane_name(near), lane.checker_errors);
            continue;
        }
        for (int k = 0; k < die.lanes(); ++k) {
            if (!expected_in(link, near, k))
                continue;
            const WordCheck& check = die.check(k);
            if (check.bits() < bits)
                found += format("%s lane %d: only %zu bits checked; ", lane_name(near), k, check.bits());
            if (check.errors() > 0)
                found += format("%s lane %d: %zu bit errors in %zu; ", lane_name(near), k, check.errors(),
                                check.bits());
            int counted = die.record().lane_checker_errors.empty() ? -1 : die.record().lane_checker_errors[k];
            if (counted != 0)
                found += format("%s lane %d: the logic's checker counted %d; ", lane_name(near), k, counted);
        }
    }
    return found;
}

void add_lane(CaseResult& result, Link& link, int near)
{
    LaneFigures lane = lane_figures(link, near);
    std::string prefix = std::string(lane_name(near)) + "_";
    result.add(prefix + "up", lane.up);
    result.add(prefix + "deskew_code", lane.deskew_code);
    result.add(prefix + "slips", lane.slips);
    result.add(prefix + "swap", lane.swap);
    result.add(prefix + "half", lane.half);
    result.add(prefix + "word_clk_parity", lane.word_clk_parity);
    result.add(prefix + "run_low", lane.run_low);
    result.add(prefix + "run_high", lane.run_high);
    result.add(prefix + "align_word_clocks", lane.align_word_clocks);
    result.add(prefix + "deskew_word_clocks", lane.deskew_word_clocks);
    result.add(prefix + "retries", lane.retries);
    result.add(prefix + "prbs_errors", static_cast<double>(lane.prbs_errors));
    result.add(prefix + "prbs_bits", static_cast<double>(lane.prbs_bits));
    result.add(prefix + "checker_errors", lane.checker_errors);
    if (link.die(near).lanes() == 1)
        return;
    result.add(prefix + "lane_status", lane.lane_status);
    result.add(prefix + "lane_slips", lane.lane_slips);
    for (int k = 0; k < link.die(near).lanes(); ++k) {
        std::string lane_prefix = prefix + format("lane%d_", k);
        result.add(lane_prefix + "prbs_errors", static_cast<double>(lane.lane_prbs_errors[k]));
        if (lane.lane_latency_s[k] != never)
            result.add(lane_prefix + "latency_ns", lane.lane_latency_s[k] * 1e9);
    }
}

// train, check the training words, then PRBS7 both ways; align within its limit
CaseResult trained_link(const std::string& name, const Parameters& p, const DieSetup& a, const DieSetup& b,
                        const std::function<std::string(Link&)>& extra = nullptr,
                        const std::function<void(Link&)>& before = nullptr,
                        const std::function<void(Link&)>& after = nullptr)
{
    CaseResult result;
    result.name = name;
    Link link(p, a, b);
    if (before)
        before(link);

    std::string fault = bring_up(link, training_limit_s);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    for (int near : {die_a, die_b}) {
        int clocks = lane_figures(link, near).align_word_clocks;
        if (fault.empty() && (clocks < 0 || clocks > align_limit_word_clocks))
            fault = format("%s: alignment took %d word clocks", lane_name(near), clocks);
    }
    if (fault.empty() && extra)
        fault = extra(link);
    fault += hazards(link);
    if (after)
        after(link);

    add_lane(result, link, die_b);
    add_lane(result, link, die_a);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    if (result.pass) {
        LaneFigures ab = lane_figures(link, die_b);
        LaneFigures ba = lane_figures(link, die_a);
        result.reason = format("up, align %d and %d word clocks, deskew %d and %d, %zu bits each way error-free",
                               ab.align_word_clocks, ba.align_word_clocks, ab.deskew_word_clocks,
                               ba.deskew_word_clocks, ab.prbs_bits);
    } else {
        result.reason = fault;
    }
    return result;
}

// a lane that must never come up: fail set, retries counted, and the given status bit seen
CaseResult never_up(const std::string& name, const Parameters& p, const DieSetup& a, const DieSetup& b,
                    int status_bit, const char* status_name, const std::function<void(Link&)>& start = nullptr)
{
    CaseResult result;
    result.name = name;
    Link link(p, a, b);
    if (start)
        start(link);

    Die& receiver = link.die(die_b);
    bool seen_up = link.run_until([&] { return receiver.up(); }, failure_window_s);
    link.run_to(link.now() + 200e-9);

    LaneFigures lane = lane_figures(link, die_b);
    std::uint16_t status = receiver.host().value(status_register);
    std::string fault;
    if (seen_up || receiver.record().first_up != never)
        fault += format("came up at %.2f us; ", receiver.record().first_up * 1e6);
    if (!receiver.fail())
        fault += "fail not set; ";
    if (lane.retries < 2)
        fault += format("%d retries; ", lane.retries);
    if (status_bit >= 0 && !((status >> status_bit) & 1u))
        fault += std::string(status_name) + " not seen; ";
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("a_to_b_status", status);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    std::string seen = status_bit >= 0 ? std::string(", ") + status_name + " seen" : "";
    result.reason = result.pass ? format("never up in %.0f us, fail set, %d retries%s", failure_window_s * 1e6,
                                         lane.retries, seen.c_str())
                                : fault;
    return result;
}

// the lane as the model sees it before any training
struct LaneView {
    const Parameters& p;
    SlicerInput input;
    ClockPath path;

    LaneView(const Parameters& parameters, double code_scale)
        : p(parameters), input(parameters, parameters.vddq_v, parameters.vddq_v), path(parameters, code_scale)
    {
    }

    std::vector<CodeRun> runs(std::uint16_t training_word, int framing, double shift) const
    {
        return code_runs(passing_codes(p, input, path, training_word, framing, shift));
    }
};

std::uint16_t training_word(const Parameters& p)
{
    Die probe(p, DieSetup(), 0);
    return probe.training_word();
}

// clock shift, within one UI in steps of 1% of a UI, for which the runs meet the condition
bool find_shift(const LaneView& view, std::uint16_t word, int framing,
                const std::function<bool(const std::vector<CodeRun>&)>& wanted, double& shift)
{
    for (int step = 0; step < 100; ++step) {
        shift = step * view.p.ui_s / 100;
        if (wanted(view.runs(word, framing, shift)))
            return true;
    }
    return false;
}

std::string runs_text(const std::vector<CodeRun>& runs)
{
    std::string text;
    for (const auto& run : runs)
        text += format("%s%d-%d", text.empty() ? "" : " ", run.low, run.high);
    return text.empty() ? "none" : text;
}

// the accepted run must be the expected one within 2 codes at each edge, the code its centre
std::string accepted_run(Link& link, const CodeRun& expected)
{
    LaneFigures lane = lane_figures(link, die_b);
    bool edges = std::abs(lane.run_low - expected.low) <= 2 && std::abs(lane.run_high - expected.high) <= 2;
    bool centre = std::abs(lane.deskew_code - expected.centre()) <= 2;
    if (edges && centre)
        return "";
    return format("accepted run %d-%d at code %d, expected %d-%d at code %d", lane.run_low, lane.run_high,
                  lane.deskew_code, expected.low, expected.high, expected.centre());
}

CaseResult offset_case(const Parameters& p, int framing)
{
    return trained_link(format("offset_%d", framing), p, die_setup(die_a, framing),
                        die_setup(die_b, (framing * 5 + 3) % 16));
}

// a framing at which die B needs at least one slip, found by training once
int framing_needing_slip(const Parameters& p)
{
    for (int framing = 5; framing < 21; ++framing) {
        Link link(p, die_setup(die_a, framing % 16), die_setup(die_b, 0));
        if (bring_up(link, training_limit_s).empty() && lane_figures(link, die_b).slips > 0)
            return framing % 16;
    }
    return -1;
}

CaseResult eye_at_end(const Parameters& p, bool bottom)
{
    CaseResult result;
    result.name = bottom ? "eye_at_code_0" : "eye_at_code_127";

    // a range of 1.6 UI, short enough that no run lies wholly inside it even with an eye near 1 UI wide
    std::uint16_t word = training_word(p);
    DieSetup a = die_setup(die_a, 9);
    double scale = 1.6 * p.ui_s / p.code_delay_s.back();
    LaneView view(p, scale);
    double shift = 0.0;
    auto wanted = [&](const std::vector<CodeRun>& runs) {
        CodeRun chosen;
        if (runs.size() != 2 || runs[0].complete || runs[1].complete || !chosen_run(runs, chosen))
            return false;
        const CodeRun& other = bottom ? runs[1] : runs[0];
        bool at_end = bottom ? chosen.low == 0 : chosen.high == code_count - 1;
        return at_end && chosen.width() >= other.width() + 4;
    };
    if (!find_shift(view, word, a.framing, wanted, shift)) {
        result.reason = "no clock shift puts the widest run at that end";
        return result;
    }
    CodeRun expected;
    std::vector<CodeRun> runs = view.runs(word, a.framing, shift);
    chosen_run(runs, expected);

    DieSetup b = die_setup(die_b, 2);
    b.code_scale = scale;
    b.conditions = Conditions::steady(p.temp_c, p.vdd_v, shift);
    result = trained_link(result.name, p, a, b, [&](Link& link) { return accepted_run(link, expected); });
    result.add("code_scale", scale);
    result.add("clock_shift_ps", shift * 1e12);
    result.reason += " (runs " + runs_text(runs) + ")";
    return result;
}

CaseResult equal_runs(const Parameters& p, int count)
{
    CaseResult result;
    result.name = count == 2 ? "two_equal_runs" : "four_equal_runs";

    // a range of count + 0.6 UI, shifted until exactly count runs lie wholly inside it and the runs cut by
    // the ends are too narrow to compete
    std::uint16_t word = training_word(p);
    DieSetup a = die_setup(die_a, 4);
    double scale = (count + 0.6) * p.ui_s / p.code_delay_s.back();
    LaneView view(p, scale);
    double shift = 0.0;
    auto wanted = [&](const std::vector<CodeRun>& runs) {
        int complete = 0;
        int narrowest = code_count;
        int widest_end = 0;
        for (const auto& run : runs) {
            complete += run.complete;
            if (run.complete)
                narrowest = std::min(narrowest, run.width());
            else
                widest_end = std::max(widest_end, run.width());
        }
        return complete == count && widest_end + 2 < narrowest;
    };
    if (!find_shift(view, word, a.framing, wanted, shift)) {
        result.reason = "no clock shift gives that many runs inside the range";
        return result;
    }
    CodeRun expected;
    std::vector<CodeRun> runs = view.runs(word, a.framing, shift);
    chosen_run(runs, expected);

    DieSetup b = die_setup(die_b, 12);
    b.code_scale = scale;
    b.conditions = Conditions::steady(p.temp_c, p.vdd_v, shift);
    result = trained_link(result.name, p, a, b, [&](Link& link) {
        std::string fault = accepted_run(link, expected);
        auto lowest = std::find_if(runs.begin(), runs.end(), [](const CodeRun& run) { return run.complete; });
        if (fault.empty() && expected.low != lowest->low)
            fault = "expected run is not the lowest complete run";
        return fault;
    });
    result.add("code_scale", scale);
    result.add("clock_shift_ps", shift * 1e12);
    result.reason += " (runs " + runs_text(runs) + ")";
    return result;
}

CaseResult training_word_mid_sweep(const Parameters& p)
{
    CaseResult result;
    result.name = "training_word_mid_sweep";
    std::uint16_t word = training_word(p);
    DieSetup a = die_setup(die_a, 7);
    DieSetup b = die_setup(die_b, 1);
    LaneView view(p, 1.0);
    std::vector<CodeRun> runs = view.runs(word, a.framing, 0.0);
    CodeRun expected;
    if (!chosen_run(runs, expected)) {
        result.reason = "the lane has no passing code";
        return result;
    }

    // zeros from reset, the training word once B's first sweep is in the middle of the run it should pick
    Link link(p, a, b);
    link.die(die_a).host().set_pattern(zero_pattern);
    Die& receiver = link.die(die_b);
    bool reached = link.run_until([&] { return receiver.dly() == expected.centre(); }, training_limit_s);
    double switched = link.now();
    link.die(die_a).host().set_pattern(training_pattern);

    std::string fault;
    if (!reached)
        fault = "B's first sweep never reached the centre of the run";
    if (fault.empty())
        fault = bring_up(link, training_limit_s + switched);
    if (fault.empty())
        fault = accepted_run(link, expected);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("training_word_from_us", switched * 1e6);
    result.add("expected_code", expected.centre());
    result.simulated_s = link.now();
    result.pass = fault.empty();
    LaneFigures lane = lane_figures(link, die_b);
    result.reason = result.pass ? format("training word from %.2f us at code %d, accepted %d-%d at code %d, "
                                         "expected %d-%d at %d, error-free",
                                         switched * 1e6, expected.centre(), lane.run_low, lane.run_high,
                                         lane.deskew_code, expected.low, expected.high, expected.centre())
                                : fault;
    return result;
}

CaseResult clock_missing(const Parameters& p, bool from_reset)
{
    CaseResult result;
    result.name = from_reset ? "clock_absent_from_reset" : "clock_stops_mid_training";
    double off = from_reset ? 0.0 : 8e-6;
    double on = from_reset ? 15e-6 : 16e-6;
    DieSetup a = die_setup(die_a, 6);
    DieSetup b = die_setup(die_b, 13);
    a.clock_off = {{off, on}};
    Link link(p, a, b);

    // fail with no clock present, read from B's status register before the clock returns
    link.run_to(on - 1e-6);
    Die& receiver = link.die(die_b);
    std::uint16_t status = receiver.host().value(status_register);
    bool flagged = (status & 2u) && !(status & 4u) && !receiver.up();

    std::string fault;
    if (!flagged)
        fault = format("at %.1f us B's status is 0x%04x (want fail set, clock not present, not up)",
                       link.now() * 1e6, status);
    if (fault.empty())
        fault = bring_up(link, on + training_limit_s);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("a_to_b_status_without_clock", status);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    result.reason = result.pass ? format("clock off %.0f to %.0f us: B flagged fail with no clock, then trained "
                                         "and ran error-free",
                                         off * 1e6, on * 1e6)
                                : fault;
    return result;
}

CaseResult dies_apart(const Parameters& p, int phase)
{
    DieSetup a = die_setup(die_a, 3);
    DieSetup b = die_setup(die_b, (3 + 5 * phase) % 16);
    a.tx_ppm = -50.0;
    b.tx_ppm = 50.0;
    b.tx_origin_s = phase * 1.37e-9;
    b.cfg_phase_s = 1.3e-9 + phase * 2.45e-9;
    CaseResult result = trained_link(format("dies_100ppm_phase_%d", phase), p, a, b);
    result.add("tx_origin_b_ns", b.tx_origin_s * 1e9);
    return result;
}

CaseResult timer_during_prbs(const Parameters& p)
{
    CaseResult result;
    result.name = "timer_during_prbs";
    Link link(p, die_setup(die_a, 10), die_setup(die_b, 14));

    // 1024 clk_cfg cycles a period, enabled before training
    for (int d : {die_a, die_b}) {
        link.die(d).host().write(timer_register, 1);
        link.die(d).host().set_timer_enable(true);
    }
    std::string fault = bring_up(link, training_limit_s);
    std::size_t bits = 0;
    if (fault.empty()) {
        bits = static_cast<std::size_t>(25e-6 / p.ui_s);
        run_prbs(link, bits);
        fault = prbs_faults(link, bits);
    }
    for (int d : {die_a, die_b}) {
        Die& die = link.die(d);
        if (fault.empty() && !((die.host().value(status_register) >> 3) & 1u))
            fault = format("die %s: retrain due not set", d == die_a ? "A" : "B");
        if (die.record().up_drops > 0)
            fault += format("die %s: up dropped %d times; ", d == die_a ? "A" : "B", die.record().up_drops);
    }
    fault += hazards(link);

    add_lane(result, link, die_b);
    add_lane(result, link, die_a);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    result.reason = result.pass ? format("retrain due set on both dies, both stayed up, %zu bits each way error-free",
                                         bits)
                                : fault;
    return result;
}

CaseResult retrain_after_drift(const Parameters& p)
{
    CaseResult result;
    result.name = "retrain_after_drift";
    Link link(p, die_setup(die_a, 2), die_setup(die_b, 8));
    Die& receiver = link.die(die_b);

    std::string fault = bring_up(link, training_limit_s);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }

    // B's clock path slews over 2 us, with data running, until its samples sit on the eye's crossings
    std::size_t drift_errors = 0;
    std::size_t drift_bits = 0;
    double shift = 0.0;
    if (fault.empty()) {
        int code = lane_figures(link, die_b).deskew_code;
        ModelEye eye = model_eye(p, link.input_into(die_b), link.path_into(die_b), code, 0.0);
        shift = (0.5 - eye.sample_offset_ui) * p.ui_s;
        double from = link.now();
        Conditions& conditions = link.conditions_of(die_b);
        conditions.knots.push_back({from, p.temp_c, p.vdd_v, 0.0});
        conditions.knots.push_back({from + 2e-6, p.temp_c, p.vdd_v, shift});
        receiver.check().start(from);
        link.run_to(from + 4e-6);
        receiver.check().stop();
        drift_errors = receiver.check().errors();
        drift_bits = receiver.check().bits();
        if (drift_errors == 0)
            fault = format("no errors in %zu bits after the drift", drift_bits);
    }

    // the host puts A back on the training word and retrains B by register
    if (fault.empty()) {
        link.die(die_a).host().set_pattern(training_pattern);
        link.run_to(link.now() + 400e-9);
        double retrain = link.now();
        receiver.host().write_control(true, false);
        bool again = link.run_until([&] { return receiver.record().last_up_rise > retrain; },
                                    retrain + training_limit_s);
        if (!again)
            fault = format("B not up again within %.0f us of the train write", training_limit_s * 1e6);
    }
    if (fault.empty()) {
        link.run_to(link.now() + 200e-9);
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("drift_ui", shift / p.ui_s);
    result.add("drift_errors", static_cast<double>(drift_errors));
    result.add("drift_bits", static_cast<double>(drift_bits));
    result.simulated_s = link.now();
    result.pass = fault.empty();
    result.reason = result.pass ? format("%zu errors in %zu bits after a %.2f UI drift, retrained by register to "
                                         "code %d, then error-free",
                                         drift_errors, drift_bits, shift / p.ui_s, lane_figures(link, die_b).deskew_code)
                                : fault;
    return result;
}

// trains both dies at one corner of the drift table's range, ramps both to the opposite corner with
// no retraining, and adds where errors begin on each lane to the result
std::string drift_leg(const Parameters& p, CaseResult& result, const std::string& leg, double from_c, double from_v,
                      double to_c, double to_v, std::string& fault)
{
    constexpr double ramp_s = 40e-6;
    DieSetup a = die_setup(die_a, 5);
    DieSetup b = die_setup(die_b, 11);
    a.conditions = Conditions::steady(from_c, from_v);
    b.conditions = Conditions::steady(from_c, from_v);
    Link link(p, a, b);

    std::string found = bring_up(link, training_limit_s);
    if (found.empty()) {
        run_prbs(link, checked_bits);
        found = prbs_faults(link, checked_bits);
        if (!found.empty())
            found = format("at %.0f C and %.2f V: ", from_c, from_v) + found;
    }

    double from = link.now();
    if (found.empty()) {
        for (int d : {die_a, die_b}) {
            link.conditions_of(d).knots.push_back({from, from_c, from_v, 0.0});
            link.conditions_of(d).knots.push_back({from + ramp_s, to_c, to_v, 0.0});
            link.die(d).check().start(from);
        }
        link.run_to(from + ramp_s + 1e-6);
        for (int d : {die_a, die_b})
            link.die(d).check().stop();
    }
    found += hazards(link);

    std::string points;
    for (int near : {die_b, die_a}) {
        Die& receiver = link.die(near);
        std::string prefix = leg + "_" + lane_name(near) + "_";
        double first = receiver.check().first_error_time();
        bool seen = found.empty() && first != never;
        int code = lane_figures(link, near).deskew_code;
        result.add(prefix + "errors_seen", seen);
        result.add(prefix + "deskew_code", code);
        const ClockPath& path = link.path_into(near);
        double total = path.drift(code, to_c, to_v) - path.drift(code, from_c, from_v);
        result.add(prefix + "clock_drift_ps", total * 1e12);
        if (seen) {
            Conditions::Knot at = link.conditions_of(near).at(first);
            double moved = path.drift(code, at.temp_c, at.vdd_v) - path.drift(code, from_c, from_v);
            result.add(prefix + "errors_begin_temp_c", at.temp_c);
            result.add(prefix + "errors_begin_vdd_v", at.vdd_v);
            result.add(prefix + "clock_drift_at_errors_ps", moved * 1e12);
            points += format("%s%s from %.1f C and %.3f V (clock path %+.0f ps)", points.empty() ? "" : ", ",
                             lane_name(near), at.temp_c, at.vdd_v, moved * 1e12);
        } else if (found.empty()) {
            points += format("%s%s none up to %.0f C and %.2f V (clock path %+.0f ps)", points.empty() ? "" : ", ",
                             lane_name(near), to_c, to_v, total * 1e12);
        }
    }
    result.simulated_s += link.now();
    fault += found.empty() ? "" : leg + ": " + found;
    return format("trained at %.0f C and %.2f V, errors begin: ", from_c, from_v) + points;
}

CaseResult drift_across_range(const Parameters& p)
{
    CaseResult result;
    result.name = "drift_across_range";
    const DriftTable& table = p.drift_table;
    double cold_c = table.temps_c.front();
    double hot_c = table.temps_c.back();
    double low_v = table.vdds_v.front();
    double high_v = table.vdds_v.back();

    // the fast end of the range to the slow end, and back
    std::string fault;
    std::string up = drift_leg(p, result, "cold_to_hot", cold_c, high_v, hot_c, low_v, fault);
    std::string down = drift_leg(p, result, "hot_to_cold", hot_c, low_v, cold_c, high_v, fault);
    result.pass = fault.empty();
    result.reason = result.pass ? up + "; " + down : fault;
    return result;
}

CaseResult override_code(const Parameters& p)
{
    CaseResult result;
    result.name = "dly_override";
    Link link(p, die_setup(die_a, 13), die_setup(die_b, 4));
    Die& receiver = link.die(die_b);

    std::string fault = bring_up(link, training_limit_s);

    // an override a dozen codes down, still inside the accepted run, reached through the limiter
    int code = -1;
    if (fault.empty()) {
        LaneFigures lane = lane_figures(link, die_b);
        code = std::max(lane.run_low + 2, lane.deskew_code - 12);
        receiver.host().write(dly_set_register, static_cast<std::uint16_t>(code));
        receiver.host().set_override_enable(true);
        link.run_to(link.now() + 1e-6);
        if (receiver.dly() != code)
            fault = format("B's dly is %d with an override of %d", receiver.dly(), code);
        else if (!receiver.up())
            fault = "B went down on the override";
    }
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("override_code", code);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    result.reason = result.pass ? format("override of code %d reached one code a word clock with the lane up, "
                                         "error-free",
                                         code)
                                : fault;
    return result;
}

// eight lanes

// slicer bench at typical: mean and 3 sigma of offset_mv over 10 samples reach 18.7 mV
constexpr double slicer_offset_3sigma_v = 18.7e-3;
constexpr unsigned long lanes_into_b_seed = 1;
constexpr unsigned long lanes_into_a_seed = 2;
constexpr int eight = 8;
constexpr int clock_lost_bit = 9;

SpreadSettings spread_settings(unsigned long seed)
{
    SpreadSettings settings;
    settings.seed = seed;
    settings.offset_3sigma_v = slicer_offset_3sigma_v;
    return settings;
}

LaneSet drawn_set(unsigned long seed)
{
    SpreadSettings settings = spread_settings(seed);
    return bump_order(draw_spreads(settings), settings.data_crosstalk_scale);
}

// both dies with eight lanes, each lane's skew, apertures and offsets drawn with the receiver's seed
DieSetup eight_lane_setup(int index, int framing)
{
    DieSetup setup = die_setup(index, framing);
    setup.lanes = eight;
    setup.incoming = drawn_lanes(drawn_set(index == die_b ? lanes_into_b_seed : lanes_into_a_seed));
    return setup;
}

// lanes with no spread of their own, the neighbours' crosstalk kept
std::vector<DataLane> plain_lanes()
{
    return drawn_lanes(bump_order(std::vector<LaneSpread>(eight), 1.0));
}

// every lane as training sees it before any training: the training word at one framing on each
struct LanesView {
    const Parameters& p;
    SlicerInput input;
    ClockPath path;
    ForwardedClock clock;
    Conditions conditions;
    std::vector<BitStream> streams;
    std::vector<DataLane> lanes;
    std::uint16_t word;

    LanesView(const Parameters& parameters, std::vector<DataLane> data_lanes, std::uint16_t training_word,
              int framing, double shift)
        : p(parameters), input(parameters, parameters.vddq_v, parameters.vddq_v), path(parameters),
          conditions(Conditions::steady(parameters.temp_c, parameters.vdd_v, shift)), lanes(std::move(data_lanes)),
          word(training_word)
    {
        for (auto& lane : lanes)
            lane.error_rate = 0.0;
        long last_bit = 256 + static_cast<long>(std::ceil(input.pulse_span() / p.ui_s));
        BitStream stream;
        stream.origin = p.start_s;
        stream.ui = p.ui_s;
        for (long i = 0; i < last_bit; ++i)
            stream.bits.push_back((word >> ((i + 16 - framing % 16) % 16)) & 1u);
        streams.assign(lanes.size(), stream);
    }

    // for each code and lane, the rotation of the training word that both slicers see, or failing_code
    std::vector<std::vector<int>> rotations() const
    {
        constexpr long first_edge = 64;
        constexpr long edges = 64;
        Lane lane(p, streams, clock, input, path, conditions, lanes);
        std::vector<std::vector<int>> found(code_count, std::vector<int>(lanes.size(), failing_code));
        for (int code = 0; code < code_count; ++code) {
            lane.set_code(-1.0, code);
            for (int k = 0; k < lane.lanes(); ++k) {
                std::vector<int> decided;
                for (long edge = first_edge; edge < first_edge + edges; ++edge)
                    decided.push_back(lane.decision(k, edge));
                for (int rotation = 0; rotation < 16 && found[code][k] == failing_code; ++rotation) {
                    bool all = true;
                    for (long j = 0; j < edges && all; ++j)
                        all = decided[j] == static_cast<int>((word >> ((rotation + j) % 16)) & 1u);
                    if (all)
                        found[code][k] = rotation;
                }
            }
        }
        return found;
    }

    std::vector<CodeRun> lane_runs(int lane) const
    {
        std::vector<int> own;
        for (const auto& code : rotations())
            own.push_back(code[lane]);
        return code_runs(own);
    }

    // the runs of the codes that pass on every lane that is in, broken where any lane's rotation changes
    std::vector<CodeRun> common_runs() const
    {
        std::map<std::vector<int>, int> ids;
        std::vector<int> common;
        for (const auto& code : rotations()) {
            std::vector<int> key;
            for (std::size_t k = 0; k < lanes.size(); ++k)
                if (!lanes[k].dead)
                    key.push_back(code[k]);
            bool every = std::find(key.begin(), key.end(), failing_code) == key.end();
            if (!every) {
                common.push_back(failing_code);
                continue;
            }
            auto id = ids.emplace(key, static_cast<int>(ids.size())).first->second;
            common.push_back(id);
        }
        return code_runs(common);
    }
};

// every lane that is in judged 0, a dead lane 3 and a lane with errors left out
std::string lane_judgement(Link& link, int near)
{
    LaneFigures lane = lane_figures(link, near);
    std::string found;
    for (int k = 0; k < link.die(near).lanes(); ++k) {
        const DataLane& data = link.lane_into(near).data_lane(k);
        int status = field(lane.lane_status, k);
        bool right = data.dead ? status == 3 : data.error_rate > 0.0 ? status != 0 : status == 0;
        if (!right)
            found += format("%s lane %d: lane_status %d; ", lane_name(near), k, status);
    }
    return found;
}

// the eight-lane default: trained, every lane judged as expected, then the case's own rule
CaseResult eight_lane_link(const std::string& name, const Parameters& p, const DieSetup& a, const DieSetup& b,
                           const std::function<std::string(Link&)>& extra = nullptr,
                           const std::function<void(Link&)>& before = nullptr)
{
    CaseResult result = trained_link(name, p, a, b, [&](Link& link) {
        std::string fault = lane_judgement(link, die_b) + lane_judgement(link, die_a);
        if (fault.empty() && extra)
            fault = extra(link);
        return fault;
    }, before);
    return result;
}

CaseResult eight_lane_offset(const Parameters& p, int framing)
{
    return eight_lane_link(format("eight_lanes_offset_%d", framing), p, eight_lane_setup(die_a, framing),
                           eight_lane_setup(die_b, (framing * 5 + 3) % 16));
}

// lane 3 a UI late or lane 5 a UI early into B: the lane's slip differs from lane 0's by one
CaseResult lane_a_ui_apart(const Parameters& p, int framing, bool late)
{
    int moved = late ? 3 : 5;
    DieSetup b = eight_lane_setup(die_b, (framing * 5 + 3) % 16);
    b.incoming[moved].data_delay_s += late ? p.ui_s : -p.ui_s;
    std::string name = format("eight_lanes_lane_%s_offset_%d", late ? "ui_late" : "ui_early", framing);
    CaseResult result = eight_lane_link(name, p, eight_lane_setup(die_a, framing), b, [&](Link& link) {
        LaneFigures lane = lane_figures(link, die_b);
        int own = field(lane.lane_slips, moved);
        int first = field(lane.lane_slips, 0);
        if (std::abs(own - first) != 1)
            return format("lane %d's slip is %d against lane 0's %d", moved, own, first);
        return std::string();
    });
    return result;
}

// the accepted run against the model's common run of the lanes that are in
std::string common_run_check(Link& link, const Parameters& p, const DieSetup& a, const DieSetup& b,
                             std::string& runs)
{
    std::vector<DataLane> lanes;
    for (int k = 0; k < link.die(die_b).lanes(); ++k) {
        DataLane lane = link.lane_into(die_b).data_lane(k);
        lane.dead = lane.dead || lane.error_rate > 0.0;
        lanes.push_back(lane);
    }
    double shift = b.conditions.knots.empty() ? 0.0 : b.conditions.knots.front().shift_s;
    LanesView view(p, lanes, link.die(die_a).training_word(), a.framing, shift);
    std::vector<CodeRun> common = view.common_runs();
    runs = runs_text(common);
    CodeRun expected;
    if (!chosen_run(common, expected))
        return "the lanes that are in share no passing code";
    return accepted_run(link, expected);
}

// lanes skewed across the whole skew budget, as a ramp from lane 0 or alternately
CaseResult skew_budget(const Parameters& p, bool alternate)
{
    double budget = table_spread_s(spread_settings(lanes_into_b_seed));
    DieSetup a = eight_lane_setup(die_a, 6);
    DieSetup b = eight_lane_setup(die_b, 1);
    for (int k = 0; k < eight; ++k) {
        DataLane& lane = b.incoming[k];
        double place = alternate ? (k % 2 == 0 ? 0.0 : 1.0) : static_cast<double>(k) / (eight - 1);
        lane.data_delay_s = (place - 0.5) * budget;
        lane.clock_delay_s = 0.0;
        lane.aperture_rise_s = lane.aperture_fall_s = 0.0;
    }
    std::string runs;
    CaseResult result = eight_lane_link(alternate ? "eight_lanes_skew_budget_alternate" : "eight_lanes_skew_budget_ramp",
                                        p, a, b, [&](Link& link) { return common_run_check(link, p, a, b, runs); });
    result.add("skew_budget_ps", budget * 1e12);
    result.reason += " (common runs " + runs + ")";
    return result;
}

CaseResult lane_dead(const Parameters& p)
{
    DieSetup b = eight_lane_setup(die_b, 10);
    b.incoming[6].dead = true;
    return eight_lane_link("eight_lanes_lane_dead", p, eight_lane_setup(die_a, 11), b);
}

CaseResult lane_with_errors(const Parameters& p)
{
    DieSetup a = eight_lane_setup(die_a, 9);
    DieSetup b = eight_lane_setup(die_b, 14);
    b.incoming[2].error_rate = 1e-3;
    b.incoming[2].error_seed = 3;
    std::string runs;
    CaseResult result = eight_lane_link("eight_lanes_lane_ber_1e-3", p, a, b,
                                        [&](Link& link) { return common_run_check(link, p, a, b, runs); });
    result.reason += " (common runs " + runs + ")";
    return result;
}

// lane 5 two codes away from the rest, with its run cut by code 0 or 127 and lane 0's not
CaseResult codes_apart(const Parameters& p, bool bottom)
{
    CaseResult result;
    result.name = bottom ? "eight_lanes_two_codes_apart_at_code_0" : "eight_lanes_two_codes_apart_at_code_127";
    auto step = [&](int low) {
        return (p.code_delay_s[low + 2] - p.code_delay_s[low] + p.code_delay_fall_s[low + 2]
                - p.code_delay_fall_s[low]) / 4.0;
    };
    std::vector<DataLane> lanes = plain_lanes();
    lanes[5].data_delay_s = bottom ? -2.0 * step(0) : 2.0 * step(code_count - 3);

    DieSetup a = eight_lane_setup(die_a, 3);
    DieSetup b = eight_lane_setup(die_b, 7);
    b.incoming = lanes;
    std::uint16_t word = training_word(p);
    double shift = 0.0;
    bool found = false;
    for (int percent = 0; percent < 100 && !found; ++percent) {
        shift = percent * p.ui_s / 100;
        LanesView view(p, lanes, word, a.framing, shift);
        std::vector<CodeRun> first = view.lane_runs(0);
        std::vector<CodeRun> moved = view.lane_runs(5);
        if (first.empty() || moved.empty())
            continue;
        found = bottom ? (first.front().low == 1 || first.front().low == 2) && moved.front().low == 0
                       : (first.back().high == 125 || first.back().high == 126) && moved.back().high == 127;
    }
    if (!found) {
        result.reason = "no clock shift puts lane 0's run two codes inside lane 5's at that end";
        return result;
    }

    b.conditions = Conditions::steady(p.temp_c, p.vdd_v, shift);
    std::string runs;
    result = eight_lane_link(result.name, p, a, b, [&](Link& link) { return common_run_check(link, p, a, b, runs); });
    result.add("clock_shift_ps", shift * 1e12);
    result.reason += " (common runs " + runs + ")";
    return result;
}

// a stop of the forwarded clock shorter than the clock-present detector's window, after which the far
// die's dividers restart four edges behind, as a stopped and restarted div2 leaves them
constexpr long gap_uncounted_edges = 4;

// a sweep of 128 codes at 9 words a code
constexpr double minimum_training_s = 128 * 9 * word_period_s;
constexpr double gap_before_up_s = 8e-6;
constexpr double gap_after_up_s = 35e-6;

std::string gap_name(int lanes, double gap_s, bool after_up)
{
    return format("%sclock_gap_%.0fns_%s_up", lanes > 1 ? "eight_lanes_" : "", gap_s * 1e9,
                  after_up ? "after" : "before");
}

CaseResult clock_gap(const Parameters& p, int lanes, double gap_s, bool after_up)
{
    std::string name = gap_name(lanes, gap_s, after_up);
    DieSetup a = lanes > 1 ? eight_lane_setup(die_a, 12) : die_setup(die_a, 12);
    DieSetup b = lanes > 1 ? eight_lane_setup(die_b, 5) : die_setup(die_b, 5);
    double at = after_up ? gap_after_up_s : gap_before_up_s;
    a.clock_off = {{at, at + gap_s}};
    a.restart_uncounted_edges = gap_uncounted_edges;

    auto lost_seen = [](Link& link) {
        return (link.die(die_b).record().status_seen >> clock_lost_bit) & 1u;
    };
    auto watch = [at](Link& link) {
        link.run_to(at - 100e-9);
        link.die(die_b).host().watch(status_register);
        link.run_to(at + 1e-6);
        link.die(die_b).host().unwatch();
    };
    if (!after_up) {
        CaseResult result = trained_link(name, p, a, b, [&](Link& link) {
            std::string fault = lanes > 1 ? lane_judgement(link, die_b) : "";
            if (!lost_seen(link))
                fault += "B's clock-lost flag never seen; ";
            if (link.die(die_b).record().first_up < at)
                fault += "B came up before the gap; ";
            return fault;
        }, watch);
        result.add("gap_ns", gap_s * 1e9);
        return result;
    }

    CaseResult result;
    result.name = name;
    Link link(p, a, b);
    Die& receiver = link.die(die_b);
    std::string fault = bring_up(link, at - 2e-6);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }

    // the host sees up drop, puts both dies back on the training word and retrains B
    bool dropped = false;
    double down_at = never;
    std::string too_soon;
    if (fault.empty()) {
        link.run_to(at - 100e-9);
        receiver.host().watch(status_register);
        dropped = link.run_until([&] { return !receiver.up(); }, at + 2e-6);
        down_at = link.now();
        link.run_to(link.now() + 200e-9);
        receiver.host().unwatch();
        if (!dropped)
            fault = "B stayed up after the gap";
        else if (!lost_seen(link))
            fault = "B went down without its clock-lost flag";
    }
    if (fault.empty()) {
        for (int d : {die_a, die_b})
            link.die(d).host().set_pattern(training_pattern);
        link.run_to(link.now() + 400e-9);
        double retrain = link.now();
        receiver.host().write_control(true, false);
        if (!link.run_until([&] { return receiver.record().last_up_rise > retrain; }, retrain + training_limit_s))
            fault = format("B not up again within %.0f us of the train write", training_limit_s * 1e6);
        else if (link.now() - retrain < minimum_training_s)
            too_soon = format("B up again %.2f us after the train write, too soon for a deskew sweep; ",
                              (link.now() - retrain) * 1e6);
    }

    // words after a return to up that came too soon are checked all the same, to show what it left
    if (fault.empty())
        fault = too_soon + bring_up(link, link.now() + 1e-6);
    if (fault.empty()) {
        run_prbs(link, checked_bits);
        fault = prbs_faults(link, checked_bits);
    }
    if (fault.empty() && lanes > 1)
        fault = lane_judgement(link, die_b);
    fault += hazards(link);

    add_lane(result, link, die_b);
    result.add("gap_ns", gap_s * 1e9);
    result.add("down_after_gap_ns", (down_at - at) * 1e9);
    result.simulated_s = link.now();
    result.pass = fault.empty();
    result.reason = result.pass ? format("a %.0f ns gap at %.0f us took B down %.0f ns later with the clock-lost flag, "
                                         "retrained by register, then error-free",
                                         gap_s * 1e9, at * 1e6, (down_at - at) * 1e9)
                                : fault;
    return result;
}

using CaseFunction = std::function<CaseResult(const Parameters&)>;

const std::vector<std::pair<std::string, CaseFunction>>& registry()
{
    static std::vector<std::pair<std::string, CaseFunction>> cases = [] {
        std::vector<std::pair<std::string, CaseFunction>> list;

        // gaps of 10 ns before and after up, and of 6 ns after up, which leaves present low for about 4 ns
        const std::vector<std::pair<double, bool>> gaps = {{10e-9, false}, {10e-9, true}, {6e-9, true}};
        for (int framing = 0; framing < 16; ++framing)
            list.push_back({format("offset_%d", framing),
                            [framing](const Parameters& p) { return offset_case(p, framing); }});

        list.push_back({"align_no_training_word", [](const Parameters& p) {
                            return never_up("align_no_training_word", p, die_setup(die_a, 4), die_setup(die_b, 9), -1,
                                            "", [](Link& link) {
                                                link.die(die_a).host().set_pattern(prbs7_pattern);
                                            });
                        }});
        list.push_back({"align_skip_stuck", [](const Parameters& p) {
                            CaseResult result;
                            int framing = framing_needing_slip(p);
                            if (framing < 0) {
                                result.name = "align_skip_stuck";
                                result.reason = "no framing needing a slip was found";
                                return result;
                            }
                            DieSetup b = die_setup(die_b, 9);
                            b.skip_stuck = true;
                            result = never_up("align_skip_stuck", p, die_setup(die_a, framing), b, 5,
                                              "align time-out");
                            result.add("framing", framing);
                            return result;
                        }});
        list.push_back({"deskew_no_eye", [](const Parameters& p) {
                            DieSetup a = die_setup(die_a, 4);
                            a.data_held_from_s = 0.0;
                            return never_up("deskew_no_eye", p, a, die_setup(die_b, 9), 4, "deskew time-out");
                        }});
        list.push_back({"clock_absent_from_reset", [](const Parameters& p) { return clock_missing(p, true); }});
        list.push_back({"clock_stops_mid_training", [](const Parameters& p) { return clock_missing(p, false); }});
        list.push_back({"far_die_late", [](const Parameters& p) {
                            DieSetup a = die_setup(die_a, 12);
                            a.reset_release_s = 2.1e-6;
                            return trained_link("far_die_late", p, a, die_setup(die_b, 6));
                        }});
        list.push_back({"far_die_early", [](const Parameters& p) {
                            DieSetup b = die_setup(die_b, 6);
                            b.reset_release_s = 2.1e-6;
                            return trained_link("far_die_early", p, die_setup(die_a, 12), b);
                        }});
        list.push_back({"reset_mid_training", [](const Parameters& p) {
                            DieSetup b = die_setup(die_b, 15);
                            b.resets = {{8e-6, 8.2e-6}};
                            return trained_link("reset_mid_training", p, die_setup(die_a, 1), b);
                        }});
        list.push_back({"eye_at_code_0", [](const Parameters& p) { return eye_at_end(p, true); }});
        list.push_back({"eye_at_code_127", [](const Parameters& p) { return eye_at_end(p, false); }});
        list.push_back({"training_word_mid_sweep", training_word_mid_sweep});
        list.push_back({"two_equal_runs", [](const Parameters& p) { return equal_runs(p, 2); }});
        list.push_back({"four_equal_runs", [](const Parameters& p) { return equal_runs(p, 4); }});
        for (int phase = 0; phase < 4; ++phase)
            list.push_back({format("dies_100ppm_phase_%d", phase),
                            [phase](const Parameters& p) { return dies_apart(p, phase); }});
        list.push_back({"rails_apart", [](const Parameters& p) {
                            // vref follows the receiver's vddq and the swing the sender's, each 5% off
                            DieSetup a = die_setup(die_a, 8);
                            DieSetup b = die_setup(die_b, 2);
                            a.vddq_v = 0.95 * p.vddq_v;
                            b.vddq_v = 1.05 * p.vddq_v;
                            return trained_link("rails_apart", p, a, b);
                        }});
        list.push_back({"timer_during_prbs", timer_during_prbs});
        list.push_back({"dly_override", override_code});
        list.push_back({"retrain_after_drift", retrain_after_drift});
        list.push_back({"drift_across_range", drift_across_range});
        for (auto gap : gaps)
            list.push_back({gap_name(1, gap.first, gap.second),
                            [gap](const Parameters& p) { return clock_gap(p, 1, gap.first, gap.second); }});

        for (int framing = 0; framing < 16; ++framing)
            list.push_back({format("eight_lanes_offset_%d", framing),
                            [framing](const Parameters& p) { return eight_lane_offset(p, framing); }});
        for (bool alternate : {false, true})
            list.push_back({alternate ? "eight_lanes_skew_budget_alternate" : "eight_lanes_skew_budget_ramp",
                            [alternate](const Parameters& p) { return skew_budget(p, alternate); }});
        list.push_back({"eight_lanes_lane_dead", lane_dead});
        list.push_back({"eight_lanes_lane_ber_1e-3", lane_with_errors});
        for (bool late : {true, false})
            for (int framing = 0; framing < 16; ++framing)
                list.push_back({format("eight_lanes_lane_%s_offset_%d", late ? "ui_late" : "ui_early", framing),
                                [framing, late](const Parameters& p) { return lane_a_ui_apart(p, framing, late); }});
        for (auto gap : gaps)
            list.push_back({gap_name(eight, gap.first, gap.second),
                            [gap](const Parameters& p) { return clock_gap(p, eight, gap.first, gap.second); }});
        for (bool bottom : {true, false})
            list.push_back({bottom ? "eight_lanes_two_codes_apart_at_code_0" : "eight_lanes_two_codes_apart_at_code_127",
                            [bottom](const Parameters& p) { return codes_apart(p, bottom); }});
        return list;
    }();
    return cases;
}

}

LaneSet eight_lane_set(int near)
{
    return drawn_set(near == die_b ? lanes_into_b_seed : lanes_into_a_seed);
}

int unaligned_word_clocks()
{
    constexpr double word_clock_s = 8e-9;
    return static_cast<int>(std::lround(training_limit_s / word_clock_s));
}

std::vector<std::string> case_names()
{
    std::vector<std::string> names;
    for (const auto& entry : registry())
        names.push_back(entry.first);
    return names;
}

CaseResult run_case(const Parameters& parameters, const std::string& name)
{
    for (const auto& entry : registry())
        if (entry.first == name) {
            CaseResult result = entry.second(parameters);
            result.name = name;
            return result;
        }
    throw std::invalid_argument("no case named " + name);
}

CaseResult run_lane_case(const Parameters& p, int framing, const std::string& record_folder)
{
    if (framing < 0 || framing > 15)
        throw std::invalid_argument("the lane's word framing must be 0 to 15");
    DieSetup a = die_setup(die_a, framing);
    DieSetup b = die_setup(die_b, 0);
    auto start_record = [&](Link& link) { link.die(die_b).record_strobes = !record_folder.empty(); };
    auto write_record = [&](Link& link) {
        if (!record_folder.empty())
            write_lane_record(link, record_folder);
    };
    CaseResult result = trained_link(format("lane_%d", framing), p, a, b, nullptr, start_record, write_record);

    // figures of the lane into B, unprefixed, then the model's eye at B's trained code
    std::vector<Figure> prefixed = result.figures;
    result.figures.clear();
    for (const auto& figure : prefixed)
        if (figure.name.compare(0, 7, "a_to_b_") == 0)
            result.add(figure.name.substr(7), figure.value);
    int code = -1;
    for (const auto& figure : result.figures)
        if (figure.name == "deskew_code")
            code = static_cast<int>(figure.value);
    if (code >= 0 && code < code_count) {
        LaneView view(p, 1.0);
        ModelEye eye = model_eye(p, view.input, view.path, code, 0.0);
        result.add("eye_height_mv", eye.eye.height_mv);
        result.add("eye_width_ui", eye.eye.width_ui);
        result.add("eye_center_ui", eye.eye.center_ui);
        result.add("sample_offset_ui", eye.sample_offset_ui);
        result.add("sample_offset_rise_ui", eye.sample_offset_rise_ui);
        result.add("sample_offset_fall_ui", eye.sample_offset_fall_ui);
    } else {
        result.pass = false;
        result.reason += "; no trained code for the model eye";
    }
    return result;
}

void write_lane_record(Link& link, const std::string& folder)
{
    std::string strobes_path = folder + "/strobes.txt";
    std::string bits_path = folder + "/sent.txt";
    FILE* strobes = std::fopen(strobes_path.c_str(), "w");
    FILE* bits = std::fopen(bits_path.c_str(), "w");
    if (!strobes || !bits) {
        if (strobes)
            std::fclose(strobes);
        if (bits)
            std::fclose(bits);
        throw std::runtime_error("cannot write the lane record in " + folder);
    }
    for (const auto& strobe : link.die(die_b).strobes) {
        std::fprintf(strobes, "%.12e %d ", strobe.time, strobe.skip_state);
        for (int j = 0; j < 8; ++j)
            std::fputc((strobe.q >> j) & 1u ? '1' : '0', strobes);
        std::fputc('\n', strobes);
    }
    for (auto bit : link.die(die_a).streams.front().bits)
        std::fputc(bit ? '1' : '0', bits);
    std::fputc('\n', bits);
    bool written = std::fclose(strobes) == 0;
    written = std::fclose(bits) == 0 && written;
    if (!written)
        throw std::runtime_error("cannot write the lane record in " + folder);
}

LaneFigures lane_figures(Link& link, int near)
{
    Die& die = link.die(near);
    Host& host = die.host();
    LaneFigures lane;
    lane.up = die.up();
    std::uint16_t codes = host.value(codes_register);
    lane.deskew_code = codes & 0x7F;
    lane.slips = (codes >> 7) & 3;
    lane.swap = (codes >> 9) & 1;
    lane.half = (codes >> 10) & 1;
    lane.word_clk_parity = die.record().word_clk_parity;
    lane.align_word_clocks = host.value(align_time_register);
    lane.deskew_word_clocks = host.value(deskew_time_register);
    lane.retries = host.value(retries_register);
    std::uint16_t run = host.value(run_register);
    lane.run_low = run & 0x7F;
    lane.run_high = (run >> 8) & 0x7F;
    lane.checker_errors = host.value(errors_register);
    lane.prbs_errors = die.check().errors();
    lane.prbs_bits = die.check().bits();
    if (die.lanes() == 1)
        return lane;
    lane.lane_status = host.value(lane_status_register);
    lane.lane_slips = host.value(lane_slips_register);
    for (const auto& check : die.checks) {
        lane.lane_prbs_errors.push_back(check.errors());
        lane.lane_prbs_bits.push_back(check.bits());
        lane.lane_latency_s.push_back(check.worst_latency_s());
    }
    return lane;
}

}
