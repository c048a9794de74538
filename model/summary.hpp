#pragma once

#include "model.hpp"

namespace liftick {

struct ReferenceRun {
    double reference = 0;
    int band = 0;
    double coldstart = 0;  // s, en to the lock flag
    double vctl = 0;       // V, settled at lock
    double relock = 0;     // s, the reference's return to the lock flag after a 2 us loss
};

struct Summary {
    std::size_t references = 0;
    double coldstart = 0;
    double relock = 0;
    std::array<double, 2> lock{};
    std::array<double, 2> drift{};
    int band = 0;
    double vctl = 0;
    LinearLoop linear;
    LoopFigures figures;
    Jitter jitter;
};

// cold start, settling and relock at one reference, through the logic's own band search
ReferenceRun lock_run(const Parameters& parameters, double reference);
// the search at one temperature, the tables moved to the other with codes held, settled vctl
double drift_run(const Parameters& parameters, double reference, double from, double to);
// the band that the logic's search picks from a cold start
int search_band(const Parameters& parameters, double reference);
// references either side of the point where the search flips between neighbouring bands, found by
// bisection from the tables' boundaries, within 1e-5 of a count
std::vector<double> flip_references(const Parameters& parameters, double low, double high);
Summary summary(const Parameters& parameters);

}
