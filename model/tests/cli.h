#pragma once

#include <sys/wait.h>

#include <cstdio>
#include <map>
#include <sstream>
#include <string>

#include "check.h"

namespace cli {

struct Result {
    int status = -1;
    std::map<std::string, double> figures;
};

// the program under test is the first argument; stderr is dropped
inline Result run(const std::string& arguments)
{
    Result result;
    std::string command = check::arguments().at(0) + " " + arguments + " 2>/dev/null";
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (words >> name >> equals >> value && equals == "=")
            result.figures[name] = value;
    }
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

}  // namespace cli
