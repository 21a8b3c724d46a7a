#include "command_line.hpp"
#include "eye.hpp"

#include <cstdio>
#include <exception>

namespace {

const char* usage =
    "usage: eye_measure --ui SECONDS --from T --to T [--threshold V] [--column N] FILE\n"
    "FILE is ngspice wrdata output, column 1 time in s, column N (default 2) the slicer input in V\n";

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string path;
    int column = 2;
    EyeSettings settings;
    try {
        CommandLine line(argc, argv, {"--ui", "--from", "--to", "--threshold", "--column"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (line.positional().size() != 1)
            throw UsageError("exactly one waveform file is needed");
        path = line.positional().front();
        settings.ui = line.number("--ui");
        settings.from = line.number("--from");
        settings.to = line.number("--to");
        settings.threshold = line.number("--threshold", 0.0);
        long requested = line.integer("--column", 2);
        if (requested < 2 || requested > 1000)
            throw UsageError("--column must be 2 to 1000");
        column = static_cast<int>(requested);
        if (settings.ui <= 0.0)
            throw UsageError("--ui must be positive");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eye_measure: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Waveform waveform = read_wrdata_file(path, column);
        EyeResult eye = measure_eye(waveform, settings);
        std::printf("eye_height_mv = %.3f\n", eye.height_mv);
        std::printf("eye_width_ui = %.4f\n", eye.width_ui);
        std::printf("eye_center_ui = %.4f\n", eye.center_ui);
        std::printf("eye_crossings = %zu\n", eye.crossings);
        std::printf("eye_uis = %zu\n", eye.uis);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eye_measure: %s\n", error.what());
        return 1;
    }
    return 0;
}
