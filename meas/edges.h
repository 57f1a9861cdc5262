#pragma once

#include <limits>
#include <string>
#include <vector>

namespace meas {

enum class Edge { rise, fall, either };

Edge parse_edge(const std::string& text);

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double time) const { return time >= from && time <= to; }
};

// threshold crossings, interpolated linearly between samples. a sample lying
// exactly on the level keeps the side it came from, so a signal that only
// touches the level makes no edge.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, const Window& window = {});

// number of edges in [start, end)
std::size_t count_between(const std::vector<double>& edges, double start, double end);

}  // namespace meas
