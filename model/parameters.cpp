#include "parameters.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace robslip {

namespace {

struct Entry {
    std::size_t line = 0;
    std::vector<std::string> values;
};

std::string trimmed(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_key(const std::string& key)
{
    if (key.empty())
        return false;
    for (char character : key) {
        bool word = (character >= 'a' && character <= 'z') || (character >= '0' && character <= '9')
                    || character == '_';
        if (!word)
            return false;
    }
    return true;
}

class Reader {
public:
    Reader(std::map<std::string, Entry> entries, std::string source)
        : entries_(std::move(entries)), source_(std::move(source))
    {
    }

    const Entry& entry(const std::string& key) const
    {
        auto found = entries_.find(key);
        if (found == entries_.end())
            throw std::runtime_error(source_ + ": key " + key + " is missing");
        return found->second;
    }

    std::runtime_error error(const std::string& key, const std::string& what) const
    {
        return std::runtime_error(source_ + ":" + std::to_string(entry(key).line) + ": " + key + " "
                                  + what);
    }

    double number(const std::string& key, const std::string& text) const
    {
        const char* start = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw error(key, "has '" + text + "', which is not a finite number");
        return value;
    }

    std::string text(const std::string& key) const
    {
        const Entry& found = entry(key);
        if (found.values.size() != 1)
            throw error(key, "must have exactly one value");
        return found.values.front();
    }

    double scalar(const std::string& key) const { return number(key, text(key)); }

    std::vector<double> list(const std::string& key) const
    {
        std::vector<double> values;
        for (const auto& value : entry(key).values)
            values.push_back(number(key, value));
        return values;
    }

private:
    std::map<std::string, Entry> entries_;
    std::string source_;
};

std::map<std::string, Entry> read_entries(std::istream& input, const std::string& source)
{
    std::map<std::string, Entry> entries;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (line_number == 1 && trimmed(line).compare(0, 1, "#") != 0)
            throw std::runtime_error(source + ":1: the first line must be a comment naming the generator");

        auto hash = line.find('#');
        std::string content = trimmed(line.substr(0, hash));
        if (content.empty())
            continue;

        auto equals = content.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": no '=' in '" + content
                                     + "'");
        std::string key = trimmed(content.substr(0, equals));
        if (!valid_key(key))
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": bad key '" + key + "'");
        if (entries.count(key) != 0)
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": key " + key
                                     + " given twice (first on line "
                                     + std::to_string(entries[key].line) + ")");

        Entry entry;
        entry.line = line_number;
        std::istringstream values(content.substr(equals + 1));
        std::string value;
        while (values >> value)
            entry.values.push_back(value);
        if (entry.values.empty())
            throw std::runtime_error(source + ":" + std::to_string(line_number) + ": key " + key
                                     + " has no value");
        entries[key] = entry;
    }
    if (input.bad())
        throw std::runtime_error(source + ": read failed");
    if (line_number == 0)
        throw std::runtime_error(source + ": empty file");
    return entries;
}

DriftTable drift_table_from(const Reader& reader)
{
    std::vector<int> codes;
    for (double code : reader.list("drift_codes")) {
        if (code != std::floor(code) || code < 0.0 || code > 1e6)
            throw reader.error("drift_codes", "must hold whole codes");
        codes.push_back(static_cast<int>(code));
    }
    std::vector<std::vector<double>> delays;
    for (int code : codes)
        delays.push_back(reader.list("drift_delay_code" + std::to_string(code) + "_s"));
    try {
        return make_drift_table(codes, reader.list("drift_temps_c"), reader.list("drift_vdds_v"), delays);
    } catch (const std::runtime_error& error) {
        throw reader.error("drift_codes", std::string("starts a table that is not usable: ") + error.what());
    }
}

}

Parameters read_parameters(std::istream& input, const std::string& source)
{
    Reader reader(read_entries(input, source), source);
    Parameters p;
    p.corner = reader.text("corner");

    struct Scalar {
        const char* key;
        double Parameters::*member;
    };
    const Scalar scalars[] = {
        {"vdd_v", &Parameters::vdd_v},
        {"vddq_v", &Parameters::vddq_v},
        {"temp_c", &Parameters::temp_c},
        {"ui_s", &Parameters::ui_s},
        {"start_s", &Parameters::start_s},
        {"level_zero_v", &Parameters::level_zero_v},
        {"pulse_step_s", &Parameters::pulse_step_s},
        {"pulse_start_s", &Parameters::pulse_start_s},
        {"crosstalk_step_s", &Parameters::crosstalk_step_s},
        {"midswing_v", &Parameters::midswing_v},
        {"vref_v", &Parameters::vref_v},
        {"vref_error_v", &Parameters::vref_error_v},
        {"clock_rise_delay_s", &Parameters::clock_rise_delay_s},
        {"clock_fall_delay_s", &Parameters::clock_fall_delay_s},
        {"duty_cycle_error_pct", &Parameters::duty_cycle_error_pct},
        {"slicer_aperture_s", &Parameters::slicer_aperture_s},
        {"slicer_offset_v", &Parameters::slicer_offset_v},
        {"slicer_clk_to_q_s", &Parameters::slicer_clk_to_q_s},
        {"slicer_clk_to_q_small_s", &Parameters::slicer_clk_to_q_small_s},
        {"slicer_resolution_v", &Parameters::slicer_resolution_v},
        {"tree_strobe_s", &Parameters::tree_strobe_s},
        {"skip_latency_s", &Parameters::skip_latency_s},
        {"skip_slip_ui", &Parameters::skip_slip_ui},
        {"tree_latency_s", &Parameters::tree_latency_s},
    };
    for (const auto& scalar : scalars)
        p.*scalar.member = reader.scalar(scalar.key);

    p.pulse_v = reader.list("pulse_v");
    p.crosstalk_v = reader.list("crosstalk_v");
    p.code_delay_s = reader.list("code_delay_s");
    p.code_delay_fall_s = reader.list("code_delay_fall_s");
    p.drift_table = drift_table_from(reader);

    double edge = reader.scalar("tree_strobe_edge");
    if (edge != std::floor(edge) || edge < 0.0 || edge > 1e6)
        throw reader.error("tree_strobe_edge", "must be a whole edge index");
    p.tree_strobe_edge = static_cast<int>(edge);

    // consistency
    if (p.ui_s <= 0.0)
        throw reader.error("ui_s", "must be positive");
    if (p.vdd_v <= 0.0)
        throw reader.error("vdd_v", "must be positive");
    if (p.vddq_v <= 0.0)
        throw reader.error("vddq_v", "must be positive");
    if (p.pulse_step_s <= 0.0 || p.pulse_step_s > 5e-12 * (1.0 + 1e-9))
        throw reader.error("pulse_step_s", "must be positive and at most 5 ps");
    if (p.pulse_v.size() * p.pulse_step_s < 12.0 * p.ui_s * (1.0 - 1e-9))
        throw reader.error("pulse_v", "covers less than 12 UI");
    if (p.crosstalk_step_s <= 0.0)
        throw reader.error("crosstalk_step_s", "must be positive");
    double crosstalk_span = p.crosstalk_v.size() * p.crosstalk_step_s;
    if (std::fabs(crosstalk_span - 2.0 * p.ui_s) > 1.01 * p.crosstalk_step_s)
        throw reader.error("crosstalk_v", "must cover one clock period (2 UI) at its step");
    if (p.slicer_resolution_v <= 0.0)
        throw reader.error("slicer_resolution_v", "must be positive");
    if (p.code_delay_s.size() != code_count)
        throw reader.error("code_delay_s", "must have 128 values");
    if (p.code_delay_fall_s.size() != code_count)
        throw reader.error("code_delay_fall_s", "must have 128 values");
    if (std::fabs(p.code_delay_s[0]) > 1e-15 || std::fabs(p.code_delay_fall_s[0]) > 1e-15)
        throw reader.error("code_delay_s", "is counted from code 0, so its first value must be 0");
    // the tree moves by whole clock edges, so a slip must be close to a whole number of UI
    double whole = std::round(p.skip_slip_ui);
    if (std::fabs(p.skip_slip_ui - whole) > 0.25 || whole < 0.0 || whole > 4.0)
        throw reader.error("skip_slip_ui", "is not a whole slip of 0 to 4 UI");
    const DriftTable& table = p.drift_table;
    if (p.temp_c < table.temps_c.front() || p.temp_c > table.temps_c.back() || p.vdd_v < table.vdds_v.front() - 1e-9
        || p.vdd_v > table.vdds_v.back() + 1e-9)
        throw reader.error("temp_c", "and vdd_v must lie inside the drift table's grid");
    return p;
}

Parameters read_parameters_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_parameters(input, path);
}

DriftTable read_drift_table(std::istream& input, const std::string& source)
{
    auto entries = read_entries(input, source);
    Reader reader(entries, source);
    DriftTable table = drift_table_from(reader);
    std::set<std::string> known = {"drift_codes", "drift_temps_c", "drift_vdds_v"};
    for (int code : table.codes)
        known.insert("drift_delay_code" + std::to_string(code) + "_s");
    for (const auto& [key, entry] : entries)
        if (known.count(key) == 0)
            throw std::runtime_error(source + ":" + std::to_string(entry.line) + ": " + key
                                     + " is not a key of the drift table");
    return table;
}

DriftTable read_drift_table_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_drift_table(input, path);
}

}
