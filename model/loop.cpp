#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <set>

namespace liftick {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// the pump's current is taken at the start of each step; a pulse moves vctl by a few mV
constexpr double longest_step = 1e-9;

// vctl(tau) = a + b tau + d exp(-tau / decay) for a constant current into the filter
struct Path {
    double a = 0;
    double b = 0;
    double d = 0;
    double decay = 1;

    double at(double tau) const { return a + b * tau + d * std::exp(-tau / decay); }

    double area(double from, double to) const
    {
        return a * (to - from) + 0.5 * b * (to * to - from * from)
               + d * decay * (std::exp(-from / decay) - std::exp(-to / decay));
    }

    // the one time where dv/dtau = 0, or -1
    double turn() const
    {
        if (d == 0 || b == 0)
            return -1;
        double ratio = b * decay / d;
        if (!(ratio > 0) || ratio > 1)
            return -1;
        return -decay * std::log(ratio);
    }
};

std::size_t segment_of(const Table& table, double v)
{
    const auto& points = table.points();
    auto above = std::upper_bound(points.begin(), points.end(), v,
                                  [](double value, const auto& point) { return value < point[0]; });
    std::size_t index = static_cast<std::size_t>(above - points.begin());
    if (index == 0)
        return 0;
    return std::min(index - 1, points.size() - 2);
}

// oscillator cycles over [from, to], exact while vctl stays on one segment of the table
double cycles_between(const Path& path, const Table& table, double from, double to, int depth = 0)
{
    if (to <= from)
        return 0;
    double va = path.at(from);
    double vb = path.at(to);
    std::size_t sa = segment_of(table, va);
    bool one = segment_of(table, vb) == sa;
    double turn = path.turn();
    if (one && turn > from && turn < to)
        one = segment_of(table, path.at(turn)) == sa;
    if (!one && depth < 60) {
        double middle = 0.5 * (from + to);
        return cycles_between(path, table, from, middle, depth + 1)
               + cycles_between(path, table, middle, to, depth + 1);
    }
    const auto& p = table.points()[sa];
    double slope = table.slope(va);
    return (p[1] - slope * p[0]) * (to - from) + slope * path.area(from, to);
}

}

struct Loop::State {
    Parameters p;
    double t = 0;
    double v = 0;
    double node = 0;

    int band = 0;
    bool preset = false;
    bool disabled = true;
    bool realign = false;
    bool oscillator = false;
    bool swapped = false;
    bool pump_open = false;
    bool wide_held_low = false;

    // reference
    bool ref_running = true;
    double ref_period = 0;
    double ref_base = 0;
    double ref_offset = 0;
    double ref_next = 0;
    long ref_index = 0;
    std::map<long, double> moves;
    std::set<long> wide_cycles;

    // divide-by-4 counters and the fb divider
    int ref_count = 0;
    int fb_count = 0;
    bool ref4 = false;
    bool fb4 = false;
    bool fb4_stopped = false;
    enum class Divider { counting, held, armed, restarting } divider = Divider::counting;
    double remaining = 0;
    double restart = never;

    // pfd and window
    bool up = false;
    bool dn = false;
    double up_time = 0;
    double dn_time = 0;
    long up_index = 0;
    double reset = never;
    double window_check = never;
    bool wide_seen = false;
    bool wide = false;

    long cycles = 0;
    std::function<void(const PfdCycle&)> callback;
    std::mt19937 random{1};

    double current() const
    {
        if (preset || pump_open)
            return 0;
        if (disabled)
            return p.leak(v);
        // the source stops at vdda and the sink at ground, where their devices leave saturation;
        // swapped, up drives the sink and dn the source
        bool source_on = (swapped ? dn : up) && v < p.vdda;
        bool sink_on = (swapped ? up : dn) && v > 0;
        return (source_on ? std::max(0.0, p.i_up(v)) : 0) - (sink_on ? std::max(0.0, p.i_down(v)) : 0);
    }

    Path path(double amps) const
    {
        Path result;
        double total = p.c1 + p.c2;
        result.decay = p.r1 * p.c1 * p.c2 / total;
        if (preset) {
            result.a = p.vmid;
            return result;
        }
        double charge = p.c2 * v + p.c1 * node;
        double difference = v - node;
        double settled = amps * p.r1 * p.c1 / total;
        result.a = (charge + p.c1 * settled) / total;
        result.b = amps / total;
        result.d = p.c1 * (difference - settled) / total;
        return result;
    }

    void move_filter(double amps, double span)
    {
        if (preset) {
            v = node = p.vmid;
            return;
        }
        double total = p.c1 + p.c2;
        double decay = p.r1 * p.c1 * p.c2 / total;
        double charge = p.c2 * v + p.c1 * node + amps * span;
        double settled = amps * p.r1 * p.c1 / total;
        double difference = settled + (v - node - settled) * std::exp(-span / decay);
        v = std::clamp((charge + p.c1 * difference) / total, 0.0, p.vdda);
        node = (charge - p.c2 * difference) / total;
    }

    // the window sets when one of up and dn stays high alone for longer than its threshold
    void arm_window()
    {
        if (up != dn && p.has_window)
            window_check = t + p.window;
        else
            window_check = never;
    }

    void close_cycle()
    {
        PfdCycle cycle;
        cycle.index = up_index;
        cycle.ref_edge = up_time;
        cycle.fb_edge = dn_time;
        cycle.difference = dn_time - up_time;
        cycle.wide = (p.has_window && std::fabs(cycle.difference) > p.window) || wide_cycles.count(up_index);
        ++cycles;
        up = dn = false;
        reset = never;
        window_check = never;
        if (callback)
            callback(cycle);
    }

    void edge_taken()
    {
        if (up && dn) {
            reset = t + p.reset_pulse;
            window_check = never;
        } else {
            arm_window();
        }
    }

    void ref_edge()
    {
        long index = ref_index++;
        ref_base += ref_period;
        auto move = moves.find(ref_index);
        if (move != moves.end())
            ref_offset += move->second;
        ref_next = ref_base - ref_offset;

        if (!up && reset == never) {
            up = true;
            up_time = t;
            up_index = index;
            edge_taken();
        }
        if (divider == Divider::armed) {
            divider = Divider::restarting;
            restart = t + p.latency;
        }
        if (++ref_count % 2 == 0) {
            ref4 = !ref4;
            if (!ref4) {
                bool lone = up != dn && p.has_window && t - (up ? up_time : dn_time) > p.window;
                wide = (wide_seen || lone) && !wide_held_low;
                wide_seen = false;
            }
        }
        if (wide_cycles.count(index))
            wide_seen = true;
    }

    void fb_edge()
    {
        if (!dn && reset == never) {
            dn = true;
            dn_time = t;
            edge_taken();
        }
        if (!fb4_stopped && ++fb_count % 2 == 0)
            fb4 = !fb4;
    }
};

Loop::Loop(const Parameters& parameters) : state_(std::make_unique<State>())
{
    State& s = *state_;
    s.p = parameters;
    s.v = s.node = parameters.vmid;
    s.ref_period = 1 / parameters.reference;
    std::uniform_real_distribution<double> share(0, 1);
    s.ref_base = s.ref_next = share(s.random) * s.ref_period;
    s.ref_count = static_cast<int>(share(s.random) * 4);
    s.fb_count = static_cast<int>(share(s.random) * 4);
    s.remaining = share(s.random) * parameters.divide;
}

Loop::~Loop() = default;

void Loop::set_band(int code)
{
    if (code < 0 || code >= band_count)
        throw Error("band code " + std::to_string(code));
    state_->band = code;
}

void Loop::set_preset(bool on)
{
    state_->preset = on;
    if (on)
        state_->v = state_->node = state_->p.vmid;
}

void Loop::set_disable(bool on) { state_->disabled = on; }

void Loop::set_realign(bool on)
{
    State& s = *state_;
    if (on == s.realign)
        return;
    s.realign = on;
    if (on) {
        s.divider = State::Divider::held;
        s.restart = never;
    } else {
        s.divider = State::Divider::armed;
    }
}

void Loop::set_oscillator(bool running)
{
    State& s = *state_;
    if (running && !s.oscillator && s.divider == State::Divider::counting) {
        std::uniform_real_distribution<double> share(0, 1);
        s.remaining = share(s.random) * s.p.divide;
    }
    s.oscillator = running;
}

void Loop::set_reference(double hz)
{
    if (!(hz > 0))
        throw Error("reference frequency must be positive");
    State& s = *state_;
    s.ref_base += 1 / hz - s.ref_period;
    s.ref_period = 1 / hz;
    s.ref_next = std::max(s.t, s.ref_base - s.ref_offset);
}

void Loop::stop_reference() { state_->ref_running = false; }

void Loop::start_reference(double first_edge)
{
    State& s = *state_;
    s.ref_running = true;
    s.ref_base = first_edge >= s.t ? first_edge + s.ref_offset : s.t + s.ref_period + s.ref_offset;
    s.ref_next = s.ref_base - s.ref_offset;
}

void Loop::stop_fb4(bool stopped) { state_->fb4_stopped = stopped; }

void Loop::inject_phase(long cycle, double seconds)
{
    State& s = *state_;
    if (cycle < s.ref_index)
        throw Error("cycle " + std::to_string(cycle) + " has passed");
    if (cycle == s.ref_index) {
        s.ref_offset += seconds;
        s.ref_next = std::max(s.t, s.ref_base - s.ref_offset);
    } else {
        s.moves[cycle] += seconds;
    }
}

void Loop::inject_wide(long cycle) { state_->wide_cycles.insert(cycle); }

void Loop::set_state(double vctl, double c1_node)
{
    state_->v = vctl;
    state_->node = c1_node;
}

void Loop::set_tables(const Parameters& parameters)
{
    State& s = *state_;
    s.p.band = parameters.band;
    s.p.vmid = parameters.vmid;
    if (s.preset)
        s.v = s.node = s.p.vmid;
}

void Loop::start_fb(double first_edge)
{
    State& s = *state_;
    s.divider = State::Divider::restarting;
    s.restart = first_edge;
    s.realign = false;
}

void Loop::swap_pump(bool swapped) { state_->swapped = swapped; }
void Loop::open_pump(bool open) { state_->pump_open = open; }
void Loop::hold_wide_low(bool held) { state_->wide_held_low = held; }

double Loop::advance(double stop)
{
    State& s = *state_;
    double next = std::max(stop, s.t);
    if (s.ref_running)
        next = std::min(next, s.ref_next);
    next = std::min({next, s.reset, s.window_check});
    if (s.oscillator && s.divider == State::Divider::restarting)
        next = std::min(next, s.restart);
    double amps = s.current();
    if (amps != 0)
        next = std::min(next, s.t + longest_step);
    next = std::max(next, s.t);

    // oscillator to the next fb edge or the step's end
    const Table& table = s.p.band[s.band];
    Path path = s.path(amps);
    bool fb_now = false;
    if (s.oscillator && s.divider == State::Divider::counting) {
        double span = next - s.t;
        double cycles = cycles_between(path, table, 0, span);
        if (cycles >= s.remaining) {
            double low = 0;
            double high = span;
            double tau = std::min(span, std::max(0.0, s.remaining / table(s.v)));
            for (int i = 0; i < 100 && high - low > 1e-18; ++i) {
                double error = cycles_between(path, table, 0, tau) - s.remaining;
                if (error < 0)
                    low = tau;
                else
                    high = tau;
                double rate = table(path.at(tau));
                double step = rate > 0 ? tau - error / rate : -1;
                tau = step > low && step < high ? step : 0.5 * (low + high);
            }
            next = s.t + high;
            fb_now = true;
            s.remaining = s.p.divide;
        } else {
            s.remaining -= cycles;
        }
        if (table(s.v) <= 0)
            throw Error("the oscillator's frequency is not positive at vctl " + std::to_string(s.v));
    }
    s.move_filter(amps, next - s.t);
    s.t = next;

    // events due now: reset first, so that an edge at the same instant is taken
    if (s.reset <= s.t)
        s.close_cycle();
    if (s.window_check <= s.t) {
        s.wide_seen = true;
        s.window_check = never;
    }
    if (s.ref_running && s.ref_next <= s.t)
        s.ref_edge();
    if (s.oscillator && s.divider == State::Divider::restarting && s.restart <= s.t) {
        s.divider = State::Divider::counting;
        s.remaining = s.p.divide;
        s.restart = never;
        fb_now = true;
    }
    if (fb_now)
        s.fb_edge();
    return s.t;
}

double Loop::time() const { return state_->t; }
double Loop::vctl() const { return state_->v; }
double Loop::c1_node() const { return state_->node; }
bool Loop::ref4() const { return state_->ref4; }
bool Loop::fb4() const { return state_->fb4; }
bool Loop::wide() const { return state_->wide; }
bool Loop::up() const { return state_->up; }
bool Loop::dn() const { return state_->dn; }
long Loop::cycles() const { return state_->cycles; }
void Loop::on_cycle(std::function<void(const PfdCycle&)> callback) { state_->callback = std::move(callback); }
const Parameters& Loop::parameters() const { return state_->p; }

}
