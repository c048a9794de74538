#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace liftick {

// every failure of the model: a bad parameter file, a run that does not lock where it must
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;

// piecewise-linear y(x), rows in any order, carried on past both ends by the end segments
class Table {
public:
    void add(double x, double y);
    double operator()(double x) const;
    double slope(double x) const;
    double local_slope(double x) const;
    std::size_t size() const { return points_.size(); }
    const std::vector<std::array<double, 2>>& points() const { return points_; }

private:
    std::vector<std::array<double, 2>> points_;
};

using Bands = std::array<Table, band_count>;

// the parameter file of the loop bench, in SI units
struct Parameters {
    std::string corner;
    double temperature = 0;
    double vdda = 0;
    int divide = 0;
    double reference = 0;
    double r1 = 0;
    double c1 = 0;
    double c2 = 0;
    double vmid = 0;
    double reset_pulse = 0;
    double latency = 0;
    // the PFD and pump's charge a cycle per second of skew near lock, over the DC pump current
    double pfd_gain = 1;
    double window = 0;
    bool has_window = false;

    Table i_up;
    Table i_down;
    Table leak;
    Bands band;
    // codes near the target only; at_temperature carries the others over from band
    std::map<double, Bands> band_at;
    std::map<double, double> vmid_at;

    // noise rows: dBc/Hz for the oscillator and divider, A^2/Hz for the pump
    Table osc_noise;
    Table pump_noise;
    Table divider_noise;

    double frequency(int code, double vctl) const { return band.at(code)(vctl); }

    // the same parameters with the band tables and vmid of another measured temperature. A code
    // without rows there is the file's own table times the ratio of the nearest code that has them
    Parameters at_temperature(double celsius) const;
};

// what a file must hold: everything, only what a step run reads (scalars but latency and vmid,
// pump and leak rows, and at least 2 rows for each band given), or what the noise run reads (the
// step's contents and vmid)
enum class Contents { whole, step, noise };

// throws Error with the file name and line on anything the contract calls an error
Parameters load_parameters(const std::string& path, Contents contents = Contents::whole);
Parameters parse_parameters(const std::string& text, const std::string& name, Contents contents = Contents::whole);

// one PFD cycle, closed by the reset of up and dn
struct PfdCycle {
    long index = 0;         // reference edges counted from the start, the first being 0
    double ref_edge = 0;    // s
    double fb_edge = 0;     // s
    double difference = 0;  // up width less dn width, s, positive when ref leads
    bool wide = false;      // |difference| over the window, or injected
};

// the analog loop: PFD, pump, filter, oscillator and dividers, with the logic's controls as inputs
class Loop {
public:
    explicit Loop(const Parameters& parameters);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // controls, as the logic drives them
    void set_band(int code);
    void set_preset(bool on);
    void set_disable(bool on);
    void set_realign(bool on);
    void set_oscillator(bool running);

    // stimulus
    void set_reference(double hz);
    void stop_reference();
    void start_reference(double first_edge = -1);   // a period from now unless a later time is given
    void stop_fb4(bool stopped);
    void inject_phase(long cycle, double seconds);  // a step: ref edges from that cycle on move earlier
    void inject_wide(long cycle);                   // that cycle flags wide whatever its difference

    // state
    void set_state(double vctl, double c1_node);
    void set_tables(const Parameters& parameters);  // band tables and vmid move, codes held
    void start_fb(double first_edge);               // next fb edge at that time, divider counting from it
    void swap_pump(bool swapped);                   // fault: up sinks and dn sources
    void open_pump(bool open);                      // fault: no pump current, vctl held where it is
    void hold_wide_low(bool held);                  // fault: the window never flags wide

    // time: advance to the next event no later than stop; returns the time reached
    double advance(double stop);

    // observation
    double time() const;
    double vctl() const;
    double c1_node() const;
    bool ref4() const;
    bool fb4() const;
    bool wide() const;
    bool up() const;
    bool dn() const;
    long cycles() const;
    const Parameters& parameters() const;
    void on_cycle(std::function<void(const PfdCycle&)> callback);

private:
    struct State;
    std::unique_ptr<State> state_;
};

// the loop joined with the Verilated liftick_ctrl, each evaluated on its own edges
class Chip {
public:
    explicit Chip(const Parameters& parameters);
    ~Chip();
    Chip(const Chip&) = delete;
    Chip& operator=(const Chip&) = delete;

    // pins
    void set_reset(bool asserted);
    void set_enable(bool on);

    // stimulus, as in Loop; cycle numbers count reference edges
    void set_reference(double hz);
    void stop_reference();
    void start_reference();
    void stop_fb4(bool stopped);
    void inject_phase(long cycle, double seconds);
    void inject_wide(long cycle);
    void set_tables(const Parameters& parameters);
    void open_pump(bool open);
    void hold_wide_low(bool held);

    // register bus: pclk runs at 50 MHz from the start unless stopped; a transfer starts on the
    // next falling edge with APB's setup and access phases, and read data is taken in the access phase
    void set_pclk(bool running);
    void apb_write(unsigned address, std::uint8_t data);
    std::uint8_t apb_read(unsigned address);

    // time
    void run_until(double time);
    // runs until done() holds or the time passes timeout (absolute); true when done() held
    bool run_until(const std::function<bool(const Chip&)>& done, double timeout);

    // observation
    double time() const;
    bool lock() const;
    int band() const;
    bool bias_enabled() const;
    bool preset() const;
    bool disabled() const;
    bool realign() const;
    std::uint8_t status();  // register 2 read over the bus
    double vctl() const;
    Loop& loop();
    const Loop& loop() const;

private:
    struct Logic;
    std::unique_ptr<Logic> logic_;
    std::unique_ptr<Loop> loop_;
    bool pclk_running_ = true;
    double pclk_next_ = 0;
    void sync();
    void step(double stop);
    void pclk_edge(bool rising);
};

// the loop alone from vctl (filter at rest, C1 node at vctl) on one band, with the reference's first
// edge phase seconds ahead of fb's and the pump enabled 0.25 ns after fb's first edge; the cycles
// whose reference edge comes at or after the enable, count of them
std::vector<PfdCycle> step_run(const Parameters& parameters, int band, double vctl, double phase, int count,
                               bool swapped = false);

// linear part: the continuous-time loop at one lock point
struct LinearLoop {
    double icp = 0;      // A, mean of i_up and i_down at the lock vctl
    double gain = 1;     // the PFD and pump's small-signal gain near lock, in units of icp
    double kvco = 0;     // Hz/V, the table's local slope there
    double r1 = 0;
    double c1 = 0;
    double c2 = 0;
    int divide = 0;
    double reference = 0;
    double f0 = 0;       // Hz, the oscillator at lock
    double temperature = 27;
};

struct LoopFigures {
    double bandwidth = 0;     // Hz, closed-loop -3 dB of |H|
    double peaking = 0;       // dB, max of 20 log |H|
    double phase_margin = 0;  // degrees
    double crossover = 0;     // Hz
};

struct Jitter {
    double total = 0;  // s rms over 10 kHz to 100 MHz
    double oscillator = 0;
    double pump = 0;
    double r1 = 0;
    double divider = 0;
};

struct NoiseRow {
    double offset = 0;  // Hz
    double total = 0;   // dBc/Hz, closed loop
    double oscillator = 0;
    double pump = 0;
    double r1 = 0;
};

LinearLoop linear_loop(const Parameters& parameters, int band, double vctl);
LoopFigures loop_figures(const LinearLoop& loop);
// the input phase error left t after a unit phase step at the reference, continuous time
double step_error(const LinearLoop& loop, double t);
std::vector<NoiseRow> phase_noise(const Parameters& parameters, const LinearLoop& loop, int points_per_decade);
Jitter jitter(const Parameters& parameters, const LinearLoop& loop);
// integral of a single-sided L(f) in dBc/Hz from low to high, with log spacing
double integrate_dbc(const std::function<double(double)>& dbc, double low, double high);

// the band search's aim at vmid: the band nearest the target oscillator frequency
int nearest_band(const Parameters& parameters, double target);

// vctl that puts a band at the target oscillator frequency, on the table and its extension
double tuning_voltage(const Parameters& parameters, int band, double target);

// references over the usable range: a grid, those whose targets sit on a boundary between
// neighbouring bands at vmid and one and a half counts either side of it, and those whose period
// lies from 1 ps under to 3 ps over latency plus reset_pulse; the search's own flip points come
// from flip_references in summary.hpp
std::vector<double> lock_references(const Parameters& parameters, double low, double high);

// smallest and largest of values, in any order
std::array<double, 2> extremes(const std::vector<double>& values);

}
