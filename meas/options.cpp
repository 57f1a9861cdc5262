#include "options.h"

#include <algorithm>
#include <charconv>

#include "error.h"
#include "table.h"

namespace meas {

Options::Options(const std::vector<std::string>& arguments, const std::vector<std::string>& required,
                 const std::vector<std::string>& optional)
{
    auto known = [&](const std::string& name) {
        return std::find(required.begin(), required.end(), name) != required.end() ||
               std::find(optional.begin(), optional.end(), name) != optional.end();
    };

    bool have_file = false;
    for (std::size_t index = 0; index < arguments.size(); ++index) {
        const std::string& argument = arguments[index];
        if (argument.size() > 2 && argument.compare(0, 2, "--") == 0) {
            std::string name = argument.substr(2);
            if (!known(name))
                throw Error("unknown option " + argument);
            if (index + 1 >= arguments.size() || arguments[index + 1].compare(0, 2, "--") == 0)
                throw Error("option " + argument + " needs a value");
            if (!values_.emplace(name, arguments[++index]).second)
                throw Error("option " + argument + " given twice");
        } else if (argument.size() > 1 && argument[0] == '-') {
            throw Error("unknown option " + argument);
        } else if (have_file) {
            throw Error("unexpected argument '" + argument + "' after file " + file_);
        } else {
            file_ = argument;
            have_file = true;
        }
    }

    if (!have_file || file_.empty())
        throw Error("no waveform file given");
    for (const auto& name : required)
        if (!has(name))
            throw Error("option --" + name + " is required");
}

const std::string& Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error("option --" + name + " is required");
    return found->second;
}

double Options::number(const std::string& name) const
{
    double value = 0;
    if (!parse_number(text(name), value))
        throw Error("option --" + name + " needs a plain number, not '" + text(name) + "'");
    return value;
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

std::size_t Options::count(const std::string& name, std::size_t fallback) const
{
    if (!has(name))
        return fallback;
    const std::string& value = text(name);
    std::size_t result = 0;
    auto [end, status] = std::from_chars(value.data(), value.data() + value.size(), result);
    if (status != std::errc() || end != value.data() + value.size() || result == 0)
        throw Error("option --" + name + " needs a positive whole number, not '" + value + "'");
    return result;
}

}  // namespace meas
