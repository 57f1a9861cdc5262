#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace meas {

// command-line options of the form --name value after one positional file
class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::vector<std::string>& required,
            const std::vector<std::string>& optional);

    const std::string& file() const { return file_; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    std::size_t count(const std::string& name, std::size_t fallback) const;

private:
    std::string file_;
    std::map<std::string, std::string> values_;
};

}  // namespace meas
