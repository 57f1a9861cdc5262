#pragma once

#include <sstream>
#include <stdexcept>
#include <string>

namespace meas {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline std::string to_text(double value)
{
    std::ostringstream text;
    text.precision(9);
    text << value;
    return text.str();
}

}  // namespace meas
