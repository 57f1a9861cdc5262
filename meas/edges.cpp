#include "edges.h"

#include <algorithm>

#include "error.h"

namespace meas {

Edge parse_edge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    if (text == "either")
        return Edge::either;
    throw Error("edge must be rise, fall or either, not '" + text + "'");
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, const Window& window)
{
    if (time.size() != value.size())
        throw Error("time and value differ in length");

    std::vector<double> found;
    int side = 0;
    for (std::size_t index = 0; index < time.size(); ++index) {
        int now = value[index] > level ? 1 : value[index] < level ? -1 : side;
        if (side != 0 && now != side) {
            bool rising = now > 0;
            double t0 = time[index - 1], v0 = value[index - 1];
            double t = t0 + (level - v0) * (time[index] - t0) / (value[index] - v0);
            bool wanted = edge == Edge::either || (edge == Edge::rise) == rising;
            if (wanted && window.contains(t))
                found.push_back(t);
        }
        side = now;
    }
    return found;
}

std::size_t count_between(const std::vector<double>& edges, double start, double end)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), start);
    auto last = std::lower_bound(edges.begin(), edges.end(), end);
    return last > first ? static_cast<std::size_t>(last - first) : 0;
}

}  // namespace meas
