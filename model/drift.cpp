#include "drift.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace robslip {

namespace {

constexpr int last_code = 127;
constexpr double temp_tolerance_c = 1e-6;
constexpr double vdd_tolerance_v = 1e-9;

bool rising(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

// second derivatives of the not-a-knot cubic spline through (x, y)
std::vector<double> spline_curvature(const std::vector<double>& x, const std::vector<double>& y)
{
    std::size_t n = x.size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));

    // third derivative continuous at the second and the last but one knot
    double h0 = x[1] - x[0];
    double h1 = x[2] - x[1];
    a[0][0] = -1.0 / h0;
    a[0][1] = 1.0 / h0 + 1.0 / h1;
    a[0][2] = -1.0 / h1;
    double hm = x[n - 2] - x[n - 3];
    double hn = x[n - 1] - x[n - 2];
    a[n - 1][n - 3] = -1.0 / hm;
    a[n - 1][n - 2] = 1.0 / hm + 1.0 / hn;
    a[n - 1][n - 1] = -1.0 / hn;

    // slope continuous at every inner knot
    for (std::size_t i = 1; i + 1 < n; ++i) {
        double before = x[i] - x[i - 1];
        double after = x[i + 1] - x[i];
        a[i][i - 1] = before;
        a[i][i] = 2.0 * (before + after);
        a[i][i + 1] = after;
        a[i][n] = 6.0 * ((y[i + 1] - y[i]) / after - (y[i] - y[i - 1]) / before);
    }

    // Gaussian elimination with partial pivoting
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::fabs(a[row][column]) > std::fabs(a[pivot][column]))
                pivot = row;
        std::swap(a[column], a[pivot]);
        if (a[column][column] == 0.0)
            throw std::runtime_error("drift table: the spline's equations are singular");
        for (std::size_t row = column + 1; row < n; ++row) {
            double factor = a[row][column] / a[column][column];
            for (std::size_t k = column; k <= n; ++k)
                a[row][k] -= factor * a[column][k];
        }
    }
    std::vector<double> m(n, 0.0);
    for (std::size_t row = n; row-- > 0;) {
        double sum = a[row][n];
        for (std::size_t k = row + 1; k < n; ++k)
            sum -= a[row][k] * m[k];
        m[row] = sum / a[row][row];
    }
    return m;
}

double spline_at(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& m,
                 double at)
{
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    i = std::min(std::max<std::size_t>(i, 1), x.size() - 1) - 1;
    double h = x[i + 1] - x[i];
    double left = x[i + 1] - at;
    double right = at - x[i];
    return m[i] * left * left * left / (6.0 * h) + m[i + 1] * right * right * right / (6.0 * h)
           + (y[i] / h - m[i] * h / 6.0) * left + (y[i + 1] / h - m[i + 1] * h / 6.0) * right;
}

void check_inside(const DriftTable& table, double temp_c, double vdd_v)
{
    bool temp_inside = temp_c >= table.temps_c.front() - temp_tolerance_c
                       && temp_c <= table.temps_c.back() + temp_tolerance_c;
    bool vdd_inside = vdd_v >= table.vdds_v.front() - vdd_tolerance_v
                      && vdd_v <= table.vdds_v.back() + vdd_tolerance_v;
    if (!temp_inside || !vdd_inside)
        throw std::out_of_range("drift table: " + std::to_string(temp_c) + " C and " + std::to_string(vdd_v)
                                + " V lie outside its grid");
}

// delays over the supplies at one table code, each from its temperature spline
std::vector<double> at_temperature(const DriftTable& table, std::size_t code_index, double temp_c)
{
    std::size_t temps = table.temps_c.size();
    std::size_t vdds = table.vdds_v.size();
    std::vector<double> result(vdds);
    std::vector<double> column(temps);
    std::vector<double> curvature(temps);
    for (std::size_t v = 0; v < vdds; ++v) {
        for (std::size_t t = 0; t < temps; ++t) {
            column[t] = table.delay_s[code_index][t * vdds + v];
            curvature[t] = table.curvature[code_index][t * vdds + v];
        }
        result[v] = spline_at(table.temps_c, column, curvature, temp_c);
    }
    return result;
}

// value or slope of the quadratic through three supplies
double quadratic(const double* v, const double* y, double vdd_v, bool slope)
{
    double sum = 0.0;
    for (int i = 0; i < 3; ++i) {
        double denominator = 1.0;
        for (int j = 0; j < 3; ++j)
            if (j != i)
                denominator *= v[i] - v[j];
        double term = 0.0;
        if (slope) {
            for (int j = 0; j < 3; ++j) {
                if (j == i)
                    continue;
                double product = 1.0;
                for (int k = 0; k < 3; ++k)
                    if (k != i && k != j)
                        product *= vdd_v - v[k];
                term += product;
            }
        } else {
            term = 1.0;
            for (int j = 0; j < 3; ++j)
                if (j != i)
                    term *= vdd_v - v[j];
        }
        sum += y[i] * term / denominator;
    }
    return sum;
}

// value or slope of a + b / (v - pole) through the three supplies nearest vdd_v, where the delay
// falls and bows under its chord as a gate delay does, and of the quadratic elsewhere. At ss and
// 1.755 V the quadratic missed the measured delay by up to 4.9 ps, the hyperbola by 0.5 ps.
double across_supplies(const std::vector<double>& vdds, const std::vector<double>& values, double vdd_v,
                       bool slope)
{
    std::size_t first = 0;
    while (first + 3 < vdds.size() && vdd_v - vdds[first] > vdds[first + 3] - vdd_v)
        ++first;
    const double* v = &vdds[first];
    const double* y = &values[first];
    double chord = y[0] + (y[2] - y[0]) * (v[1] - v[0]) / (v[2] - v[0]);
    double straight = 1e-9 * (y[0] - y[2]);
    if (!(y[0] > y[1] && y[1] > y[2] && y[1] < chord - straight))
        return quadratic(v, y, vdd_v, slope);

    // the pole by bisection: far below the supplies the hyperbola is the chord, just under the
    // lowest it turns a sharp corner
    double a = 0.0;
    double b = 0.0;
    auto miss = [&](double pole) {
        double near = 1.0 / (v[0] - pole);
        double far = 1.0 / (v[2] - pole);
        b = (y[0] - y[2]) / (near - far);
        a = y[0] - b * near;
        return a + b / (v[1] - pole) - y[1];
    };
    double low = v[0] - 1000.0;
    double high = v[0] - 1e-9 * (v[2] - v[0]);
    for (int step = 0; step < 64; ++step) {
        double middle = 0.5 * (low + high);
        if (miss(middle) > 0.0)
            low = middle;
        else
            high = middle;
    }
    double pole = 0.5 * (low + high);
    miss(pole);
    double distance = vdd_v - pole;
    return slope ? -b / (distance * distance) : a + b / distance;
}

double interpolated(const DriftTable& table, int code, double temp_c, double vdd_v, bool slope)
{
    if (code < 0 || code > last_code)
        throw std::out_of_range("deskew code " + std::to_string(code) + " outside 0 to 127");
    check_inside(table, temp_c, vdd_v);
    std::size_t upper = std::upper_bound(table.codes.begin(), table.codes.end(), code) - table.codes.begin();
    upper = std::min(upper, table.codes.size() - 1);
    std::size_t lower = upper - 1;
    double share = static_cast<double>(code - table.codes[lower]) / (table.codes[upper] - table.codes[lower]);
    double low = across_supplies(table.vdds_v, at_temperature(table, lower, temp_c), vdd_v, slope);
    double high = across_supplies(table.vdds_v, at_temperature(table, upper, temp_c), vdd_v, slope);
    return low + share * (high - low);
}

}

DriftTable make_drift_table(std::vector<int> codes, std::vector<double> temps_c, std::vector<double> vdds_v,
                            std::vector<std::vector<double>> delay_s)
{
    if (codes.size() < 2 || codes.front() != 0 || codes.back() != last_code)
        throw std::runtime_error("drift table: its codes must run from 0 to 127");
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (codes[i] <= codes[i - 1])
            throw std::runtime_error("drift table: its codes must rise");
    if (temps_c.size() < 5 || vdds_v.size() < 3)
        throw std::runtime_error("drift table: it needs at least five temperatures and three supplies");
    if (!rising(temps_c) || !rising(vdds_v))
        throw std::runtime_error("drift table: its temperatures and supplies must rise");
    if (delay_s.size() != codes.size())
        throw std::runtime_error("drift table: one row of delays is needed at each code");
    for (const auto& row : delay_s) {
        if (row.size() != temps_c.size() * vdds_v.size())
            throw std::runtime_error("drift table: a row must hold one delay at each temperature and supply");
        for (double delay : row)
            if (!(delay > 0.0) || !std::isfinite(delay))
                throw std::runtime_error("drift table: every delay must be positive");
    }

    DriftTable table;
    table.codes = std::move(codes);
    table.temps_c = std::move(temps_c);
    table.vdds_v = std::move(vdds_v);
    table.delay_s = std::move(delay_s);
    std::size_t temps = table.temps_c.size();
    std::size_t vdds = table.vdds_v.size();
    for (const auto& row : table.delay_s) {
        std::vector<double> curvature(row.size());
        std::vector<double> column(temps);
        for (std::size_t v = 0; v < vdds; ++v) {
            for (std::size_t t = 0; t < temps; ++t)
                column[t] = row[t * vdds + v];
            std::vector<double> m = spline_curvature(table.temps_c, column);
            for (std::size_t t = 0; t < temps; ++t)
                curvature[t * vdds + v] = m[t];
        }
        table.curvature.push_back(curvature);
    }
    return table;
}

double table_delay(const DriftTable& table, int code, double temp_c, double vdd_v)
{
    return interpolated(table, code, temp_c, vdd_v, false);
}

double table_vdd_slope(const DriftTable& table, int code, double temp_c, double vdd_v)
{
    return interpolated(table, code, temp_c, vdd_v, true);
}

}
