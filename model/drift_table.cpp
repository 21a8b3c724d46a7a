#include "command_line.hpp"
#include "drift.hpp"
#include "parameters.hpp"

#include <cstdio>
#include <exception>

namespace {

const char* usage =
    "usage: drift_table --table FILE --temp-c T --vdd-v V\n"
    "prints the drift table's interpolated delay from the clock pad to ck at each of its codes,\n"
    "and its supply slope, at T and V\n";

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string table_path;
    double temp_c = 0.0;
    double vdd_v = 0.0;
    try {
        CommandLine line(argc, argv, {"--table", "--temp-c", "--vdd-v"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        table_path = line.text("--table");
        temp_c = line.number("--temp-c");
        vdd_v = line.number("--vdd-v");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "drift_table: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        DriftTable table = read_drift_table_file(table_path);
        for (int code : table.codes) {
            std::printf("delay_code%d_s = %.9g\n", code, table_delay(table, code, temp_c, vdd_v));
            std::printf("vdd_slope_code%d_s_per_v = %.9g\n", code, table_vdd_slope(table, code, temp_c, vdd_v));
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "drift_table: %s\n", error.what());
        return 1;
    }
    return 0;
}
