#include "check.h"
#include "edges.h"
#include "synthetic.h"

using meas::crossings;
using meas::Edge;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

}  // namespace

TEST_CASE(rising_falling_and_either)
{
    auto wave = synthetic::clock({1 * ns, 2 * ns, 3 * ns, 4.5 * ns, 5 * ns}, 6 * ns);
    auto rises = crossings(wave.time, wave.value, synthetic::middle, Edge::rise);
    auto falls = crossings(wave.time, wave.value, synthetic::middle, Edge::fall);
    auto both = crossings(wave.time, wave.value, synthetic::middle, Edge::either);

    CHECK(rises.size() == 3);
    CHECK(falls.size() == 2);
    CHECK(both.size() == 5);
    if (rises.size() == 3 && falls.size() == 2 && both.size() == 5) {
        CHECK_NEAR(rises[0], 1 * ns, 1e-21);
        CHECK_NEAR(rises[1], 3 * ns, 1e-21);
        CHECK_NEAR(rises[2], 5 * ns, 1e-21);
        CHECK_NEAR(falls[0], 2 * ns, 1e-21);
        CHECK_NEAR(falls[1], 4.5 * ns, 1e-21);
        CHECK_NEAR(both[1], 2 * ns, 1e-21);
        CHECK_NEAR(both[3], 4.5 * ns, 1e-21);
    }
}

TEST_CASE(interpolates_between_samples)
{
    // 20 ps ramps: at three quarters of the swing a rise is 5 ps late and a fall 5 ps early
    auto wave = synthetic::clock({1 * ns, 2 * ns}, 3 * ns, 20 * ps);
    double level = 0.75 * synthetic::high;
    auto rises = crossings(wave.time, wave.value, level, Edge::rise);
    auto falls = crossings(wave.time, wave.value, level, Edge::fall);
    CHECK(rises.size() == 1 && falls.size() == 1);
    if (rises.size() == 1 && falls.size() == 1) {
        CHECK_NEAR(rises[0], 1 * ns + 5 * ps, 1e-20);
        CHECK_NEAR(falls[0], 2 * ns - 5 * ps, 1e-20);
    }
}

TEST_CASE(window_is_inclusive)
{
    auto wave = synthetic::clock({1 * ns, 2 * ns, 3 * ns, 4 * ns, 5 * ns, 6 * ns}, 7 * ns);
    meas::Window window;
    window.from = 3 * ns;
    window.to = 5 * ns;
    auto rises = crossings(wave.time, wave.value, synthetic::middle, Edge::rise, window);
    CHECK(rises.size() == 2);
    if (rises.size() == 2) {
        CHECK_NEAR(rises[0], 3 * ns, 1e-21);
        CHECK_NEAR(rises[1], 5 * ns, 1e-21);
    }
    window.from = 3.1 * ns;
    CHECK(crossings(wave.time, wave.value, synthetic::middle, Edge::rise, window).size() == 1);
}

TEST_CASE(touching_the_level_is_no_edge)
{
    std::vector<double> time{0, 1, 2, 3, 4};
    CHECK(crossings(time, {0.0, 0.35, 0.0, 0.35, 0.1}, 0.35, Edge::either).empty());

    auto through = crossings(time, {0.0, 0.35, 0.35, 0.7, 0.7}, 0.35, Edge::either);
    CHECK(through.size() == 1);
    if (through.size() == 1)
        CHECK_NEAR(through[0], 2.0, 1e-15);

    // the start is on neither side until the signal leaves the level
    CHECK(crossings(time, {0.35, 0.35, 0.7, 0.7, 0.7}, 0.35, Edge::rise).empty());
}

TEST_CASE(edge_names)
{
    CHECK(meas::parse_edge("rise") == Edge::rise);
    CHECK(meas::parse_edge("fall") == Edge::fall);
    CHECK(meas::parse_edge("either") == Edge::either);
    CHECK_FAILS(meas::parse_edge("rising"), "rise, fall or either");
}

TEST_CASE(count_is_half_open)
{
    std::vector<double> edges{1, 2, 3, 4};
    CHECK(meas::count_between(edges, 1, 3) == 2);
    CHECK(meas::count_between(edges, 1.5, 4.5) == 3);
    CHECK(meas::count_between(edges, 4.5, 9) == 0);
}

TEST_CASE(mismatched_lengths_fail)
{
    CHECK_FAILS(crossings({0, 1, 2}, {0, 1}, 0.5, Edge::rise), "differ in length");
}
