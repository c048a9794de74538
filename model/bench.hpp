#pragma once

#include "model.hpp"

#include <cstdint>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace liftick {

// register map
constexpr unsigned control_register = 0;
constexpr unsigned band_register = 1;
constexpr unsigned status_register = 2;
constexpr unsigned monitor_low = 3;
constexpr unsigned monitor_high = 4;

constexpr std::uint8_t status_lock = 1 << 0;
constexpr std::uint8_t status_lock_loss = 1 << 1;
constexpr std::uint8_t status_reference_loss = 1 << 2;
constexpr std::uint8_t status_done = 1 << 3;
constexpr std::uint8_t status_failed = 1 << 4;
constexpr std::uint8_t status_absent = 1 << 5;
constexpr std::uint8_t status_searching = 1 << 6;

constexpr std::uint8_t control_manual = 1 << 0;
constexpr std::uint8_t control_hold = 1 << 1;
constexpr std::uint8_t control_restart = 1 << 2;

// one case: its checks, and a message on stderr for each that fails
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void expect(bool condition, const std::string& message)
    {
        ++checks_;
        if (!condition) {
            ++failed_;
            std::cerr << name_ << ": " << message << "\n";
        }
    }

    const std::string& name() const { return name_; }
    int failed() const { return failed_; }
    int checks() const { return checks_; }

private:
    std::string name_;
    int checks_ = 0;
    int failed_ = 0;
};

// a case run to its end: an exception is one failed check, and a case with no checks fails
inline void run_case(std::vector<Case>& cases, const std::string& name, const std::function<void(Case&)>& body)
{
    Case test(name);
    try {
        body(test);
    } catch (const std::exception& error) {
        test.expect(false, std::string("stopped: ") + error.what());
    }
    test.expect(test.checks() > 0, "no checks ran");
    cases.push_back(test);
}

// the failed cases' count, then each case's failed checks
inline void print_cases(const std::vector<Case>& cases)
{
    int failures = 0;
    for (const auto& test : cases)
        failures += test.failed() > 0;
    std::printf("failures = %d\n", failures);
    for (const auto& test : cases)
        std::printf("case_%s_failed = %d\n", test.name().c_str(), test.failed());
}

inline Parameters bench_parameters(const char* path)
{
    Parameters result = load_parameters(path);
    if (!result.has_window)
        throw Error("the parameter file has no window");
    return result;
}

inline std::string text(double value, int precision = 6)
{
    std::ostringstream out;
    out.precision(precision);
    out << value;
    return out.str();
}

// the logic's outputs after every step of the loop, kept as a list of changes
struct Sample {
    double time = 0;
    bool lock = false;
    bool bias = false;
    int band = 0;
    bool preset = false;
    bool disabled = false;
    bool realign = false;
    bool fb4 = false;
    bool ref4 = false;
};

class Recorder {
public:
    explicit Recorder(Chip& chip) : chip_(chip) { take(); }

    // runs to time, or until stop holds; true when stop held
    bool run(double time, const std::function<bool(const Chip&)>& stop = nullptr)
    {
        return chip_.run_until(
            [&](const Chip& chip) {
                take();
                return stop && stop(chip);
            },
            time);
    }

    void take()
    {
        Sample sample;
        sample.time = chip_.time();
        sample.lock = chip_.lock();
        sample.bias = chip_.bias_enabled();
        sample.band = chip_.band();
        sample.preset = chip_.preset();
        sample.disabled = chip_.disabled();
        sample.realign = chip_.realign();
        sample.fb4 = chip_.loop().fb4();
        sample.ref4 = chip_.loop().ref4();
        if (!samples_.empty()) {
            const Sample& last = samples_.back();
            if (last.lock == sample.lock && last.bias == sample.bias && last.band == sample.band
                && last.preset == sample.preset && last.disabled == sample.disabled
                && last.realign == sample.realign && last.fb4 == sample.fb4 && last.ref4 == sample.ref4)
                return;
        }
        samples_.push_back(sample);
    }

    const std::vector<Sample>& samples() const { return samples_; }

    // first time from 'from' on where the predicate holds, or -1
    double first(double from, const std::function<bool(const Sample&)>& predicate) const
    {
        for (const auto& sample : samples_)
            if (sample.time >= from && predicate(sample))
                return sample.time;
        return -1;
    }

    // whether the predicate holds at some change in [from, to]
    bool any(double from, double to, const std::function<bool(const Sample&)>& predicate) const
    {
        for (const auto& sample : samples_)
            if (sample.time >= from && sample.time <= to && predicate(sample))
                return true;
        return false;
    }

    // the value in force at time
    const Sample& at(double time) const
    {
        const Sample* found = &samples_.front();
        for (const auto& sample : samples_) {
            if (sample.time > time)
                break;
            found = &sample;
        }
        return *found;
    }

private:
    Chip& chip_;
    std::vector<Sample> samples_;
};

inline Parameters with_reference(const Parameters& base, double reference)
{
    Parameters result = base;
    result.reference = reference;
    return result;
}

// a chip from reset with en raised at time zero
struct Start {
    // the oscillator starts at the loop's next drawn phase, so each start and stop before en
    // (skipped) moves its phase at en to another draw
    Start(const Parameters& base, double reference, int skipped = 0)
        : chip(with_reference(base, reference)), recorder(chip)
    {
        for (int i = 0; i < skipped; ++i) {
            chip.loop().set_oscillator(true);
            chip.loop().set_oscillator(false);
        }
        // the loop counts closed PFD cycles, which lag its reference edges whenever the pump is
        // off, so the reference edge of the last closed cycle is kept for injections
        chip.loop().on_cycle([this](const PfdCycle& cycle) { last_edge = cycle.index; });
        chip.set_reset(false);
        chip.set_reset(true);
        chip.run_until(100e-9);
        chip.set_reset(false);
        chip.run_until(200e-9);
        enabled = chip.time();
        chip.set_enable(true);
        recorder.take();
    }

    // a reference edge safely ahead of the loop
    long ahead(long edges) const { return last_edge + 8 + edges; }

    Chip chip;
    Recorder recorder;
    double enabled = 0;
    long last_edge = 0;
};

}
