#pragma once

#include "channel.hpp"
#include "lane.hpp"

#include <cstdint>
#include <vector>

namespace robslip {

struct SentWord {
    double time;
    long first_bit;
    std::uint16_t word;
};

struct ReceivedWord {
    double time;
    std::uint16_t word;
};

// received words against the words the far die sent, at the lag the first checked word fits best
class WordCheck {
public:
    void start(double time)
    {
        from_ = time;
        started_ = true;
        locked_ = false;
        bits_ = errors_ = 0;
        first_error_ = never;
        worst_latency_ = never;
    }
    void stop() { started_ = false; }

    // the far die's words and stream; the pad offset is the time from a bit's launch to its start at the pad
    void take(const ReceivedWord& received, const std::vector<SentWord>& sent, const BitStream& stream,
              double pad_offset_s);

    bool started() const { return started_; }
    std::size_t bits() const { return bits_; }
    std::size_t errors() const { return errors_; }
    double first_error_time() const { return first_error_; }

    // worst latency of the words that matched, or never when none did
    double worst_latency_s() const { return worst_latency_; }

private:
    bool started_ = false;
    bool locked_ = false;
    double from_ = 0.0;
    std::size_t next_ = 0;
    std::size_t bits_ = 0;
    std::size_t errors_ = 0;
    double first_error_ = never;
    double worst_latency_ = never;
};

}
