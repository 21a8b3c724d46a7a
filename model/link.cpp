#include "link.hpp"

#include "Vrobslip_logic.h"
#include "verilated.h"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <stdexcept>
#include <string>

namespace robslip {

namespace {

enum EventKind { config_clock, transmit_clock, tree_clock, reset_pin };

const int read_rotation[] = {status_register, codes_register, errors_register, retries_register,
                             run_register, deskew_time_register, align_time_register, control_register};

int bit_errors(std::uint16_t a, std::uint16_t b)
{
    return static_cast<int>(std::bitset<16>(a ^ b).count());
}

}

void WordCheck::take(const ReceivedWord& received, const std::vector<SentWord>& sent, double ui)
{
    if (!started_ || received.time < from_)
        return;

    if (!locked_) {
        // the word sent whose bits had all left the far die, or one of the seven before it
        long latest = -1;
        for (long j = static_cast<long>(sent.size()) - 1; j >= 0; --j)
            if (sent[j].time + 16 * ui <= received.time) {
                latest = j;
                break;
            }
        if (latest < 0)
            return;
        long best = latest;
        for (long j = latest; j >= 0 && j > latest - 8; --j)
            if (bit_errors(sent[j].word, received.word) < bit_errors(sent[best].word, received.word))
                best = j;
        locked_ = true;
        next_ = static_cast<std::size_t>(best);
    }

    int errors = next_ < sent.size() ? bit_errors(sent[next_].word, received.word) : 16;
    ++next_;
    bits_ += 16;
    errors_ += errors;
    if (errors > 0 && first_error_ == never)
        first_error_ = received.time;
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

void Host::clock(Vrobslip_logic& top, double time, bool ready)
{
    // rdata now holds the register addressed before this edge
    if (in_flight_ >= 0)
        values_[in_flight_] = {static_cast<std::uint16_t>(top.rdata), time};

    if (ready && !writes_.empty()) {
        Write next = writes_.front();
        writes_.pop_front();
        top.cfg_write = 1;
        top.cfg_addr = static_cast<std::uint8_t>(next.address);
        top.cfg_wdata = next.data;
        in_flight_ = -1;
        return;
    }
    int address = read_rotation[next_read_++ % (sizeof read_rotation / sizeof read_rotation[0])];
    top.cfg_write = 0;
    top.cfg_addr = static_cast<std::uint8_t>(address);
    in_flight_ = address;
}

Die::Die(const Parameters& parameters, const DieSetup& setup, int index) : setup_(setup)
{
    context_ = std::make_unique<VerilatedContext>();
    // Start every flop at 1, so the fall of the reset pin gives each synchronised reset a falling edge.
    // Verilator acts on an asynchronous reset only at its edge, and a synchronised reset that started
    // low would leave the flops it drives at their initial values.
    context_->randReset(1);
    context_->fatalOnError(false);
    context_->errorLimit(1000000);
    top_ = std::make_unique<Vrobslip_logic>(context_.get(), index == 0 ? "die_a" : "die_b");

    ui_ = parameters.ui_s * (1.0 + setup.tx_ppm * 1e-6);
    stream.origin = parameters.start_s + setup.tx_origin_s;
    stream.ui = ui_;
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
        long stop = std::max(0L, static_cast<long>(std::ceil((off.first - stream.origin) / ui_)));
        long resume = std::numeric_limits<long>::max();
        if (off.second != never) {
            long periods = std::max(1L, static_cast<long>(std::ceil((off.second - off.first) / (2 * ui_))));
            resume = stop + 2 * periods;
        }
        clock.gaps.push_back({stop, resume});
    }

    Vrobslip_logic& top = *top_;
    top.clk_hw = 0;
    top.clk_cfg = 0;
    top.clk_tx = 0;
    top.tree_q = 0;
    top.cfg_write = 0;
    top.cfg_addr = status_register;
    top.cfg_wdata = 0;
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    training_word_ = top.tx_word;
    dly_last_ = top.dly;
}

Die::~Die()
{
    if (top_)
        top_->final();
}

int Die::assertion_errors() const
{
    return context_->errorCount();
}

bool Die::up() const
{
    return top_->up;
}

bool Die::fail() const
{
    return top_->fail;
}

int Die::dly() const
{
    return top_->dly;
}

Link::Link(const Parameters& parameters, const DieSetup& a, const DieSetup& b) : p_(parameters)
{
    dies_[0] = std::make_unique<Die>(p_, a, 0);
    dies_[1] = std::make_unique<Die>(p_, b, 1);
    for (int near = 0; near < 2; ++near) {
        Die& receiver = *dies_[near];
        Die& sender = *dies_[1 - near];
        double vddq_tx = sender.setup().vddq_v > 0.0 ? sender.setup().vddq_v : p_.vddq_v;
        double vddq_rx = receiver.setup().vddq_v > 0.0 ? receiver.setup().vddq_v : p_.vddq_v;
        inputs_[near] = std::make_unique<SlicerInput>(p_, vddq_tx, vddq_rx);
        paths_[near] = std::make_unique<ClockPath>(p_, receiver.setup().code_scale);
        conditions_[near] = receiver.setup().conditions.knots.empty()
                                ? Conditions::steady(p_.temp_c, p_.vdd_v)
                                : receiver.setup().conditions;
        lanes_[near] = std::make_unique<Lane>(p_, sender.stream, sender.clock, *inputs_[near], *paths_[near],
                                              conditions_[near], receiver.setup().slicer_offset_v);
    }
}

Link::~Link() = default;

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

        consider(setup.cfg_phase_s + (config_period_s / 2) * static_cast<double>(die.cfg_edges_), d, config_clock);

        consider(die.stream.launch(setup.framing + 8 * die.tx_edges_), d, transmit_clock);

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
    Vrobslip_logic& top = *die.top_;
    Lane& lane = *lanes_[index];

    // a decrease of more than one code a word clock
    int code = top.dly;
    if (code < die.dly_last_ && (die.dly_last_ - code > 1 || die.dly_fell_))
        ++die.record_.dly_violations;
    die.dly_fell_ = code < die.dly_last_;
    die.dly_last_ = code;
    lane.set_code(time, code);

    bool skp = top.skp;
    if (skp != die.skp_last_) {
        die.skp_last_ = skp;
        if (!die.setup().skip_stuck)
            lane.toggle_skip(time);
    }

    bool word_clk = top.word_clk;
    if (word_clk && !die.word_clk_last_) {
        ReceivedWord received{time, static_cast<std::uint16_t>(top.word)};
        die.received.push_back(received);
        die.check.take(received, dies_[1 - index]->sent, dies_[1 - index]->ui_);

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
    Vrobslip_logic& top = *die.top_;
    double time = event.time;
    now_ = time;
    ++events_;

    switch (event.kind) {
    case reset_pin:
        top.rst_n = die.reset_pin_[die.reset_next_++].second;
        top.eval();
        break;

    case config_clock:
        die.cfg_high_ = !die.cfg_high_;
        ++die.cfg_edges_;
        top.clk_cfg = die.cfg_high_;
        top.eval();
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
            if (top.fail && !die.record_.fail_seen) {
                die.record_.fail_seen = true;
                die.record_.first_fail = time;
            }
        }
        break;

    case transmit_clock:
        if (!die.tx_high_) {
            // the serialiser takes tx_word at the rising edge and sends it over the next 16 UI
            std::uint16_t word = top.tx_word;
            long first = die.setup().framing + 16 * (die.tx_edges_ / 2);
            if (time >= die.setup().data_held_from_s)
                word = 0;
            for (int j = 0; j < 16; ++j)
                die.stream.set(first + j, (word >> j) & 1u);
            die.sent.push_back({time, first, word});
        }
        die.tx_high_ = !die.tx_high_;
        ++die.tx_edges_;
        top.clk_tx = die.tx_high_;
        top.eval();
        break;

    case tree_clock:
        if (!die.hw_high_) {
            Lane& lane = *lanes_[event.die];
            if (lane.next_strobe() < time)
                ++die.record_.strobe_hazards;
            top.tree_q = lane.take_strobe();
            if (die.record_strobes)
                die.strobes.push_back({time, lane.slips() % 4, static_cast<std::uint8_t>(top.tree_q)});
            top.clk_hw = 1;
            top.eval();
            die.hw_high_ = true;
            die.hw_fall_ = time + 4 * dies_[1 - event.die]->ui_;
            after_hw_rise(event.die, time);
        } else {
            top.clk_hw = 0;
            top.eval();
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
