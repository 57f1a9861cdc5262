#include "cases.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cases {

std::string text(const std::string& name)
{
    std::string path = std::string(MODEL_LOGIC_CASES) + "/" + name + ".params";
    std::ifstream stream(path);
    if (!stream)
        throw std::runtime_error("cannot open " + path + " (written by model/make_cases.py)");
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

model::Parameters parameters(const std::string& name)
{
    return model::parse_parameters(text(name), name);
}

std::string replaced(const std::string& text, const std::string& prefix, const std::string& line)
{
    std::istringstream lines(text);
    std::string result;
    for (std::string current; std::getline(lines, current);) {
        if (current.compare(0, prefix.size(), prefix) == 0) {
            if (!line.empty())
                result += line + "\n";
            continue;
        }
        result += current + "\n";
    }
    return result;
}

std::string without(const std::string& text, const std::string& prefix)
{
    return replaced(text, prefix, "");
}

}  // namespace cases
