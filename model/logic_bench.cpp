#include "bench.hpp"
#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace liftick;

namespace {

constexpr double ref4_cycles_per_count = 512;  // last search window
constexpr double usable_low = 304.7e6;
constexpr double usable_high = 320.3e6;
constexpr double coldstart_limit = 20e-6;

// STATUS follows the logic through the register file's synchronisers, four pclk cycles
constexpr double register_latency = 200e-9;

Parameters parameters;

double target_of(double reference) { return reference * parameters.divide; }

double band_error(int code, double target) { return parameters.frequency(code, parameters.vmid) - target; }

int nearest(double target)
{
    int best = 0;
    for (int code = 1; code < band_count; ++code)
        if (std::fabs(band_error(code, target)) < std::fabs(band_error(best, target)))
            best = code;
    return best;
}

// references: a grid over the usable range, and those whose targets sit on a boundary between
// neighbouring bands at vmid, and one to five counts of the last window either side of it
std::vector<double> cold_start_references()
{
    std::vector<double> references;
    for (int i = 0; i <= 8; ++i)
        references.push_back(usable_low + (usable_high - usable_low) * i / 8);
    for (int code = 0; code + 1 < band_count; ++code) {
        double boundary = 0.5 * (parameters.frequency(code, parameters.vmid)
                                 + parameters.frequency(code + 1, parameters.vmid));
        for (double counts : {-5.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0}) {
            double reference = boundary * (1 + counts / (2 * ref4_cycles_per_count)) / parameters.divide;
            if (reference >= usable_low && reference <= usable_high)
                references.push_back(reference);
        }
    }
    std::sort(references.begin(), references.end());
    return references;
}

// the checks of a cold start: the search's band, the pump's enable and lock
struct ColdStart {
    bool locked = false;
    double lock_time = 0;
    double acquisition = 0;  // release to lock
    int band = -1;
};

ColdStart check_cold_start(Case& test, Start& start, double reference, bool full)
{
    ColdStart result;
    Chip& chip = start.chip;
    Recorder& recorder = start.recorder;
    std::string where = "reference " + text(reference * 1e-6, 7) + " MHz: ";

    result.locked = recorder.run(start.enabled + 2 * coldstart_limit, [](const Chip& c) { return c.lock(); });
    result.lock_time = chip.time() - start.enabled;
    result.band = chip.band();
    test.expect(result.locked && result.lock_time <= coldstart_limit,
                where + "lock " + (result.locked ? "after " + text(result.lock_time * 1e6) + " us" : "never"));
    if (!result.locked)
        return result;

    double target = target_of(reference);
    int best = nearest(target);
    double excess = std::fabs(band_error(result.band, target)) - std::fabs(band_error(best, target));
    double count = target / (2 * ref4_cycles_per_count);
    // half a step and one count: the count's own quantisation, either side of the boundary
    test.expect(excess <= 2.05 * count,
                where + "band " + std::to_string(result.band) + " is " + text(excess / count, 3)
                    + " counts further from the target than band " + std::to_string(best));

    // the sequence: bias, search with preset on and the pump off, release, realign, pump
    double bias = recorder.first(start.enabled, [](const Sample& s) { return s.bias; });
    double release = recorder.first(start.enabled, [](const Sample& s) { return !s.preset; });
    double align = recorder.first(start.enabled, [](const Sample& s) { return s.realign; });
    double aligned = recorder.first(align, [](const Sample& s) { return !s.realign; });
    double pump = recorder.first(start.enabled, [](const Sample& s) { return !s.disabled; });
    test.expect(bias >= 0 && release > bias + 0.9e-6 && align > release && aligned > align && pump >= aligned,
                where + "sequence out of order: bias " + text(bias * 1e6) + ", release " + text(release * 1e6)
                    + ", realign " + text(align * 1e6) + " to " + text(aligned * 1e6) + ", pump "
                    + text(pump * 1e6) + " us");
    test.expect(!recorder.any(start.enabled, release, [](const Sample& s) { return !s.disabled; }),
                where + "pump enabled while the filter was preset");
    result.acquisition = chip.time() - release;
    double ref4_period = 4 / reference;
    test.expect(std::fabs(aligned - align - 2 * ref4_period) < 0.3 * ref4_period,
                where + "realign lasted " + text((aligned - align) * 1e9) + " ns");

    // the pump turns on with the first rising fb4 edge after the restart
    double fb4_edge = -1;
    bool fb4_then = recorder.at(aligned).fb4;
    for (const auto& sample : recorder.samples())
        if (sample.time > aligned && sample.fb4 != fb4_then) {
            fb4_then = sample.fb4;
            if (sample.fb4) {
                fb4_edge = sample.time;
                break;
            }
        }
    test.expect(fb4_edge >= 0 && std::fabs(pump - fb4_edge) < 1e-12,
                where + "pump enabled at " + text(pump * 1e9, 9) + " ns, first rising fb4 edge at "
                    + text(fb4_edge * 1e9, 9) + " ns");

    if (full) {
        recorder.run(chip.time() + register_latency);
        std::uint8_t status = chip.apb_read(status_register);
        test.expect((status & (status_lock | status_done)) == (status_lock | status_done)
                        && !(status & (status_failed | status_lock_loss | status_reference_loss | status_searching)),
                    where + "status " + std::to_string(status) + " at lock");
        std::uint8_t band = chip.apb_read(band_register);
        test.expect((band & 0x0f) == result.band, where + "BAND reads " + std::to_string(band & 0x0f)
                                                      + " while the band is " + std::to_string(result.band));

        // lock holds, with vctl inside the pump's window
        double until = chip.time() + 3e-6;
        bool dropped = recorder.run(until, [](const Chip& c) { return !c.lock(); });
        test.expect(!dropped, where + "lock dropped at " + text(chip.time() * 1e6) + " us");
        double vctl = chip.vctl();
        test.expect(vctl >= 0.3 && vctl <= 1.2, where + "vctl " + text(vctl, 4) + " V at lock");
        status = chip.apb_read(status_register);
        test.expect(!(status & status_lock_loss), where + "loss of lock flagged while locked");
    }
    return result;
}

void cold_start(Case& test, std::vector<double>& lock_times, std::vector<double>& acquisitions)
{
    for (double reference : cold_start_references()) {
        Start start(parameters, reference);
        ColdStart result = check_cold_start(test, start, reference, true);
        if (result.locked) {
            lock_times.push_back(result.lock_time);
            acquisitions.push_back(result.acquisition);
        }
        std::cerr << "cold start at " << text(reference * 1e-6, 7) << " MHz: band " << result.band << ", lock after "
                  << text(result.lock_time * 1e6, 4) << " us\n";
    }
}

// references whose targets lie beyond the outer bands by two band steps
void search_failed(Case& test)
{
    double top = parameters.frequency(0, parameters.vmid);
    double bottom = parameters.frequency(band_count - 1, parameters.vmid);
    double step_high = top / parameters.frequency(1, parameters.vmid);
    double step_low = parameters.frequency(band_count - 2, parameters.vmid) / bottom;
    for (double target : {top * step_high * step_high, bottom / (step_low * step_low)}) {
        double reference = target / parameters.divide;
        std::string where = "reference " + text(reference * 1e-6, 7) + " MHz: ";
        Start start(parameters, reference);
        bool locked = start.recorder.run(start.enabled + 40e-6, [](const Chip& c) { return c.lock(); });
        test.expect(!locked, where + "lock declared");
        std::uint8_t status = start.chip.apb_read(status_register);
        test.expect((status & status_failed) && !(status & (status_done | status_lock | status_searching)),
                    where + "status " + std::to_string(status) + " after the search");
        test.expect(!start.recorder.any(start.enabled, start.chip.time(), [](const Sample& s) { return !s.disabled; }),
                    where + "pump enabled");
        test.expect(start.chip.preset(), where + "preset released");
    }
}

// lock at the nominal reference; false if it does not
bool lock_at(Case& test, Start& start)
{
    bool locked = start.recorder.run(start.enabled + 2 * coldstart_limit, [](const Chip& c) { return c.lock(); });
    test.expect(locked, "no lock at the nominal reference");
    if (locked)
        start.recorder.run(start.chip.time() + 1e-6);
    return locked;
}

// a 2 us reference loss while locked: lock low, pump off, codes held, no new search, relock
// With wide_before, four ref4 periods before the loss are wide, the last of them taken by the lock
// detector only on the return: the loss of lock that it makes must give way to the loss of reference.
void relock(Case& test, double& relock_time, double& detection_time, bool wide_before)
{
    Start start(parameters, parameters.reference);
    if (!lock_at(test, start))
        return;
    Chip& chip = start.chip;
    Recorder& recorder = start.recorder;
    int band = chip.band();

    if (wide_before) {
        long first = start.ahead(0);
        for (int i = 0; i < 4; ++i)
            chip.inject_wide(first + 4 * i);
        long last = first + 12;
        recorder.run(chip.time() + 1e-6, [&](const Chip&) { return start.last_edge > last; });
        bool was = chip.loop().ref4();
        recorder.run(chip.time() + 20e-9, [&](const Chip& c) {
            bool fell = was && !c.loop().ref4();
            was = c.loop().ref4();
            return fell;
        });
        test.expect(chip.loop().wide() && chip.lock(), "the fourth wide period is not pending at the loss");
    }

    double stop = chip.time();
    chip.stop_reference();
    recorder.run(stop + 2e-6);
    double back = chip.time();
    chip.start_reference();
    recorder.run(back + 3e-6);

    auto when = [](double time) { return time < 0 ? std::string("never") : text(time * 1e9) + " ns"; };
    double unlocked = recorder.first(stop, [](const Sample& s) { return !s.lock; });
    double disabled = recorder.first(stop, [](const Sample& s) { return s.disabled; });
    double aligned = recorder.first(back, [](const Sample& s) { return s.realign; });
    double locked = aligned < 0 ? -1 : recorder.first(aligned, [](const Sample& s) { return s.lock; });
    relock_time = locked < 0 ? chip.time() - back : locked - back;
    // a flag that never comes counts as the whole span watched
    detection_time = unlocked < 0 || disabled < 0 ? chip.time() - stop : std::max(unlocked, disabled) - stop;
    // the last change through two stages and the compare flop, then three quiet fb4 cycles: the
    // seventh fb4 edge after the last ref4 edge
    double detection = 7 * 4 / parameters.reference;
    test.expect(unlocked >= 0 && unlocked - stop < detection,
                "lock fell at " + when(unlocked < 0 ? -1 : unlocked - stop) + " after the reference stopped");
    test.expect(disabled >= 0 && disabled - stop < detection,
                "pump disabled at " + when(disabled < 0 ? -1 : disabled - stop) + " after the reference stopped");
    double realigned_at = aligned < 0 ? chip.time() : recorder.first(aligned, [](const Sample& s) { return !s.realign; });
    test.expect(!recorder.any(stop + detection, realigned_at, [](const Sample& s) { return s.lock || !s.disabled; }),
                "lock or pump on between the loss and the realign");
    test.expect(!recorder.any(stop, chip.time(), [&](const Sample& s) { return s.band != band || s.preset; }),
                "codes or preset changed: no new search may follow a reference loss");
    test.expect(locked >= 0 && relock_time <= 3e-6, "relock at " + when(locked < 0 ? -1 : relock_time));
    test.expect(!recorder.any(locked, chip.time(), [](const Sample& s) { return !s.lock; }),
                "lock fell again after the relock");

    // realign for two ref4 cycles, four ref4 edges after the return, then the pump
    double align = aligned;
    double realigned = align < 0 ? -1 : recorder.first(align, [](const Sample& s) { return !s.realign; });
    double ref4_period = 4 / parameters.reference;
    test.expect(align > back && align - back < 6 * ref4_period, "realign at " + when(align < 0 ? -1 : align - back)
                                                                    + " after the return");
    test.expect(realigned > align && std::fabs(realigned - align - 2 * ref4_period) < 0.3 * ref4_period,
                "realign lasted " + when(realigned < 0 ? -1 : realigned - align));
    double pump = realigned < 0 ? -1 : recorder.first(realigned, [](const Sample& s) { return !s.disabled; });
    std::cerr << "relock: lock fell " << when(unlocked - stop) << " and the pump stopped " << when(disabled - stop)
              << " after the loss; realign " << when(align - back) << " after the return for "
              << when(realigned - align) << ", pump " << when(pump - realigned) << " later, lock "
              << when(relock_time) << " after the return\n";
    test.expect(pump > realigned && pump - realigned < 20e-9,
                "pump enabled at " + when(pump < 0 ? -1 : pump - realigned) + " after realign fell");

    recorder.run(chip.time() + register_latency);
    std::uint8_t status = chip.apb_read(status_register);
    test.expect((status & status_reference_loss) && !(status & status_lock_loss) && (status & status_lock),
                "status " + std::to_string(status) + " after the relock");
    chip.apb_write(status_register, status_reference_loss);
    status = chip.apb_read(status_register);
    test.expect(!(status & status_reference_loss), "loss of reference not cleared by writing 1");
}

// runs until ref4 next changes (to level, unless either); true when it did before timeout
bool run_to_ref4(Start& start, bool level, bool either, double timeout)
{
    bool was = start.chip.loop().ref4();
    return start.recorder.run(timeout, [&](const Chip& c) {
        bool now = c.loop().ref4();
        bool edge = now != was && (either || now == level);
        was = now;
        return edge;
    });
}

// A reference that stutters while locked. It stops just after a falling ref4 edge, lets through
// the two reference edges that make one rising ref4 edge a delay after the stop, and stops again
// for 2 us. Delays of 40 to 90 ns put that edge before, inside and after the loss's detection. The
// loop must relock within 1.5 us of the return with the codes held, and lock may never stand
// with the pump off.
void stutter(Case& test, bool hold, double& worst)
{
    double period = 1 / parameters.reference;
    auto when = [](double time) { return time < 0 ? std::string("never") : text(time * 1e9) + " ns"; };
    for (int delay_ns = 40; delay_ns <= 90; delay_ns += 5) {
        double delay = delay_ns * 1e-9;
        std::string where = std::string(hold ? "hold, " : "") + "ref4 edge " + std::to_string(delay_ns)
                            + " ns after the stop: ";
        Start start(parameters, parameters.reference);
        if (!lock_at(test, start))
            return;
        Chip& chip = start.chip;
        Recorder& recorder = start.recorder;
        if (hold)
            chip.apb_write(control_register, control_hold);
        int band = chip.band();

        bool fell = run_to_ref4(start, false, false, chip.time() + 1e-6);
        double stop = chip.time();
        chip.stop_reference();
        chip.loop().start_reference(stop + delay - period);
        bool rose = run_to_ref4(start, true, false, stop + delay + 0.5 * period);
        chip.stop_reference();
        double lone = chip.time();
        test.expect(fell && rose && std::fabs(lone - stop - delay) < 1e-12,
                    where + "the lone ref4 edge came " + when(rose ? lone - stop : -1) + " after the stop");
        recorder.run(lone + 2e-6);
        double back = chip.time();
        chip.start_reference();
        recorder.run(back + 3e-6);

        double unlocked = recorder.first(stop, [](const Sample& s) { return !s.lock; });
        double aligned = recorder.first(back, [](const Sample& s) { return s.realign; });
        double realigned = aligned < 0 ? -1 : recorder.first(aligned, [](const Sample& s) { return !s.realign; });
        double relocked = realigned < 0 ? -1 : recorder.first(realigned, [](const Sample& s) { return s.lock; });
        double relock_time = relocked < 0 ? -1 : relocked - back;
        test.expect(unlocked >= 0 && unlocked < back, where + "lock held through the loss");
        test.expect(!recorder.any(stop, chip.time(), [](const Sample& s) { return s.lock && s.disabled; }),
                    where + "lock high with the pump off");
        test.expect(unlocked < 0 || realigned < 0 || !recorder.any(unlocked, realigned, [](const Sample& s) { return s.lock; }),
                    where + "lock rose before the realign");
        test.expect(relocked >= 0 && relock_time <= 1.5e-6, where + "relock " + when(relock_time) + " after the return");
        test.expect(relocked < 0 || !recorder.any(relocked, chip.time(), [](const Sample& s) { return !s.lock; }),
                    where + "lock fell again after the relock");
        test.expect(!recorder.any(stop, chip.time(), [&](const Sample& s) { return s.band != band || s.preset; }),
                    where + "codes or preset changed");
        // a relock that never comes counts as the whole span watched
        worst = std::max(worst, relocked < 0 ? chip.time() - back : relock_time);
        recorder.run(chip.time() + register_latency);
        std::uint8_t status = chip.apb_read(status_register);
        test.expect((status & status_reference_loss) && !(status & status_lock_loss) && (status & status_lock),
                    where + "status " + std::to_string(status) + " after the relock");
        std::cerr << "stutter" << (hold ? " with hold" : "") << ": ref4 edge " << delay_ns << " ns after the stop, lock fell "
                  << when(unlocked < 0 ? -1 : unlocked - stop) << " after the stop, realign " << when(aligned < 0 ? -1 : aligned - back)
                  << " and lock " << when(relock_time) << " after the return\n";
    }
}

// a reference loss in a search window of each length: the window is repeated and the search ends
// on the band that an undisturbed search finds
void loss_mid_search(Case& test)
{
    double reference = usable_low + 0.37 * (usable_high - usable_low);
    Start clean(parameters, reference);
    ColdStart undisturbed = check_cold_start(test, clean, reference, false);
    double short_window = (16 + 128 + 4) * 4 / reference;
    double settle = 16 * 4 / reference;
    for (double into : {1.2e-6 + settle + 0.5 * short_window, 1.2e-6 + 3 * short_window + 0.5e-6}) {
        Start start(parameters, reference);
        start.recorder.run(start.enabled + into);
        std::uint8_t status = start.chip.apb_read(status_register);
        test.expect(status & status_searching, "not searching " + text(into * 1e6) + " us after enable");
        double stop = start.chip.time();
        start.chip.stop_reference();
        start.recorder.run(stop + 2e-6);
        start.chip.start_reference();
        ColdStart disturbed = check_cold_start(test, start, reference, false);
        test.expect(disturbed.band == undisturbed.band,
                    "loss " + text(into * 1e6) + " us after enable: band " + std::to_string(disturbed.band)
                        + ", undisturbed " + std::to_string(undisturbed.band));
        status = start.chip.apb_read(status_register);
        test.expect((status & status_done) && (status & status_reference_loss) && !(status & status_failed),
                    "status " + std::to_string(status) + " after a search with a loss");
    }
}

// a loss that starts just before the last ref4 edges of the first search window, so that the
// window closes on the return, swept over those edges, at a reference whose first step clears its bit
// undisturbed. The losses last 2 us, and 50 to 90 ns, about as long as detection takes, so that the
// loss is seen in the ref4 domain a few cycles after the return.
void loss_at_window_end(Case& test)
{
    double reference = usable_low + 0.75 * (usable_high - usable_low);
    Start clean(parameters, reference);
    ColdStart undisturbed = check_cold_start(test, clean, reference, false);
    double changed = clean.recorder.first(clean.enabled, [](const Sample& s) { return s.band != 8; });
    test.expect(changed > 0 && undisturbed.band < 8, "the first step kept its bit undisturbed");
    if (changed < 0)
        return;
    double ref4_period = 4 / reference;
    for (double length : {2e-6, 50e-9, 60e-9, 70e-9, 80e-9, 90e-9})
        for (int edges = 2; edges <= 12; ++edges) {
            Start start(parameters, reference);
            start.recorder.run(changed - (edges - 0.5) * ref4_period);
            double stop = start.chip.time();
            start.chip.stop_reference();
            start.recorder.run(stop + length);
            start.chip.start_reference();
            std::uint8_t status = 0;
            ColdStart disturbed = check_cold_start(test, start, reference, false);
            start.recorder.run(start.chip.time() + register_latency);
            status = start.chip.apb_read(status_register);
            std::string where = "loss of " + text(length * 1e9) + " ns from " + std::to_string(edges)
                                + " ref4 periods before the first code change: ";
            test.expect(disturbed.band == undisturbed.band || !(status & status_reference_loss),
                        where + "band " + std::to_string(disturbed.band) + ", undisturbed "
                            + std::to_string(undisturbed.band));
        }
}

// Gaps of 10, 25 and 40 ns in the reference, each in the middle of one search window, at three
// references: the search must end on a band that an unbroken search finds, either at once or
// after the lock time-out has made it search again. A target within a count of a boundary
// between bands ends on either side of it, as the phase of fb4 against the windows falls, so the
// unbroken searches start from 8 phases of the oscillator. A gap delays every later
// reference edge by its length. Gaps of 25 and 40 ns leave a ref4 cycle with 4 or more fb4 edges,
// so their window must be counted again.
void search_gaps(Case& test)
{
    for (double reference : {308.2e6, parameters.reference, usable_low + 0.75 * (usable_high - usable_low)}) {
        double period = 1 / reference;
        double period4 = 4 * period;
        std::string at = "reference " + text(reference * 1e-6, 5) + " MHz: ";
        std::set<int> bands;
        for (int phase = 1; phase < 8; ++phase) {
            Start shifted(parameters, reference, phase);
            ColdStart result = check_cold_start(test, shifted, reference, false);
            bands.insert(result.band);
        }
        Start clean(parameters, reference);
        ColdStart unbroken = check_cold_start(test, clean, reference, false);
        bands.insert(unbroken.band);
        std::string found;
        for (int band : bands)
            found += (found.empty() ? "" : " or ") + std::to_string(band);
        double release = clean.recorder.first(clean.enabled, [](const Sample& s) { return !s.preset; });
        std::vector<double> changes;
        const auto& samples = clean.recorder.samples();
        for (std::size_t i = 1; i < samples.size(); ++i)
            if (samples[i].time > clean.enabled && samples[i].time < release && samples[i].band != samples[i - 1].band)
                changes.push_back(samples[i].time);
        test.expect(unbroken.locked && changes.size() >= 3, at + "unbroken search with " + std::to_string(changes.size())
                                                                + " code changes");
        if (!unbroken.locked || changes.size() < 3)
            continue;

        // a step's code is on the pins one ref4 cycle after the step starts; its window opens 16
        // cycles after that and lasts 128 cycles, or 512 in step 4, and a step takes 148 cycles
        std::vector<double> middles = {changes[0] - (148 + 1 - 16 - 64) * period4,
                                       changes[0] + (16 - 1 + 64) * period4, changes[1] + (16 - 1 + 64) * period4,
                                       changes[2] + (16 - 1 + 256) * period4};
        for (std::size_t step = 0; step < middles.size(); ++step)
            for (double gap : {10e-9, 25e-9, 40e-9}) {
                std::string where = at + text(gap * 1e9) + " ns gap in step " + std::to_string(step + 1) + ": ";
                Start start(parameters, reference);
                start.recorder.run(middles[step]);
                bool edge = run_to_ref4(start, false, true, middles[step] + period4);
                double last = start.chip.time();
                start.chip.stop_reference();
                start.chip.loop().start_reference(last + period + gap);
                test.expect(edge, where + "no ref4 edge to start the gap from");

                bool locked = start.recorder.run(start.enabled + 2 * coldstart_limit + 10e-6,
                                                 [](const Chip& c) { return c.lock(); });
                double disturbed = start.recorder.first(start.enabled, [](const Sample& s) { return !s.preset; });
                bool again = disturbed >= 0 && start.recorder.any(disturbed, start.chip.time(), [](const Sample& s) { return s.preset; });
                double delay = disturbed < 0 ? -1 : disturbed - release;
                double window = (step == 3 ? 512 : 128) * period4;
                bool repeated = delay > 0.5 * window;
                test.expect(locked && bands.count(start.chip.band()),
                            where + (locked ? "lock on band " + std::to_string(start.chip.band()) : std::string("no lock"))
                                + ", unbroken " + found);
                if (gap > 20e-9)
                    test.expect(repeated, where + "window not counted again (release " + text(delay * 1e6, 4)
                                              + " us after the unbroken search's)");
                std::cerr << "search gap: " << where << "band " << start.chip.band() << " (unbroken " << found << ")"
                          << (again ? " after a second search" : "")
                          << ", window " << (repeated ? "counted again" : "kept") << ", release "
                          << text(delay * 1e6, 4) << " us after the unbroken search's\n";
            }
    }
}

// en low in a search and while the loop is locked: every output back to its reset value, band 8
// included, and STATUS clear of the search; en high: a new search to the same band
void enable_mid_search(Case& test)
{
    double reference = parameters.reference;
    Start clean(parameters, reference);
    ColdStart unbroken = check_cold_start(test, clean, reference, false);
    for (double into : {3e-6, 7e-6, 12e-6}) {
        std::string where = "en low " + text(into * 1e6) + " us after en: ";
        Start start(parameters, reference);
        Chip& chip = start.chip;
        start.recorder.run(start.enabled + into);
        test.expect(chip.preset() && chip.bias_enabled(), where + "not searching");
        double off = chip.time();
        chip.set_enable(false);
        start.recorder.run(off + 100e-9);
        test.expect(!chip.lock() && !chip.bias_enabled() && chip.preset() && chip.disabled() && !chip.realign()
                        && chip.band() == 8,
                    where + "outputs 100 ns later: lock " + std::to_string(chip.lock()) + ", bias_en "
                        + std::to_string(chip.bias_enabled()) + ", preset " + std::to_string(chip.preset()) + ", dis "
                        + std::to_string(chip.disabled()) + ", band " + std::to_string(chip.band()));
        start.recorder.run(chip.time() + register_latency);
        std::uint8_t status = chip.apb_read(status_register);
        test.expect(!(status & (status_lock | status_done | status_failed | status_searching)),
                    where + "status " + std::to_string(status) + " with en low");
        start.recorder.run(off + 2e-6);
        double on = chip.time();
        chip.set_enable(true);
        bool locked = start.recorder.run(on + coldstart_limit, [](const Chip& c) { return c.lock(); });
        test.expect(locked && chip.band() == unbroken.band,
                    where + "after en rose again: lock " + std::to_string(locked) + " after "
                        + text((chip.time() - on) * 1e6, 4) + " us, band " + std::to_string(chip.band())
                        + ", unbroken " + std::to_string(unbroken.band));
    }
}

// wide in one ref4 period of every 20 from the first release, for longer than two searches and
// their waits: no lock, so the search runs again one time-out after its release, and after the
// second miss the sequence stops with STATUS.failed, preset on and the pump off. CTRL.restart on a
// clean loop then locks, en low clears the status, and en high locks again.
void lock_timeout(Case& test)
{
    Start start(parameters, parameters.reference);
    Chip& chip = start.chip;
    Recorder& recorder = start.recorder;
    double period4 = 4 / parameters.reference;
    bool released = recorder.run(start.enabled + 2 * coldstart_limit, [](const Chip& c) { return !c.preset(); });
    test.expect(released, "no release after the first search");
    if (!released)
        return;
    double first_release = chip.time();
    // the pulses last about 30.7 us, through both waits and the search between them
    constexpr int pulses = 120;
    long first = start.ahead(0);
    for (int i = 0; i < pulses; ++i)
        chip.inject_wide(first + 80 * i);

    // 625 ref4 cycles of the time-out from the release, a few cycles more for the preset's path
    auto near_timeout = [&](double span) { return span > 623 * period4 && span < 632 * period4; };
    bool again = recorder.run(first_release + 12e-6, [](const Chip& c) { return c.preset(); });
    double second_search = chip.time();
    test.expect(again && near_timeout(second_search - first_release),
                "second search " + (again ? text((second_search - first_release) * 1e6, 5) + " us" : std::string("never"))
                    + " after the first release");
    test.expect(!recorder.any(first_release, second_search, [](const Sample& s) { return s.lock; }),
                "lock with a wide period in every 20");
    released = recorder.run(second_search + 2 * coldstart_limit, [](const Chip& c) { return !c.preset(); });
    double second_release = chip.time();
    test.expect(released, "no release after the second search");
    bool stopped = recorder.run(second_release + 12e-6, [](const Chip& c) { return c.preset(); });
    double failed_at = chip.time();
    test.expect(stopped && near_timeout(failed_at - second_release),
                "failure " + (stopped ? text((failed_at - second_release) * 1e6, 5) + " us" : std::string("never"))
                    + " after the second release");
    // the pump's enable follows the state one ref4 cycle later
    recorder.run(failed_at + 5e-6);
    test.expect(!recorder.any(failed_at + 2 * period4, chip.time(),
                              [](const Sample& s) { return s.lock || !s.preset || !s.disabled; }),
                "lock, release or pump after the second miss");
    std::uint8_t status = chip.apb_read(status_register);
    test.expect((status & status_failed) && !(status & (status_done | status_searching | status_lock)) && chip.bias_enabled(),
                "status " + std::to_string(status) + " after the second miss");
    std::cerr << "lock time-out: second search " << text((second_search - first_release) * 1e6, 5)
              << " us after the first release, failure " << text((failed_at - second_release) * 1e6, 5)
              << " us after the second\n";

    // the pulses have passed: CTRL.restart searches once more and locks
    double restarted = chip.time();
    chip.apb_write(control_register, control_restart);
    bool relocked = recorder.run(restarted + coldstart_limit, [](const Chip& c) { return c.lock(); });
    recorder.run(chip.time() + register_latency);
    status = chip.apb_read(status_register);
    test.expect(relocked && (status & status_done) && !(status & status_failed),
                "after CTRL.restart: lock " + std::to_string(relocked) + ", status " + std::to_string(status));

    double off = chip.time();
    chip.set_enable(false);
    recorder.run(off + 100e-9 + register_latency);
    status = chip.apb_read(status_register);
    test.expect(!(status & (status_failed | status_done)) && chip.band() == 8,
                "status " + std::to_string(status) + " and band " + std::to_string(chip.band()) + " with en low");
    recorder.run(off + 2e-6);
    double on = chip.time();
    chip.set_enable(true);
    bool locked = recorder.run(on + coldstart_limit, [](const Chip& c) { return c.lock(); });
    test.expect(locked, "no lock after en rose on a clean loop");
}

// a phase step that the lock detector must see: a new search and lock again on the same band;
// with hold set, no search and the loop's own recovery
void loss_of_lock(Case& test)
{
    for (bool hold : {false, true}) {
        std::string where = hold ? "hold: " : "";
        Start start(parameters, parameters.reference);
        if (!lock_at(test, start))
            return;
        Chip& chip = start.chip;
        Recorder& recorder = start.recorder;
        if (hold)
            chip.apb_write(control_register, control_hold);
        int band = chip.band();
        double step = chip.time();
        chip.inject_phase(start.ahead(0), 1.2e-9);
        recorder.run(step + 0.5e-6, [](const Chip& c) { return !c.lock(); });
        test.expect(!chip.lock(), where + "lock held through a 1.2 ns phase step");
        recorder.run(chip.time() + register_latency);
        std::uint8_t status = chip.apb_read(status_register);
        test.expect(status & status_lock_loss, where + "loss of lock not flagged, status " + std::to_string(status));
        bool locked = recorder.run(step + 2 * coldstart_limit, [](const Chip& c) { return c.lock(); });
        test.expect(locked, where + "no lock after the loss of lock");
        bool searched = recorder.any(step, chip.time(), [](const Sample& s) { return s.preset; });
        test.expect(searched != hold, where + (hold ? "searched" : "no new search"));
        test.expect(chip.band() == band, where + "band " + std::to_string(chip.band()) + " after the new lock, "
                                             + std::to_string(band) + " before");
    }

    // a reference that moves by five bands: the new search finds the new nearest band
    Start start(parameters, parameters.reference);
    if (!lock_at(test, start))
        return;
    double reference = parameters.reference * 0.945;
    start.chip.set_reference(reference);
    bool locked = start.recorder.run(start.chip.time() + 2 * coldstart_limit + 5e-6, [&](const Chip& c) {
        return c.lock() && !c.preset() && c.band() != nearest(target_of(parameters.reference));
    });
    test.expect(locked, "no lock after the reference moved to " + text(reference * 1e-6, 6) + " MHz");
    int best = nearest(target_of(reference));
    test.expect(std::abs(start.chip.band() - best) <= 1,
                "band " + std::to_string(start.chip.band()) + " after the reference moved, nearest " + std::to_string(best));
}

// fb4 stops while locked: lock falls, loss of lock, a search that fails; with hold set, lock stays
// low and no search starts
void fb4_stopped(Case& test)
{
    for (bool hold : {false, true}) {
        std::string where = hold ? "hold: " : "";
        Start start(parameters, parameters.reference);
        if (!lock_at(test, start))
            return;
        Chip& chip = start.chip;
        if (hold)
            chip.apb_write(control_register, control_hold);
        double stop = chip.time();
        chip.stop_fb4(true);
        start.recorder.run(stop + 1e-6, [](const Chip& c) { return !c.lock(); });
        test.expect(!chip.lock() && chip.time() - stop < 0.5e-6,
                    where + "lock still high " + text((chip.time() - stop) * 1e9) + " ns after fb4 stopped");
        double fell = chip.time();
        bool relocked = start.recorder.run(stop + 40e-6, [](const Chip& c) { return c.lock(); });
        test.expect(!relocked, where + "lock declared with fb4 stopped");
        std::uint8_t status = chip.apb_read(status_register);
        bool searched = start.recorder.any(fell, chip.time(), [](const Sample& s) { return s.preset; });
        test.expect((status & status_lock_loss) && !(status & status_lock), where + "status " + std::to_string(status)
                                                                                + " with fb4 stopped");
        test.expect(searched != hold, where + (hold ? "searched" : "no new search"));
        if (!hold)
            test.expect((status & status_failed) && chip.disabled(), "the search did not fail with the pump off");
    }
}

// en falls while locked: everything off within a few ref4 cycles; en rises: a new cold start
void enable(Case& test)
{
    Start start(parameters, parameters.reference);
    if (!lock_at(test, start))
        return;
    Chip& chip = start.chip;
    int band = chip.band();
    double off = chip.time();
    chip.set_enable(false);
    start.recorder.run(off + 100e-9);
    test.expect(!chip.lock() && !chip.bias_enabled() && chip.preset() && chip.disabled() && !chip.realign()
                    && chip.band() == 8,
                "outputs 100 ns after en fell: lock " + std::to_string(chip.lock()) + ", bias_en "
                    + std::to_string(chip.bias_enabled()) + ", preset " + std::to_string(chip.preset()) + ", dis "
                    + std::to_string(chip.disabled()) + ", band " + std::to_string(chip.band()));
    start.recorder.run(off + 2e-6);
    double on = chip.time();
    chip.set_enable(true);
    bool locked = start.recorder.run(on + 2 * coldstart_limit, [](const Chip& c) { return c.lock(); });
    test.expect(locked && chip.band() == band, "after en rose again: lock " + std::to_string(locked) + ", band "
                                                   + std::to_string(chip.band()) + ", first " + std::to_string(band));
    test.expect(start.recorder.any(on, chip.time(), [](const Sample& s) { return s.preset && s.bias; }),
                "no search after en rose again");
}

// reads of BAND and STATUS back to back through a search: every value read is one that the logic
// held in the last 300 ns, in the order it held them; then the writable fields read back
void register_read(Case& test)
{
    Start start(parameters, parameters.reference);
    Chip& chip = start.chip;
    Recorder& recorder = start.recorder;
    std::vector<int> codes;
    int reads = 0;
    int stale = 0;
    std::size_t position = 0;
    int out_of_order = 0;
    bool searching_seen = false;
    while (chip.time() < start.enabled + 16e-6) {
        // the recorder sees no step inside a transfer, so it takes the pins on both sides
        recorder.take();
        std::uint8_t band = chip.apb_read(band_register);
        recorder.take();
        double now = chip.time();
        ++reads;
        int code = band & 0x0f;
        if (!recorder.any(now - 300e-9, now, [&](const Sample& s) { return s.band == code; })
            && recorder.at(now - 300e-9).band != code) {
            if (++stale <= 3)
                std::cerr << "register_read: BAND " << code << " at " << text(now * 1e9) << " ns, held "
                          << recorder.at(now - 300e-9).band << " at -300 ns and " << recorder.at(now).band << "\n";
        }
        if (codes.empty() || codes.back() != code)
            codes.push_back(code);
        std::uint8_t status = chip.apb_read(status_register);
        recorder.take();
        searching_seen = searching_seen || (status & status_searching);
        if ((status & status_done) && (status & status_searching))
            ++out_of_order;
    }
    test.expect(reads > 50 && stale == 0, std::to_string(stale) + " of " + std::to_string(reads)
                                              + " BAND reads gave a code not held in the last 300 ns");
    test.expect(searching_seen && out_of_order == 0, "STATUS read searching and done together "
                                                         + std::to_string(out_of_order) + " times");

    // the codes read, in order, are a subsequence of those the search set
    std::vector<int> held;
    for (const auto& sample : recorder.samples())
        if (held.empty() || held.back() != sample.band)
            held.push_back(sample.band);
    for (int code : codes) {
        while (position < held.size() && held[position] != code)
            ++position;
        if (position == held.size())
            ++out_of_order;
    }
    test.expect(out_of_order == 0 && codes.size() >= 4,
                "BAND reads out of the search's order (" + std::to_string(codes.size()) + " codes read)");

    // reads started from 100 ns before to 20 ns after each code change of this search, each on a
    // fresh start with the same seeds: the code read is the old one or the new one
    std::vector<double> changes;
    for (std::size_t i = 1; i < recorder.samples().size(); ++i)
        if (recorder.samples()[i].band != recorder.samples()[i - 1].band && recorder.samples()[i].time > start.enabled)
            changes.push_back(recorder.samples()[i].time);
    int spanned = 0;
    int mixed = 0;
    for (double change : changes)
        for (double offset = -100e-9; offset <= 20e-9; offset += 10e-9) {
            Start again(parameters, parameters.reference);
            again.recorder.run(change + offset);
            int before = again.chip.band();
            int code = again.chip.apb_read(band_register) & 0x0f;
            int after = again.chip.band();
            double read_end = again.chip.time();
            int settled = again.recorder.at(read_end).band;
            spanned += before != after;
            bool known = code == before || code == after || code == settled
                         || code == again.recorder.at(change - 300e-9).band;
            if (!known && ++mixed <= 3)
                std::cerr << "register_read: BAND " << code << " read across " << before << " to " << after << "\n";
        }
    test.expect(changes.size() >= 3 && spanned > 0,
                std::to_string(changes.size()) + " code changes, " + std::to_string(spanned) + " reads across one");
    test.expect(mixed == 0, std::to_string(mixed) + " reads across a code change gave neither code");

    chip.apb_write(band_register, 0x5f);
    chip.apb_write(control_register, control_hold);
    std::uint8_t band = chip.apb_read(band_register);
    std::uint8_t control = chip.apb_read(control_register);
    test.expect((band & 0xf0) == 0x50 && (band & 0x0f) == chip.band(), "BAND reads " + std::to_string(band));
    test.expect(control == control_hold, "CTRL reads " + std::to_string(control));
    // no monitor window completes within a search
    chip.apb_read(monitor_low);
    test.expect(chip.apb_read(monitor_high) == 0, "MON high reads nonzero during the search");

    // a manual code with a restart: no search, the code on the pins
    chip.apb_write(control_register, control_manual | control_restart);
    recorder.run(chip.time() + 2e-6);
    test.expect(chip.band() == 5 && !chip.preset(), "manual code " + std::to_string(chip.band()));
    test.expect(chip.apb_read(control_register) == control_manual, "restart reads back as set");
}

// wide in one ref4 period of every 20 from the pump's enable on: no lock while they last, since lock
// needs 32 clean periods in a row, and lock 32 periods after the last. The pulses end within the
// lock time-out.
void lock_count(Case& test)
{
    Start start(parameters, parameters.reference);
    Chip& chip = start.chip;
    Recorder& recorder = start.recorder;
    bool armed = recorder.run(start.enabled + 2 * coldstart_limit, [](const Chip& c) { return c.realign(); })
                 && recorder.run(chip.time() + 1e-6, [](const Chip& c) { return !c.realign(); });
    test.expect(armed, "no realign after the search");
    if (!armed)
        return;
    constexpr int pulses = 24;
    constexpr int spacing = 4 * 20;
    long first = start.ahead(0);
    for (int i = 0; i < pulses; ++i)
        chip.inject_wide(first + spacing * i);
    long last = first + spacing * (pulses - 1);
    bool early = recorder.run(chip.time() + 20e-6, [&](const Chip& c) { return c.lock() || start.last_edge > last; });
    test.expect(!chip.lock(), "lock at " + text(chip.time() * 1e6) + " us with a wide period in every 20");
    test.expect(early, "the wide periods did not pass");
    double passed = chip.time();
    bool locked = recorder.run(passed + 3e-6, [](const Chip& c) { return c.lock(); });
    double ref4_period = 4 / parameters.reference;
    test.expect(locked && chip.time() - passed > 30 * ref4_period,
                "lock " + (locked ? text((chip.time() - passed) * 1e9) + " ns" : std::string("never"))
                    + " after the last wide period");
}

// wide in one reference cycle of four ref4 periods within 32, at each position of the cycle in the
// ref4 period: loss of lock; the same at three periods: none
void wide_position(Case& test, int position)
{
    for (int periods : {3, 4}) {
        Start start(parameters, parameters.reference);
        if (!lock_at(test, start))
            return;
        Chip& chip = start.chip;
        chip.apb_write(control_register, control_hold);
        std::uint8_t status = chip.apb_read(status_register);
        test.expect(!(status & status_lock_loss), "loss of lock before the wide pulses");
        long base = start.ahead(40) / 4 * 4;
        for (int i = 0; i < periods; ++i)
            chip.inject_wide(base + 28 * i + position);
        double from = chip.time();
        start.recorder.run(from + 1.5e-6);
        status = chip.apb_read(status_register);
        bool flagged = status & status_lock_loss;
        test.expect(flagged == (periods == 4), "wide in cycle " + std::to_string(position) + " of "
                                                   + std::to_string(periods) + " ref4 periods: loss of lock "
                                                   + (flagged ? "flagged" : "missed"));
    }
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: logic_bench PARAMS\n";
        return 2;
    }
    std::clock_t begin = std::clock();
    std::vector<Case> cases;
    std::vector<double> lock_times;
    std::vector<double> acquisitions;
    double relock_time = 0;
    double detections[2] = {0, 0};
    double stutter_relock = 0;
    try {
        parameters = bench_parameters(argv[1]);
        auto run = [&](const std::string& name, const std::function<void(Case&)>& body) {
            run_case(cases, name, body);
        };
        run("cold_start", [&](Case& test) { cold_start(test, lock_times, acquisitions); });
        run("search_failed", search_failed);
        run("relock", [&](Case& test) { relock(test, relock_time, detections[0], false); });
        run("relock_after_wide", [&](Case& test) {
            double ignored = 0;
            relock(test, ignored, detections[1], true);
        });
        run("stutter", [&](Case& test) { stutter(test, false, stutter_relock); });
        run("stutter_hold", [&](Case& test) { stutter(test, true, stutter_relock); });
        run("loss_mid_search", loss_mid_search);
        run("loss_at_window_end", loss_at_window_end);
        run("loss_of_lock", loss_of_lock);
        run("fb4_stopped", fb4_stopped);
        run("enable", enable);
        run("enable_mid_search", enable_mid_search);
        run("search_gaps", search_gaps);
        run("lock_timeout", lock_timeout);
        run("register_read", register_read);
        run("lock_count", lock_count);
        for (int position = 0; position < 4; ++position)
            run("wide_position_" + std::to_string(position), [&](Case& test) { wide_position(test, position); });
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << "\n";
        return 1;
    }

    print_cases(cases);
    if (!lock_times.empty())
        std::printf("coldstart_max_us = %.4g\n", *std::max_element(lock_times.begin(), lock_times.end()) * 1e6);
    if (!acquisitions.empty())
        std::printf("acquisition_max_us = %.4g\n", *std::max_element(acquisitions.begin(), acquisitions.end()) * 1e6);
    std::printf("relock_us = %.4g\n", relock_time * 1e6);
    std::printf("loss_detection_min_ns = %.4g\n", std::min(detections[0], detections[1]) * 1e9);
    std::printf("loss_detection_max_ns = %.4g\n", std::max(detections[0], detections[1]) * 1e9);
    std::printf("stutter_relock_us = %.4g\n", stutter_relock * 1e6);
    std::printf("cpu_s = %.3g\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return 0;
}
