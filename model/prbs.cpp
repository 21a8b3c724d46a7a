#include "prbs.hpp"

#include <fstream>
#include <stdexcept>

namespace robslip {

Prbs7::Prbs7(unsigned seed) : state_(seed)
{
    if (seed == 0 || seed > 0x7F)
        throw std::invalid_argument("PRBS7 seed must be 1 to 127, got " + std::to_string(seed));
}

std::uint8_t Prbs7::next()
{
    unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7Fu;
    return static_cast<std::uint8_t>(bit);
}

Bits prbs7_bits(unsigned seed, std::size_t count)
{
    Prbs7 generator(seed);
    Bits bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}

Bits read_bits(std::istream& input, const std::string& source)
{
    Bits bits;
    std::size_t line = 1;
    std::size_t column = 0;
    char character;
    while (input.get(character)) {
        ++column;
        if (character == '0' || character == '1') {
            bits.push_back(static_cast<std::uint8_t>(character - '0'));
        } else if (character == '\n') {
            ++line;
            column = 0;
        } else if (character != ' ' && character != '\t' && character != '\r') {
            throw std::runtime_error(source + ":" + std::to_string(line) + ":" + std::to_string(column)
                                     + ": character other than 0 or 1");
        }
    }
    if (input.bad())
        throw std::runtime_error(source + ": read failed");
    if (bits.empty())
        throw std::runtime_error(source + ": no bits");
    return bits;
}

Bits read_bits_file(const std::string& path)
{
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_bits(input, path);
}

PrbsComparison compare_prbs7(const Bits& received)
{
    if (received.size() < static_cast<std::size_t>(prbs7_period))
        throw std::runtime_error("only " + std::to_string(received.size()) + " bits, at least "
                                 + std::to_string(prbs7_period) + " needed to trust a rotation");

    Bits reference = prbs7_bits(prbs7_reference_seed, prbs7_period);
    PrbsComparison best;
    best.bits = received.size();
    best.errors = received.size() + 1;
    for (int rotation = 0; rotation < prbs7_period; ++rotation) {
        std::size_t errors = 0;
        std::size_t position = static_cast<std::size_t>(rotation);
        for (std::uint8_t bit : received) {
            errors += bit != reference[position];
            if (++position == static_cast<std::size_t>(prbs7_period))
                position = 0;
        }
        if (errors < best.errors) {
            best.errors = errors;
            best.rotation = rotation;
        }
    }
    return best;
}

}
