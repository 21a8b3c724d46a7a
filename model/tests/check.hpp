#pragma once

#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const std::string& message, const char* file, int line);

struct Registrar {
    Registrar(const char* name, void (*body)());
};

class TemporaryFolder {
public:
    TemporaryFolder();
    ~TemporaryFolder();
    TemporaryFolder(const TemporaryFolder&) = delete;
    TemporaryFolder& operator=(const TemporaryFolder&) = delete;

    std::string path(const std::string& name) const { return folder_ + "/" + name; }
    void write(const std::string& name, const std::string& text) const;

private:
    std::string folder_;
};

struct ToolRun {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, std::string> figures;

    double figure(const std::string& name) const;
};

// the tools folder comes from the runner's command line
ToolRun run_tool(const TemporaryFolder& folder, const std::string& tool,
                 const std::vector<std::string>& arguments);

}

#define TEST_CASE(name)                                          \
    static void name();                                          \
    static const check::Registrar name##_registrar(#name, name); \
    static void name()

#define CHECK(condition)                                            \
    do {                                                            \
        if (!(condition))                                           \
            check::fail("CHECK(" #condition ")", __FILE__, __LINE__); \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                            \
    do {                                                                                   \
        double check_actual = (actual);                                                    \
        double check_expected = (expected);                                                \
        if (!(std::fabs(check_actual - check_expected) <= (tolerance))) {                  \
            std::ostringstream check_message;                                              \
            check_message.precision(10);                                                   \
            check_message << #actual << " = " << check_actual << ", expected "             \
                          << check_expected << " within " << (tolerance);                  \
            check::fail(check_message.str(), __FILE__, __LINE__);                          \
        }                                                                                  \
    } while (0)

#define CHECK_THROWS(expression)                                                  \
    do {                                                                          \
        bool check_thrown = false;                                                \
        try {                                                                     \
            (void)(expression);                                                   \
        } catch (const std::exception&) {                                         \
            check_thrown = true;                                                  \
        }                                                                         \
        if (!check_thrown)                                                        \
            check::fail("no exception from " #expression, __FILE__, __LINE__);    \
    } while (0)
