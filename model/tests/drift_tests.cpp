#include "check.hpp"
#include "synthetic_parameters.hpp"

#include "channel.hpp"
#include "drift.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <string>

using namespace robslip;

namespace {

const std::vector<int> codes = {0, 32, 64, 96, 127};
const std::vector<double> temps = {-40.0, -7.0, 27.0, 66.0, 105.0};
const std::vector<double> vdds = {1.71, 1.80, 1.89};

using Law = std::function<double(int, double, double)>;

DriftTable table_of(const Law& law, std::vector<double> temperatures = temps, std::vector<double> supplies = vdds)
{
    std::vector<std::vector<double>> delays;
    for (int code : codes) {
        std::vector<double> row;
        for (double temp : temperatures)
            for (double vdd : supplies)
                row.push_back(law(code, temp, vdd));
        delays.push_back(row);
    }
    return make_drift_table(codes, temperatures, supplies, delays);
}

// shaped as the slow corner's clock path at code 0 (-2.2 ps/C at -40 C, a minimum near 95 C), with
// a supply term of a gate delay, -3.5 ps/mV at 1.80 V; every term scales with the code as a longer
// line would
constexpr double pole_v = 1.2;
constexpr double supply_s_v = 1.26e-9;
double bowl(int code, double temp, double vdd)
{
    double scale = 1.0 + code / 127.0;
    return scale * (0.2e-9 + 8.15e-15 * (temp - 95.0) * (temp - 95.0) + supply_s_v / (vdd - pole_v));
}

// a delay that rises with the supply, which no gate gives, is taken by the quadratic through three
// supplies, which misses its cubic term by exactly cubic * (V - 1.71) (V - 1.80) (V - 1.89)
constexpr double cubic = 4000e-12;
double rising_with_cubic(int code, double temp, double vdd)
{
    double dv = vdd - 1.8;
    return (1.0 + code / 127.0) * (2e-9 + 8.15e-15 * (temp - 95.0) * (temp - 95.0)) + 350e-12 / 0.1 * dv
           + 1500e-12 * dv * dv + cubic * dv * dv * dv;
}

// a knee at the cold end that no polynomial of low order follows
double knee(int code, double temp, double vdd)
{
    return bowl(code, temp, vdd) + 60e-12 * std::exp(-(temp + 40.0) / 25.0);
}

double bilinear_in_temperature(const Law& law, int code, double temp, double vdd)
{
    for (std::size_t i = 0; i + 1 < temps.size(); ++i)
        if (temp <= temps[i + 1]) {
            double share = (temp - temps[i]) / (temps[i + 1] - temps[i]);
            return law(code, temps[i], vdd) + share * (law(code, temps[i + 1], vdd) - law(code, temps[i], vdd));
        }
    return law(code, temps.back(), vdd);
}

DriftTable read_text(const std::string& text)
{
    std::istringstream input(text);
    return read_drift_table(input, "text");
}

const char* table_text =
    "# drift table for the tests\n"
    "drift_codes = 0 127\n"
    "drift_temps_c = -40 -7 27 66 105\n"
    "drift_vdds_v = 1.71 1.8 1.89\n"
    "drift_delay_code0_s = 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9\n"
    "drift_delay_code127_s = 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9 3e-9\n";

std::string without_line(std::string text, const std::string& key)
{
    auto at = text.find(key + " =");
    if (at == std::string::npos)
        throw check::Failure(key + " is not in the table");
    return text.erase(at, text.find('\n', at) - at + 1);
}

}

TEST_CASE(drift_table_exact_at_the_grid)
{
    DriftTable table = table_of(knee);
    for (int code : codes)
        for (double temp : temps)
            for (double vdd : vdds)
                CHECK_NEAR(table_delay(table, code, temp, vdd), knee(code, temp, vdd), 1e-18);
}

TEST_CASE(drift_table_follows_a_bowl_between_the_grid)
{
    // a quadratic in temperature and a hyperbola in the supply, which the interpolation follows exactly
    DriftTable table = table_of(bowl);
    for (double temp : {-40.0, -23.5, 10.0, 46.0, 85.0, 100.0})
        for (double vdd : {1.71, 1.72, 1.755, 1.8, 1.845, 1.89})
            for (int code : {0, 16, 64, 100, 127})
                CHECK_NEAR(table_delay(table, code, temp, vdd), bowl(code, temp, vdd), 1e-18);

    // straight lines over 33 to 39 C of the bowl miss by up to 3.1 ps at code 0
    CHECK(std::fabs(bilinear_in_temperature(bowl, 0, 46.0, 1.8) - bowl(0, 46.0, 1.8)) > 3e-12);
}

TEST_CASE(drift_table_quadratic_where_the_delay_rises_with_the_supply)
{
    DriftTable table = table_of(rising_with_cubic);
    for (double vdd : {1.72, 1.755, 1.8, 1.83, 1.88})
        for (int code : {0, 127}) {
            double missed = cubic * (vdd - 1.71) * (vdd - 1.80) * (vdd - 1.89);
            CHECK_NEAR(rising_with_cubic(code, 46.0, vdd) - table_delay(table, code, 46.0, vdd), missed, 1e-18);
        }

    // at 1.755 V the miss is 1.09 ps, in the sign of the closed form
    double missed = rising_with_cubic(0, 46.0, 1.755) - table_delay(table, 0, 46.0, 1.755);
    CHECK_NEAR(missed, 1.0935e-12, 1e-16);
}

TEST_CASE(drift_table_hyperbola_where_the_delay_bows)
{
    // the quadratic through the bowl's three supplies lies 1.3 ps above it at 1.755 V, code 0,
    // and the interpolation follows the bowl
    DriftTable table = table_of(bowl);
    auto at = [](double vdd) { return bowl(0, 27.0, vdd); };
    double v0 = 1.71, v1 = 1.80, v2 = 1.89, x = 1.755;
    double quadratic = at(v0) * (x - v1) * (x - v2) / ((v0 - v1) * (v0 - v2))
                       + at(v1) * (x - v0) * (x - v2) / ((v1 - v0) * (v1 - v2))
                       + at(v2) * (x - v0) * (x - v1) / ((v2 - v0) * (v2 - v1));
    CHECK(quadratic - at(x) > 1e-12);
    CHECK_NEAR(table_delay(table, 0, 27.0, x), at(x), 1e-18);
}

TEST_CASE(drift_table_within_its_stated_error_at_a_cold_knee)
{
    // the spline follows a knee of 60 ps over 25 C within 1.5 ps (1.43 ps), where straight lines
    // between the grid's temperatures miss by over 10 ps (11.5 ps)
    DriftTable table = table_of(knee);
    double worst = 0.0;
    double worst_linear = 0.0;
    for (double temp = -40.0; temp <= 105.0; temp += 0.5) {
        for (int code : {0, 127}) {
            worst = std::max(worst, std::fabs(table_delay(table, code, temp, 1.8) - knee(code, temp, 1.8)));
            worst_linear = std::max(worst_linear,
                                    std::fabs(bilinear_in_temperature(knee, code, temp, 1.8) - knee(code, temp, 1.8)));
        }
    }
    CHECK(worst < 1.5e-12);
    CHECK(worst_linear > 10e-12);
}

TEST_CASE(drift_table_straight_between_codes)
{
    DriftTable table = table_of(bowl);
    for (int code : {1, 31, 33, 80, 126}) {
        auto lower = std::upper_bound(codes.begin(), codes.end(), code) - 1;
        double share = static_cast<double>(code - *lower) / (*(lower + 1) - *lower);
        double expected = table_delay(table, *lower, 66.0, 1.8)
                          + share * (table_delay(table, *(lower + 1), 66.0, 1.8) - table_delay(table, *lower, 66.0, 1.8));
        CHECK_NEAR(table_delay(table, code, 66.0, 1.8), expected, 1e-18);
    }
}

TEST_CASE(drift_table_supply_slope)
{
    // d/dV of the bowl: -3.5 ps/mV at 1.80 V, -4.6 at 1.71 V, doubled at code 127
    DriftTable table = table_of(bowl);
    auto slope = [](double vdd) { return -supply_s_v / ((vdd - pole_v) * (vdd - pole_v)); };
    CHECK_NEAR(table_vdd_slope(table, 0, 27.0, 1.8), slope(1.8), 1e-15);
    CHECK_NEAR(table_vdd_slope(table, 0, 105.0, 1.71), slope(1.71), 1e-15);
    CHECK_NEAR(table_vdd_slope(table, 127, -40.0, 1.89), 2.0 * slope(1.89), 1e-15);
    CHECK_NEAR(slope(1.8), -3.5e-9, 1e-15);

    // the quadratic's slope where the delay rises with the supply, less the cubic's share
    DriftTable rising = table_of(rising_with_cubic);
    CHECK_NEAR(table_vdd_slope(rising, 0, 27.0, 1.8), 350e-12 / 0.1 + cubic * 0.09 * 0.09, 1e-16);
}

TEST_CASE(drift_table_refuses_points_outside_its_grid)
{
    DriftTable table = table_of(bowl);
    CHECK_THROWS(table_delay(table, 0, -40.5, 1.8));
    CHECK_THROWS(table_delay(table, 0, 105.5, 1.8));
    CHECK_THROWS(table_delay(table, 64, 27.0, 1.705));
    CHECK_THROWS(table_delay(table, 64, 27.0, 1.895));
    CHECK_THROWS(table_vdd_slope(table, 64, 27.0, 1.9));
    CHECK_THROWS(table_delay(table, 128, 27.0, 1.8));
    CHECK_THROWS(table_delay(table, -1, 27.0, 1.8));
}

TEST_CASE(drift_table_refuses_a_short_or_broken_grid)
{
    CHECK_THROWS(table_of(bowl, {-40.0, 0.0, 60.0, 105.0}));
    CHECK_THROWS(table_of(bowl, temps, {1.71, 1.89}));
    CHECK_THROWS(table_of(bowl, {-40.0, 27.0, -7.0, 66.0, 105.0}));
    CHECK_THROWS(table_of(bowl, temps, {1.71, 1.71, 1.89}));
    CHECK_THROWS(make_drift_table({0, 64}, temps, vdds, {std::vector<double>(15, 1e-9), std::vector<double>(15, 1e-9)}));
    CHECK_THROWS(make_drift_table({0, 127}, temps, vdds, {std::vector<double>(15, 1e-9), std::vector<double>(14, 1e-9)}));
    CHECK_THROWS(make_drift_table({0, 127}, temps, vdds, {std::vector<double>(15, 1e-9)}));
    std::vector<double> negative(15, 1e-9);
    negative[7] = -1e-9;
    CHECK_THROWS(make_drift_table({0, 127}, temps, vdds, {std::vector<double>(15, 1e-9), negative}));
}

TEST_CASE(drift_table_file_read_and_refused)
{
    DriftTable table = read_text(table_text);
    CHECK(table.codes.size() == 2);
    CHECK_NEAR(table_delay(table, 64, 46.0, 1.755), 1e-9 + 64.0 / 127.0 * 2e-9, 1e-18);

    for (const char* key : {"drift_codes", "drift_temps_c", "drift_vdds_v", "drift_delay_code127_s"})
        CHECK_THROWS(read_text(without_line(table_text, key)));
    std::string text = table_text;
    CHECK_THROWS(read_text(text.substr(text.find('\n') + 1)));
    CHECK_THROWS(read_text(text + "drift_extra = 1\n"));
    CHECK_THROWS(read_text(text + "temp_c = 27\n"));
    CHECK_THROWS(read_text(std::string(table_text).replace(text.find("1e-9 1e-9\n"), 10, "1e-9\n")));
    CHECK_THROWS(read_drift_table_file("/nonexistent/drift_typical.txt"));
}

TEST_CASE(drift_from_the_parameter_file_point)
{
    // the synthetic file's table is straight: 1 ps/C and -200 ps/V at code 0, 2 ps/C and -400 ps/V at 127
    std::istringstream input(synthetic::parameter_file());
    Parameters p = read_parameters(input, "synthetic");
    ClockPath path(p);
    CHECK_NEAR(path.drift(0, 27.0, 1.8), 0.0, 1e-18);
    CHECK_NEAR(path.drift(0, 66.0, 1.8), 39e-12, 1e-17);
    CHECK_NEAR(path.drift(127, -40.0, 1.89), -67 * 2e-12 - 0.09 * 400e-12, 1e-17);
    CHECK_NEAR(path.drift(64, 46.0, 1.755), 19.0 * (1e-12 + 64.0 / 127.0 * 1e-12)
                                                 + 0.045 * (200e-12 + 64.0 / 127.0 * 200e-12), 1e-17);
    CHECK_THROWS(path.drift(0, 27.0, 1.9));
    CHECK_THROWS(path.drift(0, -41.0, 1.8));

    for (const char* key : {"drift_codes", "drift_temps_c", "drift_vdds_v", "drift_delay_code64_s"}) {
        synthetic::ParameterSettings settings;
        settings.drop = {key};
        std::istringstream dropped(synthetic::parameter_file(settings));
        CHECK_THROWS(read_parameters(dropped, "synthetic"));
    }
}
