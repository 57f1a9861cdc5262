#pragma once

#include <cstddef>
#include <vector>

namespace model {

// vdd + peak sin(2 pi hz (t - start)) from start, vdd before it
struct Ripple {
    double vdd = 0;
    double peak = 0;
    double hz = 0;
    double start = 0;

    // supply change over vdd
    double relative(double time) const;
};

// div2, delay line and trunk as one insertion delay at the nominal supply, and the relative change of that
// delay for a relative change of vdd (negative when a higher supply speeds the spine)
struct Spine {
    double delay = 0;
    double sensitivity = 0;
};

// an end's delay and sensitivity from its insertion delays at vdd (1 - step) and vdd (1 + step)
Spine spine_from(double low, double high, double step);

// spine-end edge of a div2 edge, with vdd read at the middle of the edge's flight
double spine_end(double edge, const Spine& spine, const Ripple& ripple);

// time interval error against an ideal clock of the mean period, both fitted to the edges by least squares
std::vector<double> ripple_tie(const std::vector<double>& edges);

// the time interval error averaged over whole modulation periods of span edges, one value an edge of the
// period, which keeps what is coherent with the modulation
std::vector<double> coherent_tie(const std::vector<double>& tie, std::size_t span);

double peak_to_peak(const std::vector<double>& values);

}  // namespace model
