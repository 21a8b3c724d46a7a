#include "command_line.hpp"
#include "margin.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>

using namespace robslip;

namespace {

const char* usage =
    "usage: robslip_margin --params FILE --code C --clock-jitter-s S --slicer-offset-3sigma-v V\n"
    "                      --duty-mismatch-3sigma-pct P\n"
    "                      [--drift-vdd-v V] [--drift-temp-c C] [--retrain-s S] [--bathtub FILE]\n"
    "                      [--scans FILE] [--grid FILE]\n"
    "prints the timing margin at a BER of 1e-12 at the trained code, every term it takes, the\n"
    "supply, temperature and supply-noise changes at which it falls to 0.3 UI and to zero from this\n"
    "corner, and the same changes for training anywhere in -40 to 105 C and 1.71 to 1.89 V;\n"
    "the slicer's resolution is slicer_resolution_v of the parameter file\n";

constexpr double datasheet_temp_min_c = -40.0;
constexpr double datasheet_temp_max_c = 105.0;
constexpr double datasheet_vdd_min_v = 1.71;
constexpr double datasheet_vdd_max_v = 1.89;
constexpr double grid_temps_c[] = {-40.0, -7.0, 27.0, 66.0, 105.0};
constexpr double grid_vdds_v[] = {1.71, 1.80, 1.89};
constexpr double range_temp_step_c = 1.0;
constexpr double range_vdd_step_v = 2.5e-3;
constexpr double drift_vdd_scan_v = 0.1;
constexpr double drift_vdd_step_v = 1e-3;
constexpr double drift_temp_step_c = 1.0;
constexpr double noise_scan_pp_v = 60e-3;
constexpr double noise_step_v = 1e-3;
constexpr double margin_level_ui = 0.3;
constexpr double bathtub_reach_ui = 0.75;
constexpr double bathtub_step_ui = 0.0025;

void figure(const std::string& name, double value)
{
    // adding zero turns a negative zero into 0
    std::printf("%s = %.6g\n", name.c_str(), value + 0.0);
}

void print_crossing(const std::string& name, const LevelCrossing& crossing, const std::string& unit, double scale,
                    const std::string& what)
{
    if (!crossing.reached)
        std::printf("%s is not reached within the scan of %g %s, so %s is its end\n", what.c_str(),
                    crossing.change * scale, unit.c_str(), name.c_str());
    figure(name, crossing.change * scale);
}

void write_bathtub(const std::string& path, const Parameters& p, int code, const LinkMargin& margin)
{
    std::ofstream output(path);
    if (!output)
        throw std::runtime_error(path + ": cannot write");
    output << "# bathtub at corner " << p.corner << ", code " << code
           << ", offset from the trained sampling instant\n";
    long steps = std::lround(bathtub_reach_ui / bathtub_step_ui);
    char line[120];
    for (bool rising : {true, false}) {
        const CaseMargin& item = margin.cases[worse_direction(margin, rising)];
        output << "\n# " << (rising ? "rising" : "falling") << " slicer, threshold moved "
               << direction_name(item.source->direction) << "\noffset_ui log10_ber\n";
        for (long k = -steps; k <= steps; ++k) {
            double offset = static_cast<double>(k) * bathtub_step_ui;
            std::snprintf(line, sizeof line, "%.4f %.4f\n", offset, item.tub.log10_ber(offset * p.ui_s));
            output << line;
        }
    }
    if (!output)
        throw std::runtime_error(path + ": write failed");
}

std::vector<ScanPoint> signed_points(const SidedScan& scan)
{
    std::vector<ScanPoint> points;
    for (auto item = scan.lower.rbegin(); item != scan.lower.rend(); ++item)
        if (item->change > 0.0)
            points.push_back({-item->change, item->margin_ui});
    for (const auto& item : scan.higher)
        points.push_back(item);
    if (scan.higher.empty() && !scan.lower.empty())
        points.push_back(scan.lower.front());
    return points;
}

std::string point_text(const OperatingPoint& at)
{
    char text[64];
    std::snprintf(text, sizeof text, "%g C and %.3f V", at.temp_c, at.vdd_v);
    return text;
}

// training anywhere in the datasheet's range and running anywhere else in it, with the eye, jitter
// and noise terms of this corner at every point
void range_figures(const MarginCurve& curve, const DriftOf& drift, double retrain_s, const std::string& grid_path,
                   const Parameters& p)
{
    RangeGrid range;
    range.temp_low_c = datasheet_temp_min_c;
    range.temp_high_c = datasheet_temp_max_c;
    range.vdd_low_v = datasheet_vdd_min_v;
    range.vdd_high_v = datasheet_vdd_max_v;
    range.temp_step_c = range_temp_step_c;
    range.vdd_step_v = range_vdd_step_v;
    std::printf("training anywhere in %g to %g C and %.2f to %.2f V, running anywhere in the same range, on the "
                "clock path's drift at code %s; the eye, jitter and noise terms above hold at every point\n",
                range.temp_low_c, range.temp_high_c, range.vdd_low_v, range.vdd_high_v, "trained");

    RangeWorst worst = range_worst(curve, drift, range);
    std::printf("the least margin in the range comes from training at %s and running at %s\n",
                point_text(worst.trained).c_str(), point_text(worst.running).c_str());
    figure("range_worst_margin_ui", worst.margin_ui);

    double temp_span = range.temp_high_c - range.temp_low_c;
    double vdd_span = range.vdd_high_v - range.vdd_low_v;
    for (double level : {margin_level_ui, 0.0}) {
        std::string name = level > 0.0 ? "0p3ui" : "zero";
        std::string what = level > 0.0 ? "0.3 UI" : "zero";
        ChangeLimit temp = temp_change_limit(curve, drift, range, level);
        ChangeLimit vdd = vdd_change_limit(curve, drift, range, level);
        if (temp.crossing.reached && temp.crossing.change <= 0.0)
            std::printf("temperature alone: the margin is at or below %s at training already, at %s\n",
                        what.c_str(), point_text(temp.trained).c_str());
        else if (temp.crossing.reached)
            std::printf("temperature alone: the margin falls to %s %g C %s than training at %s\n", what.c_str(),
                        temp.crossing.change, temp.higher ? "hotter" : "colder", point_text(temp.trained).c_str());
        else
            std::printf("temperature alone: the margin stays above %s for any change across the range, so %s is "
                        "the range\n", what.c_str(), ("range_temp_" + name + "_c").c_str());
        figure("range_temp_" + name + "_c", temp.crossing.change);
        if (vdd.crossing.reached && vdd.crossing.change <= 0.0)
            std::printf("vdd alone: the margin is at or below %s at training already, at %s\n", what.c_str(),
                        point_text(vdd.trained).c_str());
        else if (vdd.crossing.reached)
            std::printf("vdd alone: the margin falls to %s %.1f mV %s than training at %s\n", what.c_str(),
                        vdd.crossing.change * 1e3, vdd.higher ? "higher" : "lower", point_text(vdd.trained).c_str());
        else
            std::printf("vdd alone: the margin stays above %s for any change across the range, so %s is the "
                        "range\n", what.c_str(), ("range_vdd_" + name + "_mv").c_str());
        figure("range_vdd_" + name + "_mv", vdd.crossing.change * 1e3);

        // both at once, as shares of the single limits (of the whole range where a limit is not reached)
        double temp_scale = temp.crossing.reached ? temp.crossing.change : temp_span;
        double vdd_scale = vdd.crossing.reached ? vdd.crossing.change : vdd_span;
        if (temp_scale <= 0.0 || vdd_scale <= 0.0) {
            std::printf("both together: the margin is at or below %s at training already\n", what.c_str());
            figure("range_combined_" + name + "_c", 0.0);
            figure("range_combined_" + name + "_mv", 0.0);
            continue;
        }
        CombinedLimit both = combined_change_limit(curve, drift, range, level, temp_scale, vdd_scale);
        double share = both.reached ? both.share : 1.0;
        if (both.reached)
            std::printf("both together: the margin falls to %s after %.3g of each single limit, %g C with %.1f mV, "
                        "training at %s and running at %s\n", what.c_str(), share, share * temp_scale,
                        share * vdd_scale * 1e3, point_text(both.trained).c_str(), point_text(both.running).c_str());
        else
            std::printf("both together: the margin stays above %s for any change across the range\n", what.c_str());
        figure("range_combined_" + name + "_c", share * temp_scale);
        figure("range_combined_" + name + "_mv", share * vdd_scale * 1e3);
    }
    if (worst.margin_ui < 0.0)
        std::printf("a change across the whole range needs retraining: the margin falls below zero\n");
    else if (worst.margin_ui < margin_level_ui)
        std::printf("a change across the whole range needs retraining to keep 0.3 UI\n");
    else
        std::printf("a change across the whole range keeps 0.3 UI without retraining\n");
    if (retrain_s > 0.0)
        figure("retrain_time_us", retrain_s * 1e6);

    if (grid_path.empty())
        return;
    std::ofstream output(grid_path);
    if (!output)
        throw std::runtime_error(grid_path + ": cannot write");
    output << "# timing margin (UI) at corner " << p.corner
           << ", trained at the row's point and run at the column's\ntrained";
    std::vector<OperatingPoint> points;
    for (double temp : grid_temps_c)
        for (double vdd : grid_vdds_v)
            points.push_back({temp, vdd});
    char cell[64];
    for (const auto& at : points) {
        std::snprintf(cell, sizeof cell, " %gC/%.2fV", at.temp_c, at.vdd_v);
        output << cell;
    }
    output << "\n";
    for (const auto& from : points) {
        std::snprintf(cell, sizeof cell, "%gC/%.2fV", from.temp_c, from.vdd_v);
        output << cell;
        for (const auto& to : points) {
            std::snprintf(cell, sizeof cell, " %.4f", margin_after(curve, drift, from, to));
            output << cell;
        }
        output << "\n";
    }
    if (!output)
        throw std::runtime_error(grid_path + ": write failed");
}

int run(const Parameters& p, const MarginSettings& settings, double drift_vdd_v, double drift_temp_c,
        double retrain_s, const std::string& bathtub_path, const std::string& scans_path,
        const std::string& grid_path)
{
    std::vector<EyeCase> eyes = margin_eyes(p, settings);
    const double ui = p.ui_s;

    // assumptions
    figure("assumed_vdd_noise_pp_mv", settings.vdd_noise_pp_v * 1e3);
    figure("assumed_vddq_noise_pp_mv", settings.vddq_noise_pp_v * 1e3);
    figure("assumed_far_die_jitter_rms_ps", settings.far_die_jitter_rms_s * 1e12);
    figure("assumed_rails_apart_pct", settings.rails_apart * 100);
    figure("transition_density", settings.density);
    figure("ber_target", settings.target);
    figure("q_at_target", q_inverse(2.0 * settings.target / settings.density));
    figure("margin_code", settings.code);

    // threshold
    ThresholdTerms threshold = threshold_terms(p, settings);
    figure("vref_rails_apart_mv", threshold.rails_apart_v * 1e3);
    figure("vddq_noise_threshold_mv", threshold.vddq_noise_v * 1e3);
    figure("slicer_offset_3sigma_mv", threshold.offset_v * 1e3);
    figure("threshold_shift_mv", threshold.shift_v() * 1e3);
    figure("slicer_resolution_mv", threshold.resolution_v * 1e3);

    // timing
    JitterTerms jitter = jitter_terms(p, settings, settings.vdd_noise_pp_v);
    figure("duty_mismatch_ps", jitter.duty_mismatch_pp_s * 1e12);
    figure("supply_slope_ps_per_mv", supply_slope_s_per_v(p, settings.code) * 1e9);
    figure("supply_jitter_pp_ps", jitter.supply_pp_s * 1e12);
    figure("bounded_pp_ps", jitter.bounded_pp_s() * 1e12);
    figure("clock_jitter_rms_ps", jitter.clock_rms_s * 1e12);
    figure("far_die_jitter_rms_ps", jitter.far_die_rms_s * 1e12);
    figure("total_rj_rms_ps", jitter.rms_s() * 1e12);

    double sample = ClockPath(p).drift(settings.code, p.temp_c + drift_temp_c, p.vdd_v + drift_vdd_v);
    figure("drift_vdd_mv", drift_vdd_v * 1e3);
    figure("drift_temp_c", drift_temp_c);
    figure("drift_ps", sample * 1e12);

    // each slicer at its worse direction, then the worse slicer
    LinkMargin margin = link_margin(eyes, jitter, sample, settings.density, settings.target);
    for (bool rising : {true, false}) {
        const CaseMargin& item = margin.cases[worse_direction(margin, rising)];
        std::string prefix = rising ? "rise_" : "fall_";
        std::printf("%s slicer: threshold moved %s is the worse direction\n", rising ? "rising" : "falling",
                    direction_name(item.source->direction));
        if (!item.source->eye.open)
            std::printf("%s slicer: the eye is closed at the moved threshold\n", rising ? "rising" : "falling");
        figure(prefix + "eye_left_ui", item.source->eye.left_s / ui);
        figure(prefix + "eye_right_ui", item.source->eye.right_s / ui);
        figure(prefix + "margin_ui", item.margin_s / ui);
    }
    const CaseMargin& worst = margin.cases[margin.worst];
    std::printf("the %s slicer with the threshold moved %s sets the margin\n",
                worst.source->rising ? "rising" : "falling", direction_name(worst.source->direction));
    if (!worst.points.open)
        std::printf("its bathtub never reaches the BER target, so both target points sit at its floor\n");
    figure("eye_left_ui", worst.source->eye.left_s / ui);
    figure("eye_right_ui", worst.source->eye.right_s / ui);
    figure("bounded_left_ui", worst.tub.left_s / ui);
    figure("bounded_right_ui", worst.tub.right_s / ui);
    figure("target_left_ui", worst.points.left_s / ui);
    figure("target_right_ui", worst.points.right_s / ui);
    figure("sample_point_ui", sample / ui);
    figure("timing_margin_ui", margin.margin_s() / ui);

    if (!bathtub_path.empty())
        write_bathtub(bathtub_path, p, settings.code, margin);

    // scans from the trained sampling instant
    MarginCurve curve = margin_curve(margin, ui);
    DriftOf drift = [&](const OperatingPoint& at) { return ClockPath(p).drift(settings.code, at.temp_c, at.vdd_v); };
    OperatingPoint trained{p.temp_c, p.vdd_v};

    // the drift table holds the supply range alone, so each sign stops at its end
    const std::vector<double>& supplies = p.drift_table.vdds_v;
    auto room = [](double reach, double end) { return reach > 1e-9 ? std::min(reach, end) : 0.0; };
    double lower_reach = room(p.vdd_v - supplies.front(), drift_vdd_scan_v);
    double higher_reach = room(supplies.back() - p.vdd_v, drift_vdd_scan_v);
    if (lower_reach <= 0.0 && higher_reach <= 0.0)
        throw std::runtime_error("the drift table leaves no room for a vdd scan");
    std::printf("the vdd scan stays within the drift table's %.3f to %.3f V\n", supplies.front(), supplies.back());
    SidedScan vdd_sides = vdd_scan(curve, drift, trained, lower_reach, higher_reach, drift_vdd_step_v);
    for (auto [side, reach] : {std::pair{"lower", lower_reach}, std::pair{"higher", higher_reach}})
        if (reach <= 0.0)
            std::printf("no room %s than %.3f V within the drift table, so that scan is left out\n", side, p.vdd_v);
    for (double level : {margin_level_ui, 0.0}) {
        SidedCrossing crossing = sided_crossing(vdd_sides, level);
        std::string name = level > 0.0 ? "0p3ui" : "zero";
        std::string what = level > 0.0 ? "a margin of 0.3 UI" : "a margin of zero";
        if (!vdd_sides.lower.empty())
            print_crossing("drift_vdd_lower_" + name + "_mv", crossing.lower, "mV", 1e3, what + " with vdd lower");
        if (!vdd_sides.higher.empty())
            print_crossing("drift_vdd_higher_" + name + "_mv", crossing.higher, "mV", 1e3, what + " with vdd higher");
        print_crossing("drift_vdd_" + name + "_mv", crossing.nearer(), "mV", 1e3, what);
    }

    double hot_reach = datasheet_temp_max_c - p.temp_c;
    double cold_reach = p.temp_c - datasheet_temp_min_c;
    if (hot_reach <= 0.0 && cold_reach <= 0.0)
        throw std::runtime_error("no temperature scan fits inside the datasheet range");
    SidedScan temp_sides = temp_scan(curve, drift, trained, cold_reach, hot_reach, drift_temp_step_c);
    for (auto [side, reach] : {std::pair{"colder", cold_reach}, std::pair{"hotter", hot_reach}})
        if (reach <= 0.0)
            std::printf("no room %s than %g C within %g to %g C, so that scan is left out\n", side, p.temp_c,
                        datasheet_temp_min_c, datasheet_temp_max_c);
    for (double level : {margin_level_ui, 0.0}) {
        SidedCrossing crossing = sided_crossing(temp_sides, level);
        std::string name = level > 0.0 ? "0p3ui" : "zero";
        std::string what = level > 0.0 ? "a margin of 0.3 UI" : "a margin of zero";
        if (!temp_sides.higher.empty())
            print_crossing("drift_temp_hot_" + name + "_c", crossing.higher, "C", 1.0, what + " hotter");
        if (!temp_sides.lower.empty())
            print_crossing("drift_temp_cold_" + name + "_c", crossing.lower, "C", 1.0, what + " colder");
        print_crossing("drift_temp_" + name + "_c", crossing.nearer(), "C", 1.0, what);
    }

    std::vector<ScanPoint> noise_points = noise_scan(p, settings, eyes, sample, noise_scan_pp_v, noise_step_v);
    print_crossing("noise_vdd_0p3ui_mv", level_crossing(noise_points, margin_level_ui), "mV", 1e3,
                   "a margin of 0.3 UI");

    range_figures(curve, drift, retrain_s, grid_path, p);

    if (!scans_path.empty()) {
        std::ofstream output(scans_path);
        if (!output)
            throw std::runtime_error(scans_path + ": cannot write");
        output << "# timing margin scans at corner " << p.corner << ", code " << settings.code << "\n";
        char line[120];
        auto block = [&](const char* name, const std::vector<ScanPoint>& points, double scale) {
            output << "\n# " << name << "\nchange margin_ui\n";
            for (const auto& point : points) {
                std::snprintf(line, sizeof line, "%.3f %.5f\n", point.change * scale, point.margin_ui);
                output << line;
            }
        };
        block("vdd change since training (mV)", signed_points(vdd_sides), 1e3);
        block("temperature change since training (C)", signed_points(temp_sides), 1.0);
        block("vdd noise, peak to peak (mV)", noise_points, 1e3);
        if (!output)
            throw std::runtime_error(scans_path + ": write failed");
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    MarginSettings settings;
    std::string params_path, bathtub_path, scans_path;
    double drift_vdd_v = 0.0;
    double drift_temp_c = 0.0;
    double retrain_s = 0.0;
    std::string grid_path;
    try {
        CommandLine line(argc, argv,
                         {"--params", "--code", "--clock-jitter-s", "--slicer-offset-3sigma-v",
                          "--duty-mismatch-3sigma-pct", "--drift-vdd-v", "--drift-temp-c",
                          "--retrain-s", "--bathtub", "--scans", "--grid"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        params_path = line.text("--params");
        settings.code = static_cast<int>(line.integer("--code"));
        settings.clock_jitter_rms_s = line.number("--clock-jitter-s");
        settings.slicer_offset_3sigma_v = line.number("--slicer-offset-3sigma-v");
        settings.duty_mismatch_3sigma_pct = line.number("--duty-mismatch-3sigma-pct");
        drift_vdd_v = line.number("--drift-vdd-v", 0.0);
        drift_temp_c = line.number("--drift-temp-c", 0.0);
        bathtub_path = line.has("--bathtub") ? line.text("--bathtub") : "";
        scans_path = line.has("--scans") ? line.text("--scans") : "";
        grid_path = line.has("--grid") ? line.text("--grid") : "";
        retrain_s = line.number("--retrain-s", 0.0);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_margin: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);
        std::printf("parameters of corner %s from %s\n", p.corner.c_str(), params_path.c_str());
        settings.slicer_resolution_v = p.slicer_resolution_v;
        check_settings(settings);
        return run(p, settings, drift_vdd_v, drift_temp_c, retrain_s, bathtub_path, scans_path, grid_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_margin: %s\n", error.what());
        return 1;
    }
}
