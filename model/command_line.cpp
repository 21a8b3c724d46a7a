#include "command_line.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace robslip {

double parse_number(const std::string& text, const std::string& what)
{
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || !std::isfinite(value))
        throw UsageError(what + ": '" + text + "' is not a finite number");
    return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
    int base = 10;
    std::string digits = text;
    if (digits.size() > 2 && digits[0] == '0' && (digits[1] == 'x' || digits[1] == 'X')) {
        base = 16;
        digits = digits.substr(2);
    }
    const char* start = digits.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(start, &end, base);
    if (digits.empty() || end == start || *end != '\0' || errno == ERANGE)
        throw UsageError(what + ": '" + text + "' is not an integer");
    return value;
}

CommandLine::CommandLine(int argc, char** argv, const std::set<std::string>& options,
                         const std::set<std::string>& flags)
{
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--help" || argument == "-h") {
            help_ = true;
            continue;
        }
        if (argument.size() < 2 || argument.compare(0, 2, "--") != 0) {
            positional_.push_back(argument);
            continue;
        }
        if (flags.count(argument) != 0) {
            if (!flags_.insert(argument).second)
                throw UsageError("option " + argument + " given twice");
            continue;
        }
        if (options.count(argument) == 0)
            throw UsageError("unknown option " + argument);
        if (values_.count(argument) != 0)
            throw UsageError("option " + argument + " given twice");
        if (i + 1 >= argc)
            throw UsageError("option " + argument + " needs a value");

        // the value is taken as is, so a negative threshold is not read as an option
        values_[argument] = argv[++i];
    }
}

bool CommandLine::has(const std::string& option) const
{
    return values_.count(option) != 0;
}

std::string CommandLine::text(const std::string& option) const
{
    auto found = values_.find(option);
    if (found == values_.end())
        throw UsageError("option " + option + " is required");
    return found->second;
}

double CommandLine::number(const std::string& option) const
{
    return parse_number(text(option), option);
}

double CommandLine::number(const std::string& option, double fallback) const
{
    return has(option) ? number(option) : fallback;
}

long CommandLine::integer(const std::string& option) const
{
    return parse_integer(text(option), option);
}

long CommandLine::integer(const std::string& option, long fallback) const
{
    return has(option) ? integer(option) : fallback;
}

}
