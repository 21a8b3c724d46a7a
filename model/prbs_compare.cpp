#include "command_line.hpp"
#include "prbs.hpp"

#include <cstdio>
#include <exception>

namespace {

const char* usage = "usage: prbs_compare --bits FILE\n";

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string path;
    try {
        CommandLine line(argc, argv, {"--bits"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        path = line.text("--bits");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "prbs_compare: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        PrbsComparison result = compare_prbs7(read_bits_file(path));
        std::printf("prbs_bits = %zu\n", result.bits);
        std::printf("prbs_errors = %zu\n", result.errors);
        std::printf("prbs_rotation = %d\n", result.rotation);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "prbs_compare: %s\n", error.what());
        return 1;
    }
    return 0;
}
