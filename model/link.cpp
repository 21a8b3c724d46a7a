#include "link.hpp"

#include "margin.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace robslip {

namespace {

enum EventKind { config_clock, transmit_clock, tree_clock, reset_pin, present_pin };

const std::vector<int> one_lane_reads = {status_register, codes_register, errors_register, retries_register,
                                         run_register, deskew_time_register, align_time_register, control_register};
const std::vector<int> lane_reads = {status_register,       codes_register,       errors_register,
                                     retries_register,      run_register,         deskew_time_register,
                                     align_time_register,   control_register,     lane_status_register,
                                     lane_slips_register,   lane_errors_register};

}

void Host::write_control(bool train, bool clear)
{
    std::uint16_t data = static_cast<std::uint16_t>((train ? 1 : 0) | (pattern_ << 1) | (timer_enable_ ? 8 : 0)
                                                    | (override_enable_ ? 16 : 0) | (clear ? 32 : 0));
    write(control_register, data);
}

std::uint16_t Host::value(int address) const
{
    auto found = values_.find(address);
    if (found == values_.end())
        throw std::runtime_error("register " + std::to_string(address) + " was never read");
    return found->second.first;
}

double Host::read_time(int address) const
{
    auto found = values_.find(address);
    return found == values_.end() ? -never : found->second.second;
}

void Host::clock(LogicPins& pins, double time, bool ready)
{
    // rdata now holds the register addressed before this edge
    if (in_flight_ >= 0)
        values_[in_flight_] = {pins.rdata, time};

    if (ready && !writes_.empty()) {
        Write next = writes_.front();
        writes_.pop_front();
        pins.cfg_write = true;
        pins.cfg_addr = static_cast<std::uint8_t>(next.address);
        pins.cfg_wdata = next.data;
        in_flight_ = -1;
        return;
    }
    const std::vector<int>& reads = lanes_ > 1 ? lane_reads : one_lane_reads;
    int address = watched_ >= 0 ? watched_ : reads[next_read_++ % reads.size()];
    pins.cfg_write = false;
    pins.cfg_addr = static_cast<std::uint8_t>(address);
    in_flight_ = address;
}

Die::Die(const Parameters& parameters, const DieSetup& setup, int index) : setup_(setup)
{
    logic_ = make_logic(setup.lanes, index == 0 ? "die_a" : "die_b");
    int lanes = logic_->lanes();
    if (!setup.incoming.empty() && static_cast<int>(setup.incoming.size()) != lanes)
        throw std::invalid_argument("a die's incoming lanes must match its logic's lane count");
    host_.set_lanes(lanes);

    ui_ = parameters.ui_s * (1.0 + setup.tx_ppm * 1e-6);
    streams.resize(lanes);
    for (auto& stream : streams) {
        stream.origin = parameters.start_s + setup.tx_origin_s;
        stream.ui = ui_;
    }
    sent.resize(lanes);
    received.resize(lanes);
    checks.resize(lanes);
    if (setup.framing < 0 || setup.framing > 15)
        throw std::invalid_argument("word framing must be 0 to 15");

    reset_pin_.push_back({setup.reset_release_s, true});
    for (const auto& reset : setup.resets) {
        reset_pin_.push_back({reset.first, false});
        reset_pin_.push_back({reset.second, true});
    }
    for (std::size_t k = 1; k < reset_pin_.size(); ++k)
        if (reset_pin_[k].first <= reset_pin_[k - 1].first)
            throw std::invalid_argument("reset times must increase");

    // outgoing clock gaps as whole clock periods of source edges
    for (const auto& off : setup.clock_off) {
        const double origin = streams.front().origin;
        long stop = std::max(0L, static_cast<long>(std::ceil((off.first - origin) / ui_)));
        long resume = std::numeric_limits<long>::max();
        long uncounted = 0;
        if (off.second != never) {
            long periods = std::max(1L, static_cast<long>(std::ceil((off.second - off.first) / (2 * ui_))));
            resume = stop + 2 * periods;
            uncounted = setup.restart_uncounted_edges;
        }
        clock.gaps.push_back({stop, resume, uncounted});
    }

    LogicPins& pins = logic_->pins;
    pins.clk_hw = false;
    pins.clk_cfg = false;
    pins.clk_tx = false;
    pins.tree_q.fill(0);
    pins.cfg_write = false;
    pins.cfg_addr = status_register;
    pins.cfg_wdata = 0;
    pins.present = false;
    pins.rst_n = true;
    logic_->eval();
    pins.rst_n = false;
    logic_->eval();
    for (int k = 0; k < lanes; ++k)
        training_words_.push_back(pins.tx_word[k]);
    dly_last_ = pins.dly;
}

Die::~Die() = default;

int Die::assertion_errors() const
{
    return logic_->assertion_errors();
}

bool Die::up() const
{
    return logic_->pins.up;
}

bool Die::fail() const
{
    return logic_->pins.fail;
}

int Die::dly() const
{
    return logic_->pins.dly;
}

Link::Link(const Parameters& parameters, const DieSetup& a, const DieSetup& b) : p_(parameters)
{
    dies_[0] = std::make_unique<Die>(p_, a, 0);
    dies_[1] = std::make_unique<Die>(p_, b, 1);
    pad_lag_ = pulse_centre(p_) - p_.ui_s / 2.0;
    for (int near = 0; near < 2; ++near) {
        Die& receiver = *dies_[near];
        Die& sender = *dies_[1 - near];
        if (receiver.lanes() != sender.lanes())
            throw std::invalid_argument("both dies must have the same lane count");
        double vddq_tx = sender.setup().vddq_v > 0.0 ? sender.setup().vddq_v : p_.vddq_v;
        double vddq_rx = receiver.setup().vddq_v > 0.0 ? receiver.setup().vddq_v : p_.vddq_v;
        inputs_[near] = std::make_unique<SlicerInput>(p_, vddq_tx, vddq_rx);
        paths_[near] = std::make_unique<ClockPath>(p_, receiver.setup().code_scale);
        conditions_[near] = receiver.setup().conditions.knots.empty()
                                ? Conditions::steady(p_.temp_c, p_.vdd_v)
                                : receiver.setup().conditions;

        std::vector<DataLane> incoming = receiver.setup().incoming;
        if (incoming.empty()) {
            incoming = receiver.lanes() == 1
                           ? std::vector<DataLane>(1)
                           : drawn_lanes(bump_order(std::vector<LaneSpread>(receiver.lanes()), 1.0));
        }
        for (auto& lane : incoming) {
            lane.offset_rise_v += receiver.setup().slicer_offset_v;
            lane.offset_fall_v += receiver.setup().slicer_offset_v;
        }
        lanes_[near] = std::make_unique<Lane>(p_, sender.streams, sender.clock, *inputs_[near], *paths_[near],
                                              conditions_[near], incoming);
        present_times(near);
    }
}

Link::~Link() = default;

void Link::present_times(int index)
{
    // the far die's clock runs between its gaps; present follows it at the near die's pad
    Die& receiver = *dies_[index];
    const Die& sender = *dies_[1 - index];
    const double ui = sender.ui_;
    auto pad = [&](long edge) { return sender.streams.front().launch(edge) + pad_lag_; };

    std::vector<std::pair<long, long>> running;
    long from = 0;
    for (const auto& gap : sender.clock.gaps) {
        if (gap.stop > from)
            running.push_back({from, gap.stop});
        from = gap.resume;
    }
    if (from != std::numeric_limits<long>::max())
        running.push_back({from, std::numeric_limits<long>::max()});

    for (const auto& run : running) {
        double rise = pad(run.first) + present_rise_periods * 2.0 * ui;
        double fall = run.second == std::numeric_limits<long>::max() ? never : pad(run.second - 1) + present_fall_s;
        if (rise >= fall)
            continue;
        receiver.present_pin_.push_back({rise, true});
        if (fall != never)
            receiver.present_pin_.push_back({fall, false});
    }
}

Link::Next Link::next_event()
{
    Next best{never, -1, -1};
    auto consider = [&best](double time, int die, int kind) {
        if (time < best.time)
            best = {time, die, kind};
    };

    for (int d = 0; d < 2; ++d) {
        Die& die = *dies_[d];
        const DieSetup& setup = die.setup();

        if (die.reset_next_ < die.reset_pin_.size())
            consider(die.reset_pin_[die.reset_next_].first, d, reset_pin);
        if (die.present_next_ < die.present_pin_.size())
            consider(die.present_pin_[die.present_next_].first, d, present_pin);

        consider(setup.cfg_phase_s + (config_period_s / 2) * static_cast<double>(die.cfg_edges_), d, config_clock);

        consider(die.streams.front().launch(setup.framing + 8 * die.tx_edges_), d, transmit_clock);

        if (die.hw_high_) {
            consider(die.hw_fall_, d, tree_clock);
        } else {
            consider(std::max(lanes_[d]->next_strobe(), now_), d, tree_clock);
        }
    }
    return best;
}

void Link::after_hw_rise(int index, double time)
{
    Die& die = *dies_[index];
    LogicPins& pins = die.pins();
    Lane& lane = *lanes_[index];
    Die& far = *dies_[1 - index];

    // a decrease of more than one code a word clock
    int code = pins.dly;
    if (code < die.dly_last_ && (die.dly_last_ - code > 1 || die.dly_fell_))
        ++die.record_.dly_violations;
    die.dly_fell_ = code < die.dly_last_;
    die.dly_last_ = code;
    lane.set_code(time, code);

    bool skp = pins.skp;
    if (skp != die.skp_last_) {
        die.skp_last_ = skp;
        if (!die.setup().skip_stuck)
            lane.toggle_skip(time);
    }

    bool word_clk = pins.word_clk;
    if (word_clk && !die.word_clk_last_) {
        for (int k = 0; k < die.lanes(); ++k) {
            ReceivedWord received{time, pins.word[k]};
            die.received[k].push_back(received);
            die.checks[k].take(received, far.sent[k], far.streams[k], pad_lag_ + lane.data_lane(k).data_delay_s);
        }

        // strobe index as if only the slips modulo 4 had been applied
        long strobe = lane.strobe_index() - 1 + lane.slips() / 4;
        die.record_.word_clk_parity = static_cast<int>(((strobe % 2) + 2) % 2);
        die.record_.last_word_clk_strobe = strobe;
    }
    die.word_clk_last_ = word_clk;
}

void Link::fire(const Next& event)
{
    Die& die = *dies_[event.die];
    Logic& logic = *die.logic_;
    LogicPins& top = logic.pins;
    double time = event.time;
    now_ = time;
    ++events_;

    switch (event.kind) {
    case reset_pin:
        top.rst_n = die.reset_pin_[die.reset_next_++].second;
        logic.eval();
        break;

    case present_pin:
        top.present = die.present_pin_[die.present_next_++].second;
        logic.eval();
        break;

    case config_clock:
        die.cfg_high_ = !die.cfg_high_;
        ++die.cfg_edges_;
        top.clk_cfg = die.cfg_high_;
        logic.eval();
        if (die.cfg_high_) {
            die.cycles_out_of_reset_ = top.rst_n ? die.cycles_out_of_reset_ + 1 : 0;
            die.host_.clock(top, time, die.cycles_out_of_reset_ > 4);
            bool up = top.up;
            if (up && !die.up_last_) {
                if (die.record_.first_up == never)
                    die.record_.first_up = time;
                die.record_.last_up_rise = time;
            }
            if (!up && die.up_last_)
                ++die.record_.up_drops;
            die.up_last_ = up;
            if (die.host_.read_time(status_register) == time)
                die.record_.status_seen |= die.host_.value(status_register);
            if (top.fail && !die.record_.fail_seen) {
                die.record_.fail_seen = true;
                die.record_.first_fail = time;
            }
        }
        break;

    case transmit_clock:
        if (!die.tx_high_) {
            // the serialisers take tx_word at the rising edge and send it over the next 16 UI
            long first = die.setup().framing + 16 * (die.tx_edges_ / 2);
            for (int k = 0; k < die.lanes(); ++k) {
                std::uint16_t word = top.tx_word[k];
                if (time >= die.setup().data_held_from_s)
                    word = 0;
                for (int j = 0; j < 16; ++j)
                    die.streams[k].set(first + j, (word >> j) & 1u);
                die.sent[k].push_back({time, first, word});
            }
        }
        die.tx_high_ = !die.tx_high_;
        ++die.tx_edges_;
        top.clk_tx = die.tx_high_;
        logic.eval();
        break;

    case tree_clock:
        if (!die.hw_high_) {
            Lane& lane = *lanes_[event.die];
            if (lane.next_strobe() < time)
                ++die.record_.strobe_hazards;
            lane.take_strobe(die.tree_q_);
            for (int k = 0; k < die.lanes(); ++k)
                top.tree_q[k] = die.tree_q_[k];
            if (die.record_strobes)
                die.strobes.push_back({time, lane.slips() % 4, top.tree_q[0]});
            top.clk_hw = true;
            logic.eval();
            die.hw_high_ = true;
            die.hw_fall_ = time + 4 * dies_[1 - event.die]->ui_;
            after_hw_rise(event.die, time);
        } else {
            top.clk_hw = false;
            logic.eval();
            die.hw_high_ = false;
        }
        break;

    default:
        throw std::logic_error("unknown event");
    }
}

void Link::run_to(double time)
{
    while (true) {
        Next event = next_event();
        if (event.time > time)
            break;
        fire(event);
    }
    now_ = time;
}

bool Link::run_until(const std::function<bool()>& done, double limit)
{
    while (true) {
        if (done())
            return true;
        Next event = next_event();
        if (event.time > limit)
            break;
        fire(event);
    }
    now_ = limit;
    return done();
}

}
