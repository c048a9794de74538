#include "summary.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace liftick {

namespace {

constexpr double usable_low = 304.7e6;
constexpr double usable_high = 320.3e6;
constexpr double reset_time = 100e-9;
constexpr double enable_time = 200e-9;
constexpr double average_time = 1e-6;
constexpr double loss_time = 2e-6;
constexpr double drift_time = 20e-6;
constexpr int drift_steps = 200;

bool locked(const Chip& chip) { return chip.lock(); }

std::string shown(double value)
{
    std::ostringstream text;
    text.precision(9);
    text << value;
    return text.str();
}

std::string megahertz(double reference) { return "reference " + shown(reference * 1e-6) + " MHz"; }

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

struct Hold {
    bool held = false;
    double time = 0;  // the lock flag's rise
    double vctl = 0;
    int band = 0;
    int drops = 0;
};

// the first lock flag before the deadline that holds through the settling span. A flag that drops
// is counted and the run goes on to the next one
Hold hold_lock(Chip& chip, double deadline, const std::function<bool(const Chip&)>& abandon = nullptr)
{
    Hold hold;
    auto done = [&abandon](const Chip& c) { return c.lock() || (abandon && abandon(c)); };
    while (chip.run_until(done, deadline) && chip.lock() && !(abandon && abandon(chip))) {
        hold.time = chip.time();
        hold.band = chip.band();
        hold.vctl = settle(chip, settle_time, hold.held);
        if (hold.held)
            return hold;
        ++hold.drops;
    }
    hold.vctl = chip.vctl();
    hold.band = chip.band();
    return hold;
}

void power_up(Chip& chip, double reference)
{
    chip.set_reference(reference);
    chip.set_reset(true);
    chip.run_until(reset_time);
    chip.set_reset(false);
    chip.run_until(enable_time);
    chip.set_enable(true);
}

// the held band's vctl at the end temperature. Where the band's table and its extension do not
// reach the target, the end of the bracket towards it, which no drift row takes
double needed_voltage(const Parameters& end, int band, double target)
{
    try {
        return tuning_voltage(end, band, target);
    } catch (const Error&) {
        const Table& table = end.band.at(band);
        bool rising = table(2 * end.vdda) > table(-end.vdda);
        return (table(end.vdda) < target) == rising ? 2 * end.vdda : -end.vdda;
    }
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
    Chip chip(parameters);
    power_up(chip, reference);
    Hold start = hold_lock(chip, enable_time + lock_timeout);
    run.held = start.held;
    run.band = start.band;
    run.vctl = start.vctl;
    run.drops = start.drops;
    run.coldstart = start.held ? start.time - enable_time : lock_timeout;
    run.relock = relock_timeout;
    if (!start.held) {
        run.failure = "no lock held through " + shown(settle_time * 1e6) + " us within " + shown(lock_timeout * 1e6)
                      + " us of en (" + std::to_string(start.drops) + " dropped), so no relock";
        return run;
    }

    chip.stop_reference();
    chip.run_until(chip.time() + loss_time);
    int band = chip.band();
    chip.start_reference();
    double back = chip.time();
    auto searched = [band](const Chip& c) { return c.preset() || c.band() != band; };
    Hold again = hold_lock(chip, back + relock_timeout, searched);
    run.drops += again.drops;
    if (again.held) {
        run.relocked = true;
        run.relock = again.time - back;
    } else if (chip.preset())
        run.failure = "the logic searched again through the relock";
    else if (chip.band() != band)
        run.failure = "the band moved from " + std::to_string(band) + " to " + std::to_string(chip.band())
                      + " through the relock";
    else
        run.failure = "no relock held within " + shown(relock_timeout * 1e6) + " us";

    // a lock flag that dropped fails the reference, though a later one held
    if (run.drops > 0 && run.failure.empty())
        run.failure = std::to_string(run.drops) + " lock flags dropped within the settling span (cold start "
                      + std::to_string(start.drops) + ", relock " + std::to_string(again.drops) + ")";
    return run;
}

double drift_run(const Parameters& parameters, double reference, double from, double to, bool& held)
{
    std::string what = megahertz(reference) + " from " + shown(from) + " to " + shown(to) + " C";
    Parameters start = parameters.at_temperature(from);
    Parameters end = parameters.at_temperature(to);
    Chip chip(start);
    power_up(chip, reference);
    held = hold_lock(chip, enable_time + lock_timeout).held;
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
    double needed = needed_voltage(end, band, reference * parameters.divide);
    std::cerr << what << ": " << (held ? "lock lost" : "no lock held from the start") << " at "
              << chip.time() * 1e6 << " us with vctl " << chip.vctl() << " V; band " << band << " needs " << needed
              << " V, taken as the drift figure\n";
    return needed;
}

double drift_run(const Parameters& parameters, double reference, double from, double to)
{
    bool held = false;
    return drift_run(parameters, reference, from, to, held);
}

int search_band(const Parameters& parameters, double reference)
{
    Chip chip(parameters);
    power_up(chip, reference);
    return chip.run_until(locked, enable_time + lock_timeout) ? chip.band() : -1;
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
        int band_above = search_band(parameters, above);
        if (band_below < 0 || band_above < 0) {
            for (auto [reference, band] : {std::pair{below, band_below}, std::pair{above, band_above}})
                if (band < 0 && reference >= low && reference <= high)
                    references.push_back(reference);
            std::cerr << "the search does not end within 3 counts of " << boundary * 1e-6 << " MHz\n";
            continue;
        }
        if (band_above == band_below) {
            std::cerr << "no flip of the search within 3 counts of " << boundary * 1e-6 << " MHz\n";
            continue;
        }
        bool ended = true;
        for (int step = 0; step < 16 && ended; ++step) {
            double middle = 0.5 * (below + above);
            int band = search_band(parameters, middle);
            ended = band >= 0;
            if (!ended && middle >= low && middle <= high)
                references.push_back(middle);
            (band == band_below ? below : above) = middle;
        }
        for (double reference : {below, above})
            if (ended && reference >= low && reference <= high)
                references.push_back(reference);
    }
    return references;
}

Summary gather(const std::vector<ReferenceFigures>& references)
{
    Summary result;
    std::vector<double> coldstarts;
    std::vector<double> relocks;
    std::vector<double> locks;
    std::vector<double> last;
    std::vector<double> drifts;
    for (const ReferenceFigures& figures : references) {
        const ReferenceRun& run = figures.run;
        coldstarts.push_back(run.coldstart);
        relocks.push_back(run.relock);
        last.push_back(run.vctl);
        if (run.held)
            locks.push_back(run.vctl);
        for (int direction = 0; direction < 2; ++direction) {
            drifts.push_back(figures.drift[direction]);
            if (!figures.drift_held[direction])
                result.failed.insert(run.reference);
        }
        if (!run.failure.empty())
            result.failed.insert(run.reference);
    }
    result.references = references.size();
    result.coldstart = extremes(coldstarts)[1];
    result.relock = extremes(relocks)[1];
    // where no reference holds lock, its last vctl, the failures counted
    result.lock = extremes(locks.empty() ? last : locks);
    result.drift = extremes(drifts);
    return result;
}

Summary summary(const Parameters& parameters)
{
    std::vector<double> references = lock_references(parameters, usable_low, usable_high);
    for (double reference : flip_references(parameters, usable_low, usable_high))
        references.push_back(reference);
    std::sort(references.begin(), references.end());
    if (parameters.band_at.size() < 2)
        throw Error("the drift needs band_at tables at two temperatures");
    double cold = parameters.band_at.begin()->first;
    double hot = parameters.band_at.rbegin()->first;

    std::vector<ReferenceFigures> runs;
    std::vector<double> bandwidths;
    std::vector<double> peakings;
    for (double reference : references) {
        ReferenceFigures figures;
        figures.run = lock_run(parameters, reference);
        const ReferenceRun& run = figures.run;
        if (run.held) {
            LoopFigures found = loop_figures(linear_loop(parameters, run.band, run.vctl));
            bandwidths.push_back(found.bandwidth);
            peakings.push_back(found.peaking);
        }
        int direction = 0;
        for (auto [from, to] : {std::pair{cold, hot}, std::pair{hot, cold}}) {
            bool held = false;
            figures.drift[direction] = drift_run(parameters, reference, from, to, held);
            figures.drift_held[direction] = held;
            ++direction;
        }
        if (!run.failure.empty())
            std::cerr << megahertz(reference) << " fails: " << run.failure << "\n";
        std::cerr << megahertz(reference) << ": band " << run.band << ", vctl " << run.vctl << " V, cold start "
                  << run.coldstart * 1e6 << " us, relock " << run.relock * 1e6 << " us, drift "
                  << figures.drift[0] << " and " << figures.drift[1] << " V";
        if (run.drops > 0)
            std::cerr << ", " << run.drops << " lock flags dropped within the settling span";
        std::cerr << "\n";
        runs.push_back(figures);
    }
    Summary result = gather(runs);
    if (!bandwidths.empty()) {
        auto spread = extremes(bandwidths);
        std::cerr << "over the references' lock points: bandwidth " << spread[0] * 1e-6 << " to "
                  << spread[1] * 1e-6 << " MHz, peaking up to " << extremes(peakings)[1] << " dB\n";
    }

    // where the nominal reference fails, the loop at its last band and vctl
    ReferenceRun nominal = lock_run(parameters, parameters.reference);
    if (!nominal.failure.empty()) {
        auto near = result.failed.lower_bound(parameters.reference - 1);
        if (near == result.failed.end() || *near > parameters.reference + 1)
            result.failed.insert(parameters.reference);
        std::cerr << "nominal " << megahertz(parameters.reference) << " fails: " << nominal.failure
                  << "; bandwidth and peaking at band " << nominal.band << ", vctl " << nominal.vctl << " V\n";
    }
    result.nominal_held = nominal.held;
    result.linear = linear_loop(parameters, nominal.band, nominal.vctl);
    result.figures = loop_figures(result.linear);
    result.has_noise = parameters.osc_noise.size() > 0;
    if (result.has_noise)
        result.jitter = jitter(parameters, result.linear);
    result.band = nominal.band;
    result.vctl = nominal.vctl;
    return result;
}

}
