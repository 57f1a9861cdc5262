#pragma once

#include <map>
#include <string>
#include <string_view>
#include <vector>

#include "error.h"

namespace meas {

// a waveform written by ngspice wrdata under wr_singlescale and wr_vecnames
struct Table {
    std::string origin;
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// wanted lists the columns to keep (all when empty); a name without
// parentheses also matches its node voltage, so "out" finds "v(out)"
Table parse_table(std::string_view text, const std::string& origin,
                  const std::vector<std::string>& wanted = {});
Table read_table(const std::string& path, const std::vector<std::string>& wanted = {});

// a finite plain float, with no SPICE scale suffix
bool parse_number(std::string_view text, double& value);

}  // namespace meas
