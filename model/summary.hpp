#pragma once

#include "model.hpp"

#include <set>

namespace liftick {

// every figure of a reference, failures too: a cold start that never holds lock reads the lock
// time-out, a relock that never holds, searches again or moves the band reads the relock time-out.
// A lock flag that drops within the settling span fails the reference too, with the time to the
// first one that holds
struct ReferenceRun {
    double reference = 0;
    int band = 0;
    double coldstart = 0;  // s, en to a lock flag that holds through the settling span
    double vctl = 0;       // V, settled at lock, or the last vctl where the cold start failed
    double relock = 0;     // s, the reference's return to a lock flag that holds
    bool held = false;     // the cold start's lock held through the settling span
    bool relocked = false;
    int drops = 0;         // lock flags that dropped within the settling span
    std::string failure;   // empty where both runs held their first lock flag
};

// one reference's runs: the cold start and relock, then the drift from cold to hot and from hot to
// cold, each with whether its start held lock
struct ReferenceFigures {
    ReferenceRun run;
    std::array<double, 2> drift{};
    std::array<bool, 2> drift_held{};
};

struct Summary {
    std::size_t references = 0;
    std::set<double> failed;  // references whose cold start, relock or drift start did not hold
    double coldstart = 0;
    double relock = 0;
    std::array<double, 2> lock{};
    std::array<double, 2> drift{};
    int band = 0;
    double vctl = 0;
    bool nominal_held = false;
    bool has_noise = false;
    LinearLoop linear;
    LoopFigures figures;
    Jitter jitter;
};

// the figures where a run never holds lock
constexpr double lock_timeout = 60e-6;
constexpr double relock_timeout = 20e-6;
constexpr double settle_time = 4e-6;

// cold start, settling and relock at one reference, through the logic's own band search
ReferenceRun lock_run(const Parameters& parameters, double reference);
// the search at one temperature, the tables moved to the other with codes held, settled vctl; held
// goes false where the start's lock never holds
double drift_run(const Parameters& parameters, double reference, double from, double to, bool& held);
double drift_run(const Parameters& parameters, double reference, double from, double to);
// the band that the logic's search picks from a cold start, at its first lock flag; -1 where no
// lock flag comes within the time-out
int search_band(const Parameters& parameters, double reference);
// references either side of the point where the search flips between neighbouring bands, found by
// bisection from the tables' boundaries, within 1e-5 of a count. A reference whose search never
// ends is returned too, so that its cold start is run and counted
std::vector<double> flip_references(const Parameters& parameters, double low, double high);
// the figures over the references: the longest cold start and relock, the spread of the lock points
// that held (of the last vctl where none held) and of the drift, and the references that failed
Summary gather(const std::vector<ReferenceFigures>& references);
Summary summary(const Parameters& parameters);

}
