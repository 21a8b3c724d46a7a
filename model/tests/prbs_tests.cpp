#include "check.hpp"

#include "prbs.hpp"

#include <random>
#include <sstream>

using robslip::Bits;

namespace {

Bits rotated_reference(int rotation, std::size_t count)
{
    Bits reference = robslip::prbs7_bits(robslip::prbs7_reference_seed, robslip::prbs7_period);
    Bits bits;
    for (std::size_t i = 0; i < count; ++i)
        bits.push_back(reference[(rotation + i) % robslip::prbs7_period]);
    return bits;
}

std::string text(const Bits& bits)
{
    std::string result;
    for (auto bit : bits)
        result += static_cast<char>('0' + bit);
    return result;
}

Bits parse(const std::string& characters)
{
    std::istringstream input(characters);
    return robslip::read_bits(input, "text");
}

}

TEST_CASE(prbs7_first_bits_from_all_ones)
{
    CHECK(text(robslip::prbs7_bits(0x7F, 16)) == "0000001000001100");
}

TEST_CASE(prbs7_period_and_balance)
{
    Bits bits = robslip::prbs7_bits(0x7F, 3 * 127);
    for (std::size_t i = 0; i + 127 < bits.size(); ++i)
        CHECK(bits[i] == bits[i + 127]);

    for (std::size_t shift = 1; shift < 127; ++shift) {
        bool repeats = true;
        for (std::size_t i = 0; i < 127 && repeats; ++i)
            repeats = bits[i] == bits[i + shift];
        CHECK(!repeats);
    }

    std::size_t ones = 0;
    for (std::size_t i = 0; i < 127; ++i)
        ones += bits[i];
    CHECK(ones == 64);
}

TEST_CASE(prbs7_recurrence_taps_six_and_seven)
{
    Bits bits = robslip::prbs7_bits(0x35, 300);
    for (std::size_t n = 7; n < bits.size(); ++n)
        CHECK(bits[n] == (bits[n - 6] ^ bits[n - 7]));
}

TEST_CASE(prbs7_every_seed_is_a_rotation)
{
    for (unsigned seed = 1; seed <= 0x7F; ++seed) {
        auto result = robslip::compare_prbs7(robslip::prbs7_bits(seed, 254));
        CHECK(result.errors == 0);
    }
    CHECK(robslip::compare_prbs7(robslip::prbs7_bits(0x7F, 127)).rotation == 0);
    CHECK_THROWS(robslip::Prbs7(0));
    CHECK_THROWS(robslip::Prbs7(0x80));
}

TEST_CASE(prbs_compare_exact_rotation)
{
    for (int rotation : {0, 1, 41, 126}) {
        auto result = robslip::compare_prbs7(rotated_reference(rotation, 381));
        CHECK(result.bits == 381);
        CHECK(result.errors == 0);
        CHECK(result.rotation == rotation);
    }
}

TEST_CASE(prbs_compare_counts_flips)
{
    for (std::size_t flips : {1u, 2u, 7u}) {
        Bits bits = rotated_reference(41, 381);
        for (std::size_t k = 0; k < flips; ++k)
            bits[(k * 53 + 5) % bits.size()] ^= 1;
        auto result = robslip::compare_prbs7(bits);
        CHECK(result.errors == flips);
        CHECK(result.rotation == 41);
    }
}

TEST_CASE(prbs_compare_other_sequences_fail)
{
    // PRBS9, x^9 + x^5 + 1
    Bits prbs9;
    unsigned state = 0x1FF;
    for (int i = 0; i < 508; ++i) {
        unsigned bit = ((state >> 8) ^ (state >> 4)) & 1u;
        state = ((state << 1) | bit) & 0x1FFu;
        prbs9.push_back(static_cast<std::uint8_t>(bit));
    }
    CHECK(robslip::compare_prbs7(prbs9).errors > 508 / 4);

    std::mt19937 generator(12345);
    Bits random;
    for (int i = 0; i < 508; ++i)
        random.push_back(static_cast<std::uint8_t>(generator() >> 31));
    CHECK(robslip::compare_prbs7(random).errors > 508 / 4);
}

TEST_CASE(prbs_compare_needs_a_period)
{
    CHECK_THROWS(robslip::compare_prbs7(rotated_reference(3, 126)));
    CHECK(robslip::compare_prbs7(rotated_reference(3, 127)).rotation == 3);
    CHECK_THROWS(robslip::compare_prbs7(Bits{}));
}

TEST_CASE(bits_file_parsing)
{
    Bits bits = parse("0101 1100\n\t11\r\n0\n");
    CHECK(text(bits) == "01011100110");

    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse(" \n\n"));
    CHECK_THROWS(parse("0101 2\n"));
    CHECK_THROWS(parse("0101,1100\n"));
    CHECK_THROWS(parse("prbs_bits = 127\n"));
    CHECK_THROWS(robslip::read_bits_file("/nonexistent/robslip/bits.txt"));
}
