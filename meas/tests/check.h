#pragma once

#include <string>
#include <vector>

#include "error.h"

namespace check {

int add(const char* name, void (*body)());
void expect(bool passed, const std::string& what, const char* file, int line);
void near(double actual, double expected, double tolerance, const char* what, const char* file, int line);

// a check that failed once and stays in as a listed miss: printed, never failing the run
void listed(bool passed, const std::string& what, const std::string& reason, const char* file, int line);

// command-line arguments after the program name
const std::vector<std::string>& arguments();

// a file under tests/cases/meas, removed at exit when every case passed
std::string case_file(const std::string& name);
void write_file(const std::string& path, const std::string& text);

}  // namespace check

#define TEST_CASE(name)                                              \
    static void name();                                              \
    static const int name##_registered = check::add(#name, name);    \
    static void name()

#define CHECK(condition) check::expect(static_cast<bool>(condition), #condition, __FILE__, __LINE__)

#define LISTED_MISS(condition, reason) check::listed(static_cast<bool>(condition), #condition, reason, __FILE__, __LINE__)

#define CHECK_NEAR(actual, expected, tolerance) \
    check::near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)

// the statement must throw meas::Error with the given text in its message
#define CHECK_FAILS(statement, text)                                                        \
    do {                                                                                    \
        std::string message_;                                                               \
        bool thrown_ = false;                                                               \
        try {                                                                               \
            statement;                                                                      \
        } catch (const meas::Error& error_) {                                               \
            thrown_ = true;                                                                 \
            message_ = error_.what();                                                       \
        }                                                                                   \
        check::expect(thrown_ && message_.find(text) != std::string::npos,                 \
                      std::string("fails with '") + (text) + "': " #statement +             \
                          (thrown_ ? " (got '" + message_ + "')" : " (did not fail)"),      \
                      __FILE__, __LINE__);                                                  \
    } while (0)
