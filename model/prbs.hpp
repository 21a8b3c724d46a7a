#pragma once

#include <cstddef>
#include <cstdint>
#include <istream>
#include <string>
#include <vector>

namespace robslip {

using Bits = std::vector<std::uint8_t>;

constexpr int prbs7_period = 127;
constexpr unsigned prbs7_reference_seed = 0x7F;

// x^7 + x^6 + 1 in Fibonacci form: the new bit is b[6] xor b[5] of the state,
// it is shifted in at b[0] and it is also the output bit
class Prbs7 {
public:
    explicit Prbs7(unsigned seed);

    std::uint8_t next();
    unsigned state() const { return state_; }

private:
    unsigned state_;
};

Bits prbs7_bits(unsigned seed, std::size_t count);

Bits read_bits(std::istream& input, const std::string& source);
Bits read_bits_file(const std::string& path);

struct PrbsComparison {
    std::size_t bits = 0;
    std::size_t errors = 0;
    int rotation = 0;
};

// received bit i is compared with bit (rotation + i) mod 127 of the reference period
PrbsComparison compare_prbs7(const Bits& received);

}
