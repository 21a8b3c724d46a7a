#include "word_check.hpp"

#include "latency.hpp"

#include <bitset>

namespace robslip {

namespace {

int bit_errors(std::uint16_t a, std::uint16_t b)
{
    return static_cast<int>(std::bitset<16>(a ^ b).count());
}

}

void WordCheck::take(const ReceivedWord& received, const std::vector<SentWord>& sent, const BitStream& stream,
                     double pad_offset_s)
{
    const double ui = stream.ui;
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
    if (errors == 0) {
        double latency = word_latency_s(received.time, stream.launch(sent[next_].first_bit) + pad_offset_s);
        if (worst_latency_ == never || latency > worst_latency_)
            worst_latency_ = latency;
    }
    ++next_;
    bits_ += 16;
    errors_ += errors;
    if (errors > 0 && first_error_ == never)
        first_error_ = received.time;
}

}
