#include "summary.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

namespace liftick {

namespace {

constexpr double usable_low = 304.7e6;
constexpr double usable_high = 320.3e6;
constexpr double reset_time = 100e-9;
constexpr double enable_time = 200e-9;
constexpr double lock_timeout = 60e-6;
constexpr double settle_time = 4e-6;
constexpr double average_time = 1e-6;
constexpr double loss_time = 2e-6;
constexpr double relock_timeout = 20e-6;
constexpr double drift_time = 20e-6;
constexpr int drift_steps = 200;

bool locked(const Chip& chip) { return chip.lock(); }

// vctl averaged over the last microsecond of a settling span; held goes false, and the run stops,
// where lock drops
double settle(Chip& chip, double span, bool& held)
{
    double start = chip.time();
    held = !chip.run_until([](const Chip& c) { return !c.lock(); }, start + span - average_time);
    double sum = 0;
    int samples = 0;
    for (double t = chip.time(); held && t < start + span; t += 10e-9) {
        chip.run_until(t);
        held = chip.lock();
        sum += chip.vctl();
        ++samples;
    }
    return held ? sum / samples : chip.vctl();
}

void cold_start(Chip& chip, double reference, const std::string& what)
{
    chip.set_reference(reference);
    chip.set_reset(true);
    chip.run_until(reset_time);
    chip.set_reset(false);
    chip.run_until(enable_time);
    chip.set_enable(true);
    if (!chip.run_until(locked, enable_time + lock_timeout))
        throw Error(what + ": no lock within " + std::to_string(lock_timeout * 1e6) + " us of en");
}

// band tables part way from one temperature to another, on the points of both
Parameters blend(const Parameters& from, const Parameters& to, double share)
{
    Parameters result = from;
    for (int code = 0; code < band_count; ++code) {
        Table table;
        std::vector<double> points;
        for (const auto& p : from.band[code].points())
            points.push_back(p[0]);
        for (const auto& p : to.band[code].points())
            points.push_back(p[0]);
        std::sort(points.begin(), points.end());
        points.erase(std::unique(points.begin(), points.end()), points.end());
        for (double v : points)
            table.add(v, (1 - share) * from.band[code](v) + share * to.band[code](v));
        result.band[code] = table;
    }
    result.vmid = (1 - share) * from.vmid + share * to.vmid;
    return result;
}

}

ReferenceRun lock_run(const Parameters& parameters, double reference)
{
    ReferenceRun run;
    run.reference = reference;
    std::string what = "reference " + std::to_string(reference * 1e-6) + " MHz";
    Chip chip(parameters);
    cold_start(chip, reference, what);
    run.coldstart = chip.time() - enable_time;
    run.band = chip.band();

    bool held = false;
    run.vctl = settle(chip, settle_time, held);
    if (!held)
        throw Error(what + ": lock dropped while settling");

    chip.stop_reference();
    chip.run_until(chip.time() + loss_time);
    int band = chip.band();
    chip.start_reference();
    double back = chip.time();
    bool searched = false;
    auto relocked = [&searched](const Chip& c) {
        searched = searched || c.preset();
        return c.lock();
    };
    if (!chip.run_until(relocked, back + relock_timeout))
        throw Error(what + ": no relock within " + std::to_string(relock_timeout * 1e6) + " us");
    run.relock = chip.time() - back;
    if (searched)
        throw Error(what + ": the logic searched again through the relock");
    if (chip.band() != band)
        throw Error(what + ": the band moved from " + std::to_string(band) + " to " + std::to_string(chip.band())
                    + " through the relock");
    return run;
}

double drift_run(const Parameters& parameters, double reference, double from, double to)
{
    std::string what = "reference " + std::to_string(reference * 1e-6) + " MHz from " + std::to_string(from)
                       + " to " + std::to_string(to) + " C";
    Parameters start = parameters.at_temperature(from);
    Parameters end = parameters.at_temperature(to);
    Chip chip(start);
    cold_start(chip, reference, what);
    bool held = false;
    settle(chip, settle_time, held);
    int band = chip.band();
    auto lost = [band](const Chip& c) { return !c.lock() || c.band() != band; };

    // the tables move in small steps that the loop tracks; codes stay as the search left them
    double step = drift_time / drift_steps;
    bool kept = held;
    for (int i = 1; i <= drift_steps && kept; ++i) {
        chip.set_tables(blend(start, end, static_cast<double>(i) / drift_steps));
        kept = !chip.run_until(lost, chip.time() + step);
    }
    double vctl = 0;
    if (kept)
        vctl = settle(chip, settle_time, kept);
    if (kept && chip.band() == band)
        return vctl;

    // out of the loop's reach: the voltage that the held band needs, from the tables
    double needed = tuning_voltage(end, band, reference * parameters.divide);
    std::cerr << what << ": lock lost at " << chip.time() * 1e6 << " us with vctl " << chip.vctl()
              << " V; band " << band << " needs " << needed << " V, taken as the drift figure\n";
    return needed;
}

int search_band(const Parameters& parameters, double reference)
{
    Chip chip(parameters);
    cold_start(chip, reference, "reference " + std::to_string(reference * 1e-6) + " MHz");
    return chip.band();
}

std::vector<double> flip_references(const Parameters& parameters, double low, double high)
{
    // the search's last window counts 1,024 at lock; its flip lies within a count of the tables' boundary
    constexpr double count = 1.0 / 1024;
    std::vector<double> centres;
    for (int code = 0; code < band_count; ++code)
        centres.push_back(parameters.frequency(code, parameters.vmid));
    std::sort(centres.begin(), centres.end());

    std::vector<double> references;
    for (std::size_t i = 0; i + 1 < centres.size(); ++i) {
        double boundary = 0.5 * (centres[i] + centres[i + 1]) / parameters.divide;
        double below = boundary * (1 - 3 * count);
        double above = boundary * (1 + 3 * count);
        if (above < low || below > high)
            continue;
        int band_below = search_band(parameters, below);
        if (search_band(parameters, above) == band_below) {
            std::cerr << "no flip of the search within 3 counts of " << boundary * 1e-6 << " MHz\n";
            continue;
        }
        for (int step = 0; step < 16; ++step) {
            double middle = 0.5 * (below + above);
            (search_band(parameters, middle) == band_below ? below : above) = middle;
        }
        for (double reference : {below, above})
            if (reference >= low && reference <= high)
                references.push_back(reference);
    }
    return references;
}

Summary summary(const Parameters& parameters)
{
    Summary result;
    std::vector<double> references = lock_references(parameters, usable_low, usable_high);
    for (double reference : flip_references(parameters, usable_low, usable_high))
        references.push_back(reference);
    std::sort(references.begin(), references.end());
    if (parameters.band_at.size() < 2)
        throw Error("the drift needs band_at tables at two temperatures");
    double cold = parameters.band_at.begin()->first;
    double hot = parameters.band_at.rbegin()->first;

    std::vector<double> coldstarts;
    std::vector<double> relocks;
    std::vector<double> locks;
    std::vector<double> drifts;
    std::vector<double> bandwidths;
    std::vector<double> peakings;
    for (double reference : references) {
        ReferenceRun run = lock_run(parameters, reference);
        LoopFigures figures = loop_figures(linear_loop(parameters, run.band, run.vctl));
        bandwidths.push_back(figures.bandwidth);
        peakings.push_back(figures.peaking);
        coldstarts.push_back(run.coldstart);
        relocks.push_back(run.relock);
        locks.push_back(run.vctl);
        drifts.push_back(drift_run(parameters, reference, cold, hot));
        drifts.push_back(drift_run(parameters, reference, hot, cold));
        std::cerr << "reference " << reference * 1e-6 << " MHz: band " << run.band << ", vctl " << run.vctl
                  << " V, cold start " << run.coldstart * 1e6 << " us, relock " << run.relock * 1e6
                  << " us, drift " << drifts[drifts.size() - 2] << " and " << drifts.back() << " V\n";
    }
    result.references = references.size();
    result.coldstart = extremes(coldstarts)[1];
    result.relock = extremes(relocks)[1];
    result.lock = extremes(locks);
    result.drift = extremes(drifts);
    auto spread = extremes(bandwidths);
    std::cerr << "over the references' lock points: bandwidth " << spread[0] * 1e-6 << " to " << spread[1] * 1e-6
              << " MHz, peaking up to " << extremes(peakings)[1] << " dB\n";

    ReferenceRun nominal = lock_run(parameters, parameters.reference);
    result.linear = linear_loop(parameters, nominal.band, nominal.vctl);
    result.figures = loop_figures(result.linear);
    result.jitter = jitter(parameters, result.linear);
    result.band = nominal.band;
    result.vctl = nominal.vctl;
    return result;
}

}
