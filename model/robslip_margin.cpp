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
    "                      [--drift-vdd-v V] [--drift-temp-c C] [--bathtub FILE] [--scans FILE]\n"
    "prints the timing margin at a BER of 1e-12 at the trained code, every term it takes, and the\n"
    "supply, temperature and supply-noise changes at which it falls to 0.3 UI and to zero;\n"
    "the slicer's resolution is slicer_resolution_v of the parameter file\n";

constexpr double datasheet_temp_min_c = -40.0;
constexpr double datasheet_temp_max_c = 105.0;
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

struct Setup {
    const Parameters& p;
    const MarginSettings& settings;
    const std::vector<EyeCase>& eyes;

    double margin_ui(double sample_s, double vdd_noise_pp_v) const
    {
        JitterTerms jitter = jitter_terms(p, settings, vdd_noise_pp_v);
        return link_margin(eyes, jitter, sample_s, settings.density, settings.target).margin_s() / p.ui_s;
    }
    double drift_s(double temp_change_c, double vdd_change_v) const
    {
        return ClockPath(p).drift(settings.code, p.temp_c + temp_change_c, p.vdd_v + vdd_change_v);
    }
};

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

int run(const Parameters& p, const MarginSettings& settings, double drift_vdd_v, double drift_temp_c,
        const std::string& bathtub_path, const std::string& scans_path)
{
    std::vector<EyeCase> eyes = margin_eyes(p, settings);
    Setup setup{p, settings, eyes};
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

    double sample = setup.drift_s(drift_temp_c, drift_vdd_v);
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
    // the drift table holds the supply range alone, so each sign stops at its end
    std::vector<ScanPoint> vdd_scan, vdd_signed;
    int lower_worse = 0;
    const std::vector<double>& supplies = p.drift_table.vdds_v;
    for (double change : scan_steps(drift_vdd_scan_v, drift_vdd_step_v)) {
        bool up_inside = p.vdd_v + change <= supplies.back() + 1e-9;
        bool down_inside = p.vdd_v - change >= supplies.front() - 1e-9;
        if (!up_inside && !down_inside)
            break;
        double up = up_inside ? setup.margin_ui(setup.drift_s(0.0, change), settings.vdd_noise_pp_v) : HUGE_VAL;
        double down = down_inside ? setup.margin_ui(setup.drift_s(0.0, -change), settings.vdd_noise_pp_v) : HUGE_VAL;
        if (up_inside && down_inside)
            lower_worse += down < up ? 1 : (up < down ? -1 : 0);
        vdd_scan.push_back({change, std::min(up, down)});
        if (up_inside)
            vdd_signed.push_back({change, up});
        if (down_inside && change > 0.0)
            vdd_signed.insert(vdd_signed.begin(), {-change, down});
    }
    std::printf("the vdd scan stays within the drift table's %.3f to %.3f V\n", supplies.front(), supplies.back());
    std::printf("the margin falls faster with vdd %s than at training\n", lower_worse >= 0 ? "lower" : "higher");
    print_crossing("drift_vdd_0p3ui_mv", level_crossing(vdd_scan, margin_level_ui), "mV", 1e3,
                   "a margin of 0.3 UI");
    print_crossing("drift_vdd_zero_mv", level_crossing(vdd_scan, 0.0), "mV", 1e3, "a margin of zero");

    struct TempScan {
        const char* name;
        double sign;
        double reach;
        std::vector<ScanPoint> points;
    };
    TempScan temp_scans[] = {{"hot", 1.0, datasheet_temp_max_c - p.temp_c, {}},
                             {"cold", -1.0, p.temp_c - datasheet_temp_min_c, {}}};
    for (auto& scan : temp_scans) {
        if (scan.reach <= 0.0) {
            std::printf("no room %s %g C within %g to %g C, so the %s scan is left out\n",
                        scan.sign > 0 ? "above" : "below", p.temp_c, datasheet_temp_min_c, datasheet_temp_max_c,
                        scan.name);
            continue;
        }
        for (double change : scan_steps(scan.reach, drift_temp_step_c))
            scan.points.push_back(
                {change, setup.margin_ui(setup.drift_s(scan.sign * change, 0.0), settings.vdd_noise_pp_v)});
    }
    for (double level : {margin_level_ui, 0.0}) {
        std::string name = level > 0.0 ? "0p3ui" : "zero";
        std::string what = level > 0.0 ? "a margin of 0.3 UI" : "a margin of zero";
        LevelCrossing nearest;
        bool any = false;
        for (auto& scan : temp_scans) {
            if (scan.points.empty())
                continue;
            LevelCrossing crossing = level_crossing(scan.points, level);
            print_crossing(std::string("drift_temp_") + scan.name + "_" + name + "_c", crossing, "C", 1.0,
                           what + " " + (scan.sign > 0 ? "hotter" : "colder"));
            if (!any || crossing.change < nearest.change) {
                nearest = crossing;
                any = true;
            }
        }
        if (!any)
            throw std::runtime_error("no temperature scan fits inside the datasheet range");
        print_crossing("drift_temp_" + name + "_c", nearest, "C", 1.0, what);
    }

    std::vector<ScanPoint> noise_scan;
    for (double amplitude : scan_steps(noise_scan_pp_v, noise_step_v))
        noise_scan.push_back({amplitude, setup.margin_ui(sample, amplitude)});
    print_crossing("noise_vdd_0p3ui_mv", level_crossing(noise_scan, margin_level_ui), "mV", 1e3,
                   "a margin of 0.3 UI");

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
        block("vdd change since training (mV)", vdd_signed, 1e3);
        std::vector<ScanPoint> temp_signed;
        for (const auto& scan : temp_scans)
            for (const auto& point : scan.points)
                temp_signed.push_back({scan.sign * point.change, point.margin_ui});
        std::sort(temp_signed.begin(), temp_signed.end(),
                  [](const ScanPoint& a, const ScanPoint& b) { return a.change < b.change; });
        temp_signed.erase(std::unique(temp_signed.begin(), temp_signed.end(),
                                      [](const ScanPoint& a, const ScanPoint& b) { return a.change == b.change; }),
                          temp_signed.end());
        block("temperature change since training (C)", temp_signed, 1.0);
        block("vdd noise, peak to peak (mV)", noise_scan, 1e3);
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
    try {
        CommandLine line(argc, argv,
                         {"--params", "--code", "--clock-jitter-s", "--slicer-offset-3sigma-v",
                          "--duty-mismatch-3sigma-pct", "--drift-vdd-v", "--drift-temp-c",
                          "--bathtub", "--scans"});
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
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_margin: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);
        std::printf("parameters of corner %s from %s\n", p.corner.c_str(), params_path.c_str());
        settings.slicer_resolution_v = p.slicer_resolution_v;
        check_settings(settings);
        return run(p, settings, drift_vdd_v, drift_temp_c, bathtub_path, scans_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "robslip_margin: %s\n", error.what());
        return 1;
    }
}
