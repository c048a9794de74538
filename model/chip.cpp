#include "model.hpp"

#include "Vliftick_ctrl.h"
#include "verilated.h"

#include <algorithm>

namespace liftick {

namespace {

constexpr double pclk_period = 20e-9;

}

struct Chip::Logic {
    VerilatedContext context;
    std::unique_ptr<Vliftick_ctrl> top;

    Logic() : top(std::make_unique<Vliftick_ctrl>(&context, "liftick_ctrl")) {}
};

Chip::Chip(const Parameters& parameters)
    : logic_(std::make_unique<Logic>()), loop_(std::make_unique<Loop>(parameters))
{
    if (!parameters.has_window)
        throw Error("the logic reads wide, so the parameter file needs a window");
    Vliftick_ctrl& top = *logic_->top;
    top.rst_n = 0;
    top.en = 0;
    top.ref4 = loop_->ref4();
    top.fb4 = loop_->fb4();
    top.wide = loop_->wide();
    top.pclk = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
    pclk_next_ = 0.5 * pclk_period;
    sync();
}

Chip::~Chip()
{
    logic_->top->final();
}

// the logic's inputs from the loop, then its outputs to the loop
void Chip::sync()
{
    Vliftick_ctrl& top = *logic_->top;
    bool ref4 = loop_->ref4();
    bool fb4 = loop_->fb4();
    bool wide = loop_->wide();

    // one clock at a time, so that coincident edges are still seen as two
    if (top.wide != wide) {
        top.wide = wide;
        top.eval();
    }
    if (top.ref4 != ref4) {
        top.ref4 = ref4;
        top.eval();
    }
    if (top.fb4 != fb4) {
        top.fb4 = fb4;
        top.eval();
    }
    loop_->set_band(top.band);
    loop_->set_preset(top.preset);
    loop_->set_disable(top.dis);
    loop_->set_realign(top.realign);
    loop_->set_oscillator(top.bias_en);
}

void Chip::set_reset(bool asserted)
{
    logic_->top->rst_n = !asserted;
    logic_->top->eval();
    sync();
}

void Chip::set_enable(bool on)
{
    logic_->top->en = on;
    logic_->top->eval();
    sync();
}

void Chip::set_reference(double hz) { loop_->set_reference(hz); }
void Chip::stop_reference() { loop_->stop_reference(); }
void Chip::start_reference() { loop_->start_reference(); }
void Chip::stop_fb4(bool stopped) { loop_->stop_fb4(stopped); }
void Chip::inject_phase(long cycle, double seconds) { loop_->inject_phase(cycle, seconds); }
void Chip::inject_wide(long cycle) { loop_->inject_wide(cycle); }
void Chip::set_tables(const Parameters& parameters) { loop_->set_tables(parameters); }
void Chip::open_pump(bool open) { loop_->open_pump(open); }
void Chip::hold_wide_low(bool held) { loop_->hold_wide_low(held); }

void Chip::step(double stop)
{
    Vliftick_ctrl& top = *logic_->top;
    double next = pclk_running_ ? std::min(stop, pclk_next_) : stop;
    loop_->advance(next);
    if (pclk_running_ && loop_->time() >= pclk_next_) {
        top.pclk = !top.pclk;
        top.eval();
        pclk_next_ += 0.5 * pclk_period;
    }
    sync();
}

void Chip::run_until(double time)
{
    while (loop_->time() < time)
        step(time);
}

bool Chip::run_until(const std::function<bool(const Chip&)>& done, double timeout)
{
    if (done(*this))
        return true;
    while (loop_->time() < timeout) {
        step(timeout);
        if (done(*this))
            return true;
    }
    return false;
}

void Chip::set_pclk(bool running)
{
    if (running && !pclk_running_)
        pclk_next_ = loop_->time() + 0.5 * pclk_period;
    pclk_running_ = running;
}

void Chip::pclk_edge(bool rising)
{
    if (!pclk_running_)
        throw Error("a bus transfer needs pclk running");
    Vliftick_ctrl& top = *logic_->top;
    bool want = rising;
    while (true) {
        bool before = top.pclk;
        step(pclk_next_);
        if (before != top.pclk && top.pclk == want)
            return;
    }
}

void Chip::apb_write(unsigned address, std::uint8_t data)
{
    if (address > 15)
        throw Error("register address " + std::to_string(address));
    Vliftick_ctrl& top = *logic_->top;
    pclk_edge(false);
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 1;
    top.paddr = address;
    top.pwdata = data;
    top.eval();
    pclk_edge(true);
    pclk_edge(false);
    top.penable = 1;
    top.eval();
    pclk_edge(true);
    pclk_edge(false);
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.eval();
    sync();
}

std::uint8_t Chip::apb_read(unsigned address)
{
    if (address > 15)
        throw Error("register address " + std::to_string(address));
    Vliftick_ctrl& top = *logic_->top;
    pclk_edge(false);
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = address;
    top.eval();
    pclk_edge(true);
    pclk_edge(false);
    top.penable = 1;
    top.eval();
    std::uint8_t data = top.prdata;
    pclk_edge(true);
    pclk_edge(false);
    top.psel = 0;
    top.penable = 0;
    top.eval();
    sync();
    return data;
}

double Chip::time() const { return loop_->time(); }
bool Chip::lock() const { return logic_->top->lock; }
int Chip::band() const { return logic_->top->band; }
bool Chip::bias_enabled() const { return logic_->top->bias_en; }
bool Chip::preset() const { return logic_->top->preset; }
bool Chip::disabled() const { return logic_->top->dis; }
bool Chip::realign() const { return logic_->top->realign; }
std::uint8_t Chip::status() { return apb_read(2); }
double Chip::vctl() const { return loop_->vctl(); }
Loop& Chip::loop() { return *loop_; }
const Loop& Chip::loop() const { return *loop_; }

}
