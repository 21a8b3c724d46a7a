#pragma once

#include <vector>

namespace robslip {

// delay from the clock pad to ck, mean of both edges, over a grid of temperatures and supplies at
// a few deskew codes; delay_s[code][temp * vdds + vdd]
struct DriftTable {
    std::vector<int> codes;
    std::vector<double> temps_c;
    std::vector<double> vdds_v;
    std::vector<std::vector<double>> delay_s;

    // spline curvature over temperature at each code and supply, set by make_drift_table
    std::vector<std::vector<double>> curvature;
};

// checked: codes from 0 to 127 in rising order, at least five temperatures and three supplies in
// rising order, a positive delay at every grid point
DriftTable make_drift_table(std::vector<int> codes, std::vector<double> temps_c, std::vector<double> vdds_v,
                            std::vector<std::vector<double>> delay_s);

// cubic spline over temperature (not-a-knot ends), then through the three nearest supplies a
// hyperbola a + b / (v - pole) where the delay falls and bows under its chord, else a quadratic,
// straight between the table's codes; a point outside the grid throws std::out_of_range
double table_delay(const DriftTable& table, int code, double temp_c, double vdd_v);

// the same interpolation's slope against the supply
double table_vdd_slope(const DriftTable& table, int code, double temp_c, double vdd_v);

}
