#include "table.h"

#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>

namespace meas {

namespace {

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

std::vector<std::string_view> split(std::string_view line)
{
    std::vector<std::string_view> tokens;
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && is_space(line[position]))
            ++position;
        std::size_t start = position;
        while (position < line.size() && !is_space(line[position]))
            ++position;
        if (position > start)
            tokens.push_back(line.substr(start, position - start));
    }
    return tokens;
}

std::size_t find_column(const std::vector<std::string_view>& names, const std::string& wanted,
                        const std::string& origin)
{
    auto search = [&](const std::string& name) {
        std::vector<std::size_t> hits;
        for (std::size_t index = 1; index < names.size(); ++index)
            if (names[index] == name)
                hits.push_back(index);
        if (hits.size() > 1)
            throw Error(origin + ": column '" + name + "' appears more than once");
        return hits.empty() ? std::size_t{0} : hits.front();
    };

    std::size_t index = search(wanted);
    if (index == 0 && wanted.find('(') == std::string::npos)
        index = search("v(" + wanted + ")");
    if (index == 0) {
        std::string known;
        for (std::size_t other = 1; other < names.size(); ++other)
            known += (other > 1 ? ", " : "") + std::string(names[other]);
        throw Error(origin + ": no column '" + wanted + "' (columns: " + known + ")");
    }
    return index;
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = columns.find(name);
    if (found == columns.end())
        throw Error(origin + ": column '" + name + "' was not read");
    return found->second;
}

bool parse_number(std::string_view text, double& value)
{
    // from_chars takes no plus sign
    if (!text.empty() && text.front() == '+') {
        text.remove_prefix(1);
        if (!text.empty() && text.front() == '-')
            return false;
    }
    auto [end, status] = std::from_chars(text.data(), text.data() + text.size(), value);
    return status == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

Table parse_table(std::string_view text, const std::string& origin, const std::vector<std::string>& wanted)
{
    Table table;
    table.origin = origin;

    std::vector<std::string_view> names;
    std::vector<std::pair<std::vector<double>*, std::size_t>> kept;
    std::vector<double> row;
    std::size_t line_number = 0;
    std::size_t position = 0;

    while (position < text.size()) {
        std::size_t end = text.find('\n', position);
        if (end == std::string_view::npos)
            end = text.size();
        std::string_view line = text.substr(position, end - position);
        position = end + 1;
        ++line_number;

        auto tokens = split(line);
        if (tokens.empty())
            continue;
        std::string where = origin + " line " + std::to_string(line_number);

        // header
        if (names.empty()) {
            names = tokens;
            if (names.front() != "time")
                throw Error(where + ": first column is '" + std::string(names.front()) +
                            "', not 'time' (write the table with wr_singlescale and wr_vecnames)");
            std::vector<std::string> chosen = wanted;
            if (chosen.empty())
                chosen.assign(names.begin() + 1, names.end());
            for (const auto& name : chosen) {
                std::size_t index = find_column(names, name, origin);
                if (table.columns.count(name) == 0)
                    kept.emplace_back(&table.columns[name], index);
            }
            continue;
        }

        // data row
        if (tokens.size() != names.size())
            throw Error(where + ": " + std::to_string(tokens.size()) + " values, expected " +
                        std::to_string(names.size()));
        row.resize(tokens.size());
        for (std::size_t index = 0; index < tokens.size(); ++index)
            if (!parse_number(tokens[index], row[index]))
                throw Error(where + ": '" + std::string(tokens[index]) + "' is not a number");
        if (!table.time.empty() && row[0] < table.time.back())
            throw Error(where + ": time " + to_text(row[0]) + " goes back");

        // ngspice repeats a time point at breakpoints: the later row holds
        if (!table.time.empty() && row[0] == table.time.back()) {
            for (const auto& [column, index] : kept)
                column->back() = row[index];
            continue;
        }
        table.time.push_back(row[0]);
        for (const auto& [column, index] : kept)
            column->push_back(row[index]);
    }

    if (names.empty())
        throw Error(origin + ": empty file");
    if (table.time.empty())
        throw Error(origin + ": no data rows");
    return table;
}

Table read_table(const std::string& path, const std::vector<std::string>& wanted)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error("cannot open " + path + (std::filesystem::exists(path, status) ? ": not a file" : ""));
    std::ifstream stream(path, std::ios::binary | std::ios::ate);
    if (!stream)
        throw Error("cannot open " + path);
    auto size = stream.tellg();
    if (size < 0)
        throw Error("cannot read " + path);
    std::string text(static_cast<std::size_t>(size), '\0');
    stream.seekg(0);
    if (!stream.read(text.data(), size))
        throw Error("cannot read " + path);
    return parse_table(text, path, wanted);
}

}  // namespace meas
