#include "check.hpp"

#include "latency.hpp"

#include <sstream>

using namespace robslip;

namespace {

constexpr double ui = 500e-12;
constexpr double pad_start = 10e-9;

LatencySettings settings()
{
    LatencySettings s;
    s.pad_start_s = pad_start;
    s.ui_s = ui;
    return s;
}

// words of the sent stream at a framing, each taken 'after' seconds past the pad time of its first bit
std::vector<WordEvent> words_at(const Bits& sent, int framing, double after, std::size_t count,
                                long first_word = 2)
{
    std::vector<WordEvent> words;
    for (std::size_t k = 0; k < count; ++k) {
        long first = framing + 16 * (first_word + static_cast<long>(k));
        words.push_back({pad_start + first * ui + after, sent_word(sent, first)});
    }
    return words;
}

std::vector<Strobe> parse(const std::string& text)
{
    std::istringstream input(text);
    return read_strobes(input, "text");
}

}

TEST_CASE(latency_known_framing_and_time)
{
    Bits sent = prbs7_bits(0x7F, 300);
    for (int framing : {0, 5, 15}) {
        Alignment found = align_words(words_at(sent, framing, 15e-9, 12), sent, settings());
        CHECK(found.found);
        CHECK(found.framing == framing);
        CHECK(found.first_bit == framing + 16 * 4);
        CHECK(found.words == 10);
        CHECK_NEAR(found.latency_s, 16.6e-9, 1e-15);
    }

    // the UI and the pad time enter the latency, so a wrong UI is caught
    LatencySettings wide = settings();
    wide.ui_s = 2 * ui;
    std::vector<WordEvent> words = words_at(sent, 3, 15e-9, 12);
    Alignment found = align_words(words, sent, wide);
    CHECK(!found.found || std::fabs(found.latency_s - 16.6e-9) > 1e-9);
}

TEST_CASE(latency_off_by_one_bit_changes_framing)
{
    Bits sent = prbs7_bits(0x7F, 300);
    std::vector<WordEvent> words = words_at(sent, 6, 15e-9, 12);
    Alignment found = align_words(words, sent, settings());
    CHECK(found.found && found.framing == 6);

    // the same words reported one UI later at the pad mean one UI less latency
    LatencySettings later = settings();
    later.pad_start_s += ui;
    found = align_words(words, sent, later);
    CHECK(found.found && found.framing == 6);
    CHECK_NEAR(found.latency_s, 16.1e-9, 1e-15);
}

TEST_CASE(latency_takes_the_worst_word)
{
    Bits sent = prbs7_bits(0x7F, 300);
    for (std::size_t slow : {3, 9}) {
        std::vector<WordEvent> words = words_at(sent, 2, 15e-9, 12);
        words[slow].time += 0.3e-9;
        words[slow == 3 ? 9 : 3].time -= 0.2e-9;
        Alignment found = align_words(words, sent, settings());
        CHECK(found.found);
        CHECK_NEAR(found.latency_s, 16.9e-9, 1e-15);
    }

    // a settling word is not counted even when it is late
    std::vector<WordEvent> words = words_at(sent, 2, 15e-9, 12);
    words[0].time += 1e-9;
    CHECK_NEAR(align_words(words, sent, settings()).latency_s, 16.6e-9, 1e-15);
}

TEST_CASE(latency_rotated_or_broken_words_do_not_align)
{
    Bits sent = prbs7_bits(0x7F, 300);
    std::vector<WordEvent> words = words_at(sent, 4, 15e-9, 12);

    // a word out of step
    std::vector<WordEvent> broken = words;
    broken[6].word ^= 0x0100;
    CHECK(!align_words(broken, sent, settings()).found);

    // a word repeated, as a lost skip would give
    std::vector<WordEvent> repeated = words;
    repeated[7].word = repeated[6].word;
    CHECK(!align_words(repeated, sent, settings()).found);

    // too few words after settling
    std::vector<WordEvent> short_record(words.begin(), words.begin() + 3);
    CHECK(!align_words(short_record, sent, settings()).found);
}

TEST_CASE(latency_aligned_word_count)
{
    Bits sent = prbs7_bits(0x7F, 300);
    std::vector<WordEvent> words = words_at(sent, 4, 15e-9, 12);
    CHECK(aligned_word_count(words, sent, 4, settings()) == 10);
    CHECK(aligned_word_count(words, sent, 5, settings()) == 0);
    CHECK(aligned_word_count(words, sent, 3, settings()) == 0);
    words[5].word ^= 1;
    CHECK(aligned_word_count(words, sent, 4, settings()) == 9);
    CHECK_THROWS(aligned_word_count(words, sent, 16, settings()));
}

TEST_CASE(latency_word_before_its_bits_arrive_is_not_matched)
{
    // a word taken before its last bit reached the pad cannot be that word
    Bits sent = prbs7_bits(0x7F, 300);
    std::vector<WordEvent> words = words_at(sent, 4, 7e-9, 12);
    CHECK(!align_words(words, sent, settings()).found);
}

TEST_CASE(strobes_read)
{
    std::vector<Strobe> strobes = parse("2.1e-08 0 10000001\n\n 2.5e-08 3 01100000  \n");
    CHECK(strobes.size() == 2);
    CHECK_NEAR(strobes[0].time, 21e-9, 1e-20);
    CHECK(strobes[0].skip_state == 0);
    CHECK(strobes[0].q == 0x81);
    CHECK(strobes[1].skip_state == 3);
    CHECK(strobes[1].q == 0x06);
}

TEST_CASE(strobes_garbled_fail)
{
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("2.1e-08 0 1000000\n"));
    CHECK_THROWS(parse("2.1e-08 0 100000012\n"));
    CHECK_THROWS(parse("2.1e-08 4 10000001\n"));
    CHECK_THROWS(parse("2.1e-08 0 1000000x\n"));
    CHECK_THROWS(parse("2.1e-8s 0 10000001\n"));
    CHECK_THROWS(parse("2.1e-08 0\n"));
    CHECK_THROWS(parse("2.1e-08 0 10000001 7\n"));
    CHECK_THROWS(parse("2.5e-08 0 10000001\n2.1e-08 0 10000001\n"));
    CHECK_THROWS(read_strobes_file("/nonexistent/strobes.txt"));
}
