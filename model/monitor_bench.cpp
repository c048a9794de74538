#include "bench.hpp"
#include "model.hpp"
#include "monitor.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

using namespace liftick;
using namespace liftick::monitor;

namespace {

constexpr double error_fraction = 0.005;
constexpr double lock_timeout = 40e-6;
constexpr double read_spacing = 1e-6;

// a new monitor word reaches MON through two pclk synchroniser stages and two equal samples
constexpr double register_latency = 200e-9;

Parameters parameters;

// MON low, which takes the snapshot, then MON high from it
Reading read_monitor(Chip& chip)
{
    double time = chip.time();
    bool lock = chip.lock();
    std::uint8_t low = chip.apb_read(monitor_low);
    Reading reading = decode(low, chip.apb_read(monitor_high));
    reading.time = time;
    reading.lock = lock;
    return reading;
}

double window_span(double reference) { return window_cycles * 4 / reference; }

// readings every spacing until time; a spacing of 0 reads back to back
std::vector<Reading> watch(Start& start, double until, double spacing = read_spacing)
{
    std::vector<Reading> readings;
    while (start.chip.time() < until) {
        readings.push_back(read_monitor(start.chip));
        start.recorder.take();
        if (spacing > 0)
            start.recorder.run(std::min(until, readings.back().time + spacing));
    }
    return readings;
}

double first_valid(const std::vector<Reading>& readings)
{
    for (const auto& reading : readings)
        if (reading.valid)
            return reading.time;
    return -1;
}

std::string at(double time) { return time < 0 ? std::string("never") : text(time * 1e6) + " us"; }

struct Figures {
    std::vector<int> locked_counts;
    int false_flags = 0;
    int flags_missed = 0;
};

bool lock_from(Case& test, Start& start, double& locked)
{
    bool done = start.recorder.run(start.enabled + lock_timeout, [](const Chip& c) { return c.lock(); });
    locked = start.chip.time();
    test.expect(done, "no lock within " + at(lock_timeout) + " of en");
    return done;
}

// lock at the nominal reference and the first valid count after it, read once a microsecond
bool valid_in_lock(Case& test, Start& start, double& locked, std::vector<Reading>& readings)
{
    if (!lock_from(test, start, locked))
        return false;
    readings = watch(start, locked + window_span(parameters.reference) + 4 * read_spacing);
    bool valid = first_valid(readings) >= 0;
    test.expect(valid, "no valid count one window after lock");
    return valid;
}

// cold start at a reference, then three windows in lock: no count before the first whole window
// after lock, then counts within 2,046 to 2,050 and no flag
void steady_lock(Case& test, Figures& figures, double reference)
{
    Start start(parameters, reference);
    std::vector<Reading> before = watch(start, start.enabled + lock_timeout);
    double lock_time = start.recorder.first(start.enabled, [](const Sample& s) { return s.lock; });
    test.expect(lock_time >= 0, "no lock within " + at(lock_timeout) + " of en");
    if (lock_time < 0)
        return;
    double window = window_span(reference);
    std::vector<Reading> after = watch(start, lock_time + 3.2 * window);
    std::vector<Reading> readings = before;
    readings.insert(readings.end(), after.begin(), after.end());

    double valid = first_valid(readings);
    test.expect(valid > lock_time + window && valid < lock_time + window + read_spacing + 2 * register_latency,
                "first valid count at " + at(valid < 0 ? -1 : valid - lock_time) + " after lock, for a window of "
                    + at(window));
    int flags = flags_in(readings);
    figures.false_flags += flags;
    test.expect(flags == 0, std::to_string(flags) + " flagged windows from the cold start on");
    for (const auto& reading : readings)
        if (reading.valid)
            figures.locked_counts.push_back(reading.count);
    test.expect(valid >= 0, "no valid count in lock");
    test.expect(!start.recorder.any(lock_time, start.chip.time(), [](const Sample& s) { return !s.lock; }),
                "lock fell");
}

// A 2 us reference loss in lock, starting a share of the way into a window: valid low through the
// loss and the relock, the window that spans them discarded, then a count in lock again and no
// flag. Late in a window, the window ends after the return and before lock is declared again, so
// only its discard keeps the fb4 edges of the loss out of MON.
void relock(Case& test, Figures& figures, double share)
{
    Start start(parameters, parameters.reference);
    double locked = 0;
    std::vector<Reading> readings;
    if (!valid_in_lock(test, start, locked, readings))
        return;
    double window = window_span(parameters.reference);

    // windows restart at lock and end every window span from it
    double ends = locked + std::ceil((start.chip.time() - locked) / window) * window;
    start.recorder.run(ends + share * window);
    double stop = start.chip.time();
    start.chip.stop_reference();
    std::vector<Reading> loss = watch(start, stop + 2e-6, 0.25e-6);
    double back = start.chip.time();
    start.chip.start_reference();
    // back to back through the relock, where a wrongly kept window would show briefly
    std::vector<Reading> after = watch(start, back + 2e-6, 0);
    std::vector<Reading> settled = watch(start, back + 1.2 * window + 4e-6);
    after.insert(after.end(), settled.begin(), settled.end());
    double relocked = start.recorder.first(back, [](const Sample& s) { return s.lock; });
    test.expect(relocked >= 0, "no relock after the return");

    // the loss is flagged within about 90 ns, and MON follows it through the register synchronisers
    bool stale = false;
    for (const auto& reading : loss)
        stale = stale || (reading.valid && reading.time > stop + 100e-9 + 2 * register_latency);
    test.expect(!stale, "MON read valid during the reference loss");
    double valid = first_valid(after);
    test.expect(relocked >= 0 && valid > relocked + window,
                "valid again at " + at(valid < 0 ? -1 : valid - back) + " after the return, relock at "
                    + at(relocked < 0 ? -1 : relocked - back));
    readings.insert(readings.end(), loss.begin(), loss.end());
    readings.insert(readings.end(), after.begin(), after.end());
    int flags = flags_in(readings);
    figures.false_flags += flags;
    test.expect(flags == 0, std::to_string(flags) + " flagged windows across the loss and relock");
    for (const auto& reading : after)
        if (reading.valid)
            figures.locked_counts.push_back(reading.count);
}

// en low while the count is valid, then a new cold start: valid falls, and no flag
void enable_cycle(Case& test, Figures& figures)
{
    Start start(parameters, parameters.reference);
    double locked = 0;
    std::vector<Reading> readings;
    if (!valid_in_lock(test, start, locked, readings))
        return;
    double window = window_span(parameters.reference);

    double off = start.chip.time();
    start.chip.set_enable(false);
    start.recorder.run(off + 2e-6);
    Reading low = read_monitor(start.chip);
    test.expect(!low.valid, "MON valid with en low");
    start.chip.set_enable(true);
    double on = start.chip.time();
    std::vector<Reading> after = watch(start, on + lock_timeout + window);
    double relocked = start.recorder.first(on, [](const Sample& s) { return s.lock; });
    double valid = first_valid(after);
    test.expect(relocked >= 0 && valid > relocked + window,
                "valid at " + at(valid < 0 ? -1 : valid - on) + " after en rose, lock at "
                    + at(relocked < 0 ? -1 : relocked - on));
    readings.push_back(low);
    readings.insert(readings.end(), after.begin(), after.end());
    int flags = flags_in(readings);
    figures.false_flags += flags;
    test.expect(flags == 0, std::to_string(flags) + " flagged windows across en");
}

// the reference moved so that fb4 runs at ratio times ref4, the pump open so that vctl stays
void shift_reference(Start& start, double ratio)
{
    Chip& chip = start.chip;
    chip.open_pump(true);
    double oscillator = chip.loop().parameters().frequency(chip.band(), chip.vctl());
    chip.set_reference(oscillator / parameters.divide / ratio);
}

// A 0.5 % frequency error, high and low, with the loop open: once unlocked, and once with the window
// stuck low so that lock stays declared. Each must be flagged within three windows.
void frequency_error(Case& test, Figures& figures, double error, bool lock_held)
{
    Start start(parameters, parameters.reference);
    double locked = 0;
    if (!lock_from(test, start, locked))
        return;
    start.chip.apb_write(control_register, control_hold);
    start.chip.hold_wide_low(lock_held);
    double window = window_span(parameters.reference);
    start.recorder.run(locked + 0.3 * window);
    shift_reference(start, 1 + error);
    double shifted = start.chip.time();
    std::vector<Reading> readings = watch(start, shifted + 3 * window);

    double wanted = target_count * (1 + error);
    bool seen = false;
    bool near = false;
    for (const auto& reading : readings)
        if (flagged(reading)) {
            seen = true;
            near = near || std::fabs(reading.count - wanted) < 1.5;
        }
    figures.flags_missed += !seen;
    test.expect(seen, "a " + text(error * 100) + " % error not flagged in three windows");
    test.expect(!seen || near, "the flagged count is not within 1.5 of " + text(wanted));
    bool lock_seen = std::any_of(readings.begin(), readings.end(), [](const Reading& r) { return r.valid && r.lock; });
    test.expect(lock_seen == lock_held, lock_held ? "lock fell with the window stuck low"
                                                  : "lock held with the error");
}

// fb4 at 2,047.5/2,048 of ref4 with lock held, so that the windows count 2,047 and 2,048 in turn and
// each update changes both bytes of MON; MON read back to back, low then high: every reading is
// one of the two counts
void read_across_update(Case& test, Figures& figures)
{
    Start start(parameters, parameters.reference);
    double locked = 0;
    if (!lock_from(test, start, locked))
        return;
    start.chip.hold_wide_low(true);
    double window = window_span(parameters.reference);
    start.recorder.run(locked + 0.3 * window);
    shift_reference(start, (target_count - 0.5) / target_count);
    double shifted = start.chip.time();
    start.recorder.run(shifted + 1.1 * window);
    std::vector<Reading> readings = watch(start, shifted + 9.1 * window, 0);

    int torn = 0;
    int updates = 0;
    for (std::size_t i = 0; i < readings.size(); ++i) {
        const Reading& reading = readings[i];
        if (!reading.valid || (reading.count != target_count - 1 && reading.count != target_count))
            ++torn;
        if (i > 0 && !readings[i - 1].same(reading))
            ++updates;
    }
    int flags = flags_in(readings);
    figures.false_flags += flags;
    test.expect(torn == 0, std::to_string(torn) + " of " + std::to_string(readings.size())
                               + " readings neither a valid 2,047 nor 2,048");
    test.expect(flags == 0, std::to_string(flags) + " flagged windows");
    test.expect(updates >= 6, std::to_string(updates) + " updates read across eight windows");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: monitor_bench PARAMS\n";
        return 2;
    }
    std::clock_t begin = std::clock();
    std::vector<Case> cases;
    Figures figures;
    try {
        parameters = bench_parameters(argv[1]);
        auto run = [&](const std::string& name, const std::function<void(Case&)>& body) {
            run_case(cases, name, body);
        };
        run("locked_low", [&](Case& test) { steady_lock(test, figures, 304.7e6); });
        run("locked_nominal", [&](Case& test) { steady_lock(test, figures, parameters.reference); });
        run("locked_high", [&](Case& test) { steady_lock(test, figures, 320.3e6); });
        run("relock", [&](Case& test) { relock(test, figures, 0.4); });
        run("relock_late", [&](Case& test) { relock(test, figures, 1 - 20.0 / window_cycles); });
        run("enable", [&](Case& test) { enable_cycle(test, figures); });
        run("error_high", [&](Case& test) { frequency_error(test, figures, error_fraction, false); });
        run("error_low", [&](Case& test) { frequency_error(test, figures, -error_fraction, false); });
        run("error_high_locked", [&](Case& test) { frequency_error(test, figures, error_fraction, true); });
        run("error_low_locked", [&](Case& test) { frequency_error(test, figures, -error_fraction, true); });
        run("read_across_update", [&](Case& test) { read_across_update(test, figures); });
    } catch (const std::exception& error) {
        std::cerr << "monitor bench: " << error.what() << "\n";
        return 1;
    }

    print_cases(cases);
    if (figures.locked_counts.empty()) {
        std::cerr << "monitor bench: no valid count in lock\n";
        return 1;
    }
    auto [least, most] = std::minmax_element(figures.locked_counts.begin(), figures.locked_counts.end());
    std::printf("count_locked = %d\n", farthest(figures.locked_counts));
    std::printf("count_locked_min = %d\n", *least);
    std::printf("count_locked_max = %d\n", *most);
    std::printf("flags_missed = %d\n", figures.flags_missed);
    std::printf("false_flags = %d\n", figures.false_flags);
    std::printf("cpu_s = %.3g\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return 0;
}
