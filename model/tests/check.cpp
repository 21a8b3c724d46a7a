#include "check.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sys/wait.h>

namespace check {

namespace {

struct Case {
    const char* name;
    void (*body)();
};

std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

std::string tools_folder;

std::string read_text(const std::string& path)
{
    std::ifstream input(path, std::ios::binary);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string shell_quoted(const std::string& text)
{
    std::string result = "'";
    for (char character : text) {
        if (character == '\'')
            result += "'\\''";
        else
            result += character;
    }
    return result + "'";
}

}

void fail(const std::string& message, const char* file, int line)
{
    throw Failure(std::string(file) + ":" + std::to_string(line) + ": " + message);
}

Registrar::Registrar(const char* name, void (*body)())
{
    registry().push_back({name, body});
}

TemporaryFolder::TemporaryFolder()
{
    const char* base = std::getenv("TMPDIR");
    std::string pattern = std::string(base && *base ? base : "/tmp") + "/robslip_model.XXXXXX";
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data()))
        throw std::runtime_error("cannot make a temporary folder");
    folder_ = buffer.data();
}

TemporaryFolder::~TemporaryFolder()
{
    std::error_code ignored;
    std::filesystem::remove_all(folder_, ignored);
}

void TemporaryFolder::write(const std::string& name, const std::string& text) const
{
    std::ofstream output(path(name), std::ios::binary);
    output << text;
    if (!output)
        throw std::runtime_error("cannot write " + path(name));
}

double ToolRun::figure(const std::string& name) const
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw Failure("figure " + name + " not printed; stdout was:\n" + out + "stderr was:\n" + err);
    return std::stod(found->second);
}

ToolRun run_tool(const TemporaryFolder& folder, const std::string& tool,
                 const std::vector<std::string>& arguments)
{
    if (tools_folder.empty())
        throw Failure("no tools folder given to the test runner");
    std::string program = tools_folder + "/" + tool;
    if (!std::filesystem::exists(program))
        throw Failure(program + " is not built");

    std::string command = shell_quoted(program);
    for (const auto& argument : arguments)
        command += " " + shell_quoted(argument);
    std::string out_path = folder.path(tool + ".out");
    std::string err_path = folder.path(tool + ".err");
    command += " >" + shell_quoted(out_path) + " 2>" + shell_quoted(err_path) + " </dev/null";

    ToolRun run;
    int status = std::system(command.c_str());
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.out = read_text(out_path);
    run.err = read_text(err_path);

    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        if (equals != std::string::npos)
            run.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return run;
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        check::tools_folder = std::filesystem::absolute(argv[1]).string();

    int passed = 0;
    int failed = 0;
    for (const auto& test : check::registry()) {
        try {
            test.body();
            ++passed;
            std::cout << "ok   " << test.name << "\n";
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << test.name << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
