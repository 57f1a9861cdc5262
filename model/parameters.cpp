#include "parameters.h"

#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <vector>

#include "error.h"
#include "noise.h"
#include "table.h"

namespace model {

namespace {

using meas::Error;

std::vector<std::string> split(std::string_view line)
{
    std::vector<std::string> words;
    std::istringstream stream{std::string(line)};
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

}  // namespace

Parameters parse_parameters(std::string_view text, const std::string& origin)
{
    Parameters parameters;
    parameters.origin = origin;

    std::map<std::string, std::function<void(const std::string&, const std::string&)>> keys;
    auto number = [&](double& field) {
        return [&field](const std::string& value, const std::string& where) {
            if (!meas::parse_number(value, field))
                throw Error(where + ": '" + value + "' is not a number");
        };
    };
    auto positive = [&](double& field) {
        return [&field](const std::string& value, const std::string& where) {
            if (!meas::parse_number(value, field) || !(field > 0))
                throw Error(where + ": '" + value + "' is not a positive number");
        };
    };
    keys["corner"] = [&](const std::string& value, const std::string&) { parameters.corner = value; };
    keys["vdd_v"] = positive(parameters.vdd);
    keys["temperature_c"] = number(parameters.temperature);
    keys["bias_settle_s"] = [&](const std::string& value, const std::string& where) {
        if (value == "none") {
            parameters.bias_starts = false;
            return;
        }
        if (!meas::parse_number(value, parameters.bias_settle) || parameters.bias_settle < 0)
            throw Error(where + ": '" + value + "' is neither a settling time nor 'none'");
    };
    keys["detector_offset_s"] = number(parameters.detector_offset);
    keys["detector_window_s"] = [&](const std::string& value, const std::string& where) {
        if (!meas::parse_number(value, parameters.detector_window) || parameters.detector_window < 0)
            throw Error(where + ": '" + value + "' is not a width");
    };
    keys["dco_dither_unit"] = positive(parameters.dither_unit);
    keys["dco_pushing_dc"] = number(parameters.pushing_dc);
    keys["dco_pushing_100mhz"] = number(parameters.pushing_100mhz);
    keys["dco_fit_error_pct"] = number(parameters.fit_error_pct);
    keys["dco_white_jitter_s"] = [&](const std::string& value, const std::string& where) {
        if (!meas::parse_number(value, parameters.white_jitter) || parameters.white_jitter < 0)
            throw Error(where + ": '" + value + "' is not an rms jitter");
    };
    keys["dco_flicker_l1mhz_dbc"] = number(parameters.flicker_l1mhz_dbc);

    // optional, so that a file without the header and bias processes still reads
    std::map<std::string, std::function<void(const std::string&, const std::string&)>> optional;
    optional["dco_header_fm_variances"] = [&](const std::string& value, const std::string& where) {
        std::vector<double> variances;
        std::istringstream items(value);
        for (std::string item; std::getline(items, item, ',');) {
            double variance = 0;
            if (!meas::parse_number(item, variance) || !(variance >= 0))
                throw Error(where + ": '" + item + "' is not a variance");
            variances.push_back(variance);
        }
        if (variances.size() != static_cast<std::size_t>(DcoNoise::corner_count) || value.back() == ',')
            throw Error(where + ": dco_header_fm_variances needs " + std::to_string(DcoNoise::corner_count) +
                        " variances separated by commas");
        parameters.header_fm_variances = variances;
    };

    std::map<std::string, int> seen;
    std::array<std::array<bool, fine_count>, band_count> have{};
    std::size_t line_number = 0;
    std::istringstream lines{std::string(text)};
    for (std::string line; std::getline(lines, line);) {
        ++line_number;
        std::string where = origin + " line " + std::to_string(line_number);
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto words = split(line);
        if (words.empty())
            continue;

        // period BAND FINE SECONDS
        if (words[0] == "period") {
            if (words.size() != 4)
                throw Error(where + ": a period line is 'period BAND FINE SECONDS'");
            double band = 0, fine = 0, seconds = 0;
            if (!meas::parse_number(words[1], band) || !meas::parse_number(words[2], fine) ||
                band != static_cast<int>(band) || fine != static_cast<int>(fine) || band < 0 ||
                band >= band_count || fine < 0 || fine >= fine_count)
                throw Error(where + ": band must be 0 to 31 and fine 0 to 63");
            if (!meas::parse_number(words[3], seconds) || !(seconds > 0))
                throw Error(where + ": period '" + words[3] + "' is not a positive number");
            auto b = static_cast<int>(band), f = static_cast<int>(fine);
            if (have[b][f])
                throw Error(where + ": period of band " + words[1] + " fine " + words[2] + " given twice");
            have[b][f] = true;
            parameters.period[b][f] = seconds;
            continue;
        }

        // key = value
        if (words.size() != 3 || words[1] != "=")
            throw Error(where + ": cannot read '" + line + "'");
        auto key = keys.find(words[0]);
        if (key == keys.end()) {
            key = optional.find(words[0]);
            if (key == optional.end())
                throw Error(where + ": unknown key '" + words[0] + "'");
        }
        if (seen[words[0]]++)
            throw Error(where + ": key '" + words[0] + "' given twice");
        key->second(words[2], where);
    }

    for (const auto& [name, parse] : keys)
        if (!seen.count(name))
            throw Error(origin + ": key '" + name + "' is missing");
    for (int band = 0; band < band_count; ++band)
        for (int fine = 0; fine < fine_count; ++fine)
            if (!have[band][fine])
                throw Error(origin + ": no period for band " + std::to_string(band) + " fine " + std::to_string(fine));
    return parameters;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot open " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        throw Error("cannot read " + path);
    return parse_parameters(text.str(), path);
}

}  // namespace model
