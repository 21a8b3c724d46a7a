#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace robslip {

namespace {

std::runtime_error line_error(const std::string& source, std::size_t line, const std::string& what)
{
    return std::runtime_error(source + ":" + std::to_string(line) + ": " + what);
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

std::vector<double> split_numbers(const std::string& line, const std::string& source,
                                  std::size_t line_number)
{
    std::vector<double> numbers;
    const char* cursor = line.c_str();
    while (true) {
        while (*cursor == ' ' || *cursor == '\t' || *cursor == '\r')
            ++cursor;
        if (*cursor == '\0')
            break;

        char* end = nullptr;
        double number = std::strtod(cursor, &end);
        bool separated = end != cursor && (*end == '\0' || *end == ' ' || *end == '\t' || *end == '\r');
        if (!separated)
            throw line_error(source, line_number, "not a number in '" + line + "'");
        if (!std::isfinite(number))
            throw line_error(source, line_number, "value not finite");
        numbers.push_back(number);
        cursor = end;
    }
    return numbers;
}

}

Waveform read_wrdata(std::istream& input, int column, const std::string& source)
{
    if (column < 2)
        throw std::invalid_argument("value column must be 2 or more");

    Waveform waveform;
    std::string line;
    std::size_t line_number = 0;
    std::size_t columns = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (blank(line))
            continue;

        std::vector<double> numbers = split_numbers(line, source, line_number);
        if (columns == 0) {
            columns = numbers.size();
            if (columns < static_cast<std::size_t>(column))
                throw line_error(source, line_number,
                                 "has " + std::to_string(columns) + " columns, column "
                                     + std::to_string(column) + " asked for");
        }
        if (numbers.size() != columns)
            throw line_error(source, line_number,
                             "has " + std::to_string(numbers.size()) + " columns, first line had "
                                 + std::to_string(columns));

        double time = numbers[0];
        if (!waveform.time.empty() && time <= waveform.time.back())
            throw line_error(source, line_number, "time does not increase");
        waveform.time.push_back(time);
        waveform.value.push_back(numbers[column - 1]);
    }

    if (input.bad())
        throw std::runtime_error(source + ": read failed");
    if (waveform.time.empty())
        throw std::runtime_error(source + ": no data");
    if (waveform.time.size() < 2)
        throw std::runtime_error(source + ": a single sample is not a waveform");
    return waveform;
}

Waveform read_wrdata_file(const std::string& path, int column)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_wrdata(input, column, path);
}

void check_waveform(const Waveform& waveform)
{
    if (waveform.time.size() != waveform.value.size())
        throw std::invalid_argument("waveform time and value differ in length");
    if (waveform.time.size() < 2)
        throw std::invalid_argument("waveform has fewer than 2 samples");
    for (std::size_t i = 0; i < waveform.time.size(); ++i) {
        if (!std::isfinite(waveform.time[i]) || !std::isfinite(waveform.value[i]))
            throw std::invalid_argument("waveform has a value that is not finite");
        if (i > 0 && waveform.time[i] <= waveform.time[i - 1])
            throw std::invalid_argument("waveform time does not increase");
    }
}

double interpolate(const Waveform& waveform, double time)
{
    const std::vector<double>& times = waveform.time;
    if (time <= times.front())
        return waveform.value.front();
    if (time >= times.back())
        return waveform.value.back();

    std::size_t upper = std::upper_bound(times.begin(), times.end(), time) - times.begin();
    std::size_t lower = upper - 1;
    double fraction = (time - times[lower]) / (times[upper] - times[lower]);
    return waveform.value[lower] + fraction * (waveform.value[upper] - waveform.value[lower]);
}

std::vector<double> threshold_crossings(const Waveform& waveform, double threshold,
                                        double from, double to)
{
    const std::vector<double>& times = waveform.time;
    const std::vector<double>& values = waveform.value;
    std::vector<double> crossings;

    // a sample exactly on the threshold counts as below it
    std::size_t first = std::lower_bound(times.begin(), times.end(), from) - times.begin();
    if (first > 0)
        --first;
    for (std::size_t i = first; i + 1 < times.size() && times[i] <= to; ++i) {
        bool above = values[i] > threshold;
        bool next_above = values[i + 1] > threshold;
        if (above == next_above)
            continue;

        double fraction = (threshold - values[i]) / (values[i + 1] - values[i]);
        double time = times[i] + fraction * (times[i + 1] - times[i]);
        if (time >= from && time <= to)
            crossings.push_back(time);
    }
    return crossings;
}

EyeResult measure_eye(const Waveform& waveform, const EyeSettings& settings)
{
    check_waveform(waveform);

    const double ui = settings.ui;
    if (!std::isfinite(ui) || ui <= 0.0)
        throw std::invalid_argument("ui must be a positive time");
    if (!std::isfinite(settings.from) || !std::isfinite(settings.to) || settings.to <= settings.from)
        throw std::invalid_argument("window end must be after its start");
    if (!std::isfinite(settings.threshold))
        throw std::invalid_argument("threshold must be finite");

    // the tolerance keeps a window of exactly 16 UI from failing on rounding
    double window_uis = (settings.to - settings.from) / ui;
    if (window_uis < minimum_eye_window_uis * (1.0 - 1e-9))
        throw std::runtime_error("window holds " + std::to_string(window_uis) + " UI, "
                                 + std::to_string(static_cast<int>(minimum_eye_window_uis))
                                 + " needed");
    if (settings.from < waveform.time.front() || settings.to > waveform.time.back())
        throw std::runtime_error("window is not covered by the data");

    std::vector<double> crossings = threshold_crossings(waveform, settings.threshold,
                                                        settings.from, settings.to);
    if (crossings.empty())
        throw std::runtime_error("no threshold crossing in the window");

    // folded phases
    std::vector<double> phases;
    phases.reserve(crossings.size());
    for (double time : crossings) {
        double position = (time - settings.from) / ui;
        double phase = position - std::floor(position);
        phases.push_back(phase >= 1.0 ? 0.0 : phase);
    }
    std::sort(phases.begin(), phases.end());

    // widest gap on the circle
    double widest = phases.front() + 1.0 - phases.back();
    double gap_start = phases.back();
    for (std::size_t i = 0; i + 1 < phases.size(); ++i) {
        double gap = phases[i + 1] - phases[i];
        if (gap > widest) {
            widest = gap;
            gap_start = phases[i];
        }
    }
    double center = gap_start + widest / 2.0;
    center -= std::floor(center);

    // vertical opening at the centre
    double lowest_above = std::numeric_limits<double>::infinity();
    double highest_below = -std::numeric_limits<double>::infinity();
    std::size_t samples = 0;
    for (std::size_t k = 0;; ++k) {
        double time = settings.from + (center + static_cast<double>(k)) * ui;
        if (time > settings.to)
            break;
        double value = interpolate(waveform, time);
        ++samples;
        if (value >= settings.threshold)
            lowest_above = std::min(lowest_above, value);
        if (value <= settings.threshold)
            highest_below = std::max(highest_below, value);
    }
    if (!std::isfinite(lowest_above))
        throw std::runtime_error("no sample above the threshold at the eye centre");
    if (!std::isfinite(highest_below))
        throw std::runtime_error("no sample below the threshold at the eye centre");

    EyeResult result;
    result.height_mv = (lowest_above - highest_below) * 1e3;
    result.width_ui = widest;
    result.center_ui = center;
    result.crossings = crossings.size();
    result.uis = samples;
    return result;
}

}
