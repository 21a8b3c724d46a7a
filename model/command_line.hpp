#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace robslip {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);

class CommandLine {
public:
    CommandLine(int argc, char** argv, const std::set<std::string>& options,
                const std::set<std::string>& flags = {});

    bool help() const { return help_; }
    bool has(const std::string& option) const;
    bool flag(const std::string& name) const { return flags_.count(name) != 0; }
    std::string text(const std::string& option) const;
    double number(const std::string& option) const;
    double number(const std::string& option, double fallback) const;
    long integer(const std::string& option) const;
    long integer(const std::string& option, long fallback) const;
    const std::vector<std::string>& positional() const { return positional_; }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> positional_;
    std::set<std::string> flags_;
    bool help_ = false;
};

}
