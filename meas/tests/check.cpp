#include "check.h"

#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>

namespace check {

namespace {

struct Case {
    const char* name;
    void (*body)();
};

std::vector<Case>& cases()
{
    static std::vector<Case> list;
    return list;
}

std::vector<std::string>& files()
{
    static std::vector<std::string> list;
    return list;
}

std::vector<std::string> arguments_;
std::vector<std::string> failures;
std::vector<std::string> misses;

}  // namespace

int add(const char* name, void (*body)())
{
    cases().push_back({name, body});
    return static_cast<int>(cases().size());
}

void expect(bool passed, const std::string& what, const char* file, int line)
{
    if (passed)
        return;
    failures.push_back(std::string(file) + ":" + std::to_string(line) + ": " + what);
}

void listed(bool passed, const std::string& what, const std::string& reason, const char* file, int line)
{
    std::string place = std::string(file) + ":" + std::to_string(line) + ": " + what;
    misses.push_back((passed ? "listed miss now holds, take it off the list: " : "listed miss: ") + place + " (" +
                     reason + ")");
}

void near(double actual, double expected, double tolerance, const char* what, const char* file, int line)
{
    if (std::fabs(actual - expected) <= tolerance)
        return;
    char text[256];
    std::snprintf(text, sizeof text, "%s = %.12g, expected %.12g within %.3g", what, actual, expected, tolerance);
    expect(false, text, file, line);
}

const std::vector<std::string>& arguments()
{
    return arguments_;
}

std::string case_file(const std::string& name)
{
    std::filesystem::create_directories(MEAS_CASE_DIR);
    std::string path = std::string(MEAS_CASE_DIR) + "/" + name;
    files().push_back(path);
    return path;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary);
    stream << text;
    if (!stream)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace check

int main(int argc, char** argv)
{
    check::arguments_.assign(argv + 1, argv + argc);

    int passed = 0, failed = 0;
    for (const auto& test : check::cases()) {
        check::failures.clear();
        check::misses.clear();
        try {
            test.body();
        } catch (const std::exception& error) {
            check::failures.push_back(std::string("unexpected exception: ") + error.what());
        }
        bool ok = check::failures.empty();
        std::printf("%s %s\n", ok ? "ok  " : "FAIL", test.name);
        for (const auto& failure : check::failures)
            std::printf("    %s\n", failure.c_str());
        for (const auto& miss : check::misses)
            std::printf("    %s\n", miss.c_str());
        (ok ? passed : failed) += 1;
    }

    if (failed == 0)
        for (const auto& path : check::files())
            std::filesystem::remove(path);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
