#pragma once

#include <string>

#include "parameters.h"

namespace cases {

// text of a parameter file written by model/make_cases.py
std::string text(const std::string& name);
model::Parameters parameters(const std::string& name);

// the text with every line that starts with the prefix removed or replaced
std::string without(const std::string& text, const std::string& prefix);
std::string replaced(const std::string& text, const std::string& prefix, const std::string& line);

}  // namespace cases
