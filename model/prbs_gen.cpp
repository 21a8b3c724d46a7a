#include "command_line.hpp"
#include "prbs.hpp"

#include <cstdio>
#include <exception>
#include <string>

namespace {

const char* usage = "usage: prbs_gen --seed S --count N   (S is 1 to 127 or 0x01 to 0x7F)\n";

}

int main(int argc, char** argv)
{
    using namespace robslip;

    long seed = 0;
    long count = 0;
    try {
        CommandLine line(argc, argv, {"--seed", "--count"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        seed = line.integer("--seed");
        count = line.integer("--count");
        if (seed < 1 || seed > 0x7F)
            throw UsageError("--seed must be 1 to 127");
        if (count < 1)
            throw UsageError("--count must be 1 or more");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "prbs_gen: %s\n%s", error.what(), usage);
        return 2;
    }

    Bits bits = prbs7_bits(static_cast<unsigned>(seed), static_cast<std::size_t>(count));
    std::string text(bits.size(), '0');
    for (std::size_t i = 0; i < bits.size(); ++i)
        text[i] = static_cast<char>('0' + bits[i]);
    text += '\n';
    std::fwrite(text.data(), 1, text.size(), stdout);
    return 0;
}
