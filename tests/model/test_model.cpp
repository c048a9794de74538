#include "check.hpp"
#include "model.hpp"
#include "summary.hpp"

#include <filesystem>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

using namespace liftick;
using namespace check;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string program;
std::string cases;
int run(const std::string& arguments)
{
    std::string command = program + " " + arguments + " >/dev/null 2>&1";
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// stdout of the program, with its exit status
std::string capture(const std::string& arguments, int& status)
{
    std::string command = program + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    std::string text;
    if (!pipe) {
        status = -1;
        return text;
    }
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    int raw = pclose(pipe);
    status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return text;
}

// the figures of a summary in the order printed; a line of another form is kept under its own text
std::vector<std::pair<std::string, double>> figures_of(const std::string& text)
{
    std::vector<std::pair<std::string, double>> figures;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        auto equals = line.find(" = ");
        double value = std::nan("");
        if (equals != std::string::npos) {
            try {
                value = std::stod(line.substr(equals + 3));
            } catch (const std::exception&) {
            }
        }
        figures.emplace_back(line.substr(0, equals), value);
    }
    return figures;
}

double figure(const std::vector<std::pair<std::string, double>>& figures, const std::string& name)
{
    for (const auto& [key, value] : figures)
        if (key == name)
            return value;
    return std::nan("");
}

std::string file_text(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

// the file's lines, less those whose key is listed, with each pump current times scale
std::string edited(const std::string& text, const std::vector<std::string>& dropped, double pump_scale = 1)
{
    std::istringstream lines(text);
    std::string result;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (std::find(dropped.begin(), dropped.end(), key) != dropped.end())
            continue;
        if (key == "pump" && pump_scale != 1) {
            double vctl = 0, up = 0, down = 0;
            words >> vctl >> up >> down;
            char row[96];
            std::snprintf(row, sizeof row, "pump %g %.6g %.6g", vctl, up * pump_scale, down * pump_scale);
            line = row;
        }
        result += line + "\n";
    }
    return result;
}

std::string temporary(const std::string& name, const std::string& text)
{
    std::string path = (std::filesystem::temp_directory_path() / name).string();
    std::ofstream(path) << text;
    return path;
}

Parameters typical() { return load_parameters(cases + "/tt.params"); }

// second-order loop: C2 a ten-thousandth of C1 puts the third pole four decades up
LinearLoop second_order()
{
    LinearLoop loop;
    loop.icp = 200e-6;
    loop.kvco = 200e6;
    loop.r1 = 4e3;
    loop.c1 = 60e-12;
    loop.c2 = 6e-15;
    loop.divide = 32;
    loop.reference = 312.5e6;
    loop.f0 = 10e9;
    return loop;
}

void closed_form_loop()
{
    LinearLoop loop = second_order();
    double wn = std::sqrt(loop.icp * loop.kvco / (loop.divide * loop.c1));
    double zeta = 0.5 * loop.r1 * std::sqrt(loop.icp * loop.kvco * loop.c1 / loop.divide);
    double a = 1 + 2 * zeta * zeta;
    double bandwidth = wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
    double peak = wn * wn * (std::sqrt(1 + 8 * zeta * zeta) - 1) / (4 * zeta * zeta);
    double top = wn * wn * wn * wn + 4 * zeta * zeta * wn * wn * peak;
    double bottom = (wn * wn - peak) * (wn * wn - peak) + 4 * zeta * zeta * wn * wn * peak;
    double peaking = 10 * std::log10(top / bottom);
    double x = 2 * zeta * zeta + std::sqrt(4 * zeta * zeta * zeta * zeta + 1);
    double margin = std::atan(2 * zeta * std::sqrt(x)) * 180 / pi;

    LoopFigures figures = loop_figures(loop);
    expect_near(figures.bandwidth / bandwidth, 1, 0.005, "second-order bandwidth over its closed form");
    expect_near(figures.peaking, peaking, 0.01, "second-order peaking, dB");
    expect_near(figures.phase_margin, margin, 0.05, "second-order phase margin, degrees");
    expect(peaking > 0.5 && zeta < 0.8, "the closed-form case is underdamped, with peaking to find");

    // the step error of the same loop: e(t) = exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
    double wd = wn * std::sqrt(1 - zeta * zeta);
    for (double t : {20e-9, 100e-9, 300e-9}) {
        double wanted = std::exp(-zeta * wn * t) * (std::cos(wd * t) - zeta * wn / wd * std::sin(wd * t));
        expect_near(step_error(loop, t), wanted, 2e-3, "second-order step error at " + std::to_string(t * 1e9) + " ns");
    }
}

// Icp is the mean of up and down at the lock vctl, Kvco the table's local slope there
void loop_from_parameters()
{
    Parameters p = typical();
    Table up;
    Table down;
    up.add(0.3, 300e-6);
    up.add(1.2, 300e-6);
    down.add(0.3, 100e-6);
    down.add(1.2, 100e-6);
    p.i_up = up;
    p.i_down = down;
    LinearLoop loop = linear_loop(p, 7, 0.6);
    expect_near(loop.icp, 200e-6, 1e-12, "Icp from 300 and 100 uA");
    expect_near(loop.kvco / p.band[7].local_slope(0.6), 1, 1e-9, "Kvco as the band's local slope at 0.6 V");
    double secant = (p.band[7](0.75) - p.band[7](0.5)) / 0.25;
    expect(std::abs(loop.kvco / secant - 1) > 0.01, "Kvco at 0.6 V is not the secant of its segment");
    expect_near(loop.f0, p.band[7](0.6), 1, "f0 at 0.6 V");
}

// the local slope is exact on a parabola at uneven rows, in and past the table, with rows added in
// any order, continuous at a row of a cubic, and the secant for two rows
void local_slope()
{
    auto curve = [](double v) { return 9.9e9 + 455e6 * v - 150e6 * v * v; };
    auto slope = [](double v) { return 455e6 - 300e6 * v; };
    Table table;
    for (double v : {1.2, 0.3, 0.75, 0.5, 1.0})
        table.add(v, curve(v));
    for (double v : {0.3, 0.4955, 0.5, 0.62, 0.75, 1.1, 1.2, 0.2, 1.3})
        expect_near(table.local_slope(v), slope(v), 1e-3, "local slope of a parabola at " + std::to_string(v) + " V");
    expect(std::abs(table.slope(0.4955) - slope(0.4955)) > 10e6, "the secant misses the parabola's slope near a row");

    Table cubic;
    for (double v : {0.3, 0.5, 0.75, 1.0, 1.2})
        cubic.add(v, 1e9 * v * v * v);
    expect_near(cubic.local_slope(0.5 - 1e-9) / cubic.local_slope(0.5 + 1e-9), 1, 1e-6, "continuous at a row");
    expect_near(cubic.local_slope(0.6) / 1.08e9, 1, 0.05, "near a cubic's slope between rows");

    Table line;
    line.add(0.3, 1e9);
    line.add(1.2, 1.9e9);
    expect_near(line.local_slope(0.5), 1e9, 1e-3, "two rows give the secant");
    expect_near(line.local_slope(2.0), 1e9, 1e-3, "two rows carried past their end");
}

// the PFD and pump's gain near lock scales the open loop exactly as Icp does, in the linear part and
// in the continuous-time step
void pfd_gain()
{
    Parameters p = typical();
    expect_near(linear_loop(p, 7, 0.6).gain, 1, 0, "pfd_gain without its line");
    p.pfd_gain = 1.8;
    LinearLoop gained = linear_loop(p, 7, 0.6);
    expect_near(gained.gain, 1.8, 0, "pfd_gain carried into the loop");
    LinearLoop scaled = gained;
    scaled.gain = 1;
    scaled.icp = 1.8 * gained.icp;
    LoopFigures a = loop_figures(gained);
    LoopFigures b = loop_figures(scaled);
    expect_near(a.bandwidth / b.bandwidth, 1, 1e-9, "bandwidth with the gain against Icp times 1.8");
    expect_near(a.crossover / b.crossover, 1, 1e-9, "crossover with the gain against Icp times 1.8");
    expect_near(step_error(gained, 100e-9), step_error(scaled, 100e-9), 1e-12, "step error with the gain");
    LoopFigures plain = loop_figures(linear_loop(typical(), 7, 0.6));
    expect(a.crossover > 1.3 * plain.crossover, "a gain of 1.8 moves the crossover up");

    std::ifstream input(cases + "/tt.params");
    std::stringstream text;
    text << input.rdbuf();
    expect_near(parse_parameters(text.str() + "pfd_gain 1.8\n", "gain").pfd_gain, 1.8, 0, "pfd_gain read");
    expect_throws([&] { parse_parameters(text.str() + "pfd_gain -1.8\n", "gain"); }, "a negative pfd_gain");
    expect_throws([&] { parse_parameters(text.str() + "pfd_gain 0\n", "gain"); }, "a zero pfd_gain");
}

// band_at of a few codes: those codes as given, the others as the file's band times the ratio of the
// nearest given code
void partial_drift_tables()
{
    Parameters p = typical();
    std::ifstream input(cases + "/tt.params");
    std::string text;
    for (std::string line; std::getline(input, line);)
        if (line.rfind("band_at ", 0) != 0)
            text += line + "\n";
    for (int code : {6, 7})
        for (const auto& [vctl, unused] : p.band[code].points()) {
            char row[96];
            std::snprintf(row, sizeof row, "band_at -40 %d %g %.9g\nband_at 125 %d %g %.9g\n", code, vctl,
                          1.01 * p.band[code](vctl), code, vctl, (code == 6 ? 0.99 : 0.98) * p.band[code](vctl));
            text += row;
        }
    Parameters q = parse_parameters(text, "partial");
    Parameters cold = q.at_temperature(-40);
    Parameters hot = q.at_temperature(125);
    expect_near(cold.frequency(7, 0.75) / p.band[7](0.75), 1.01, 1e-9, "a given code at -40 C");
    expect_near(cold.frequency(2, 0.5) / p.band[2](0.5), 1.01, 1e-9, "code 2 from code 6 at -40 C");
    expect_near(hot.frequency(0, 1.2) / p.band[0](1.2), 0.99, 1e-9, "code 0 from code 6 at 125 C");
    expect_near(hot.frequency(15, 0.3) / p.band[15](0.3), 0.98, 1e-9, "code 15 from code 7 at 125 C");
    expect_near(q.frequency(15, 0.3), p.band[15](0.3), 0, "the file's own band unchanged");
    expect_throws([&] { parse_parameters(text + "band_at 125 9 0.3 9.5e9\nband_at 125 9 0.75 9.6e9\n", "short"); },
                  "a drift code of two rows");
    expect_throws([&] { parse_parameters(text + "vmid_at 27 0.75\nband_at 27 9 0.3 9.5e9\n", "lone"); },
                  "a drift code of one row");
}

void jitter_integrals()
{
    double flat = integrate_dbc([](double) { return -100.0; }, 1e4, 1e8);
    expect_near(flat / (1e-10 * (1e8 - 1e4)), 1, 1e-4, "flat L(f) integral over its closed form");
    double falling = integrate_dbc([](double f) { return -80 - 20 * std::log10(f / 1e5); }, 1e4, 1e8);
    double wanted = 1e-8 * 1e10 * (1 / 1e4 - 1 / 1e8);
    expect_near(falling / wanted, 1, 1e-4, "1/f^2 L(f) integral over its closed form");

    // a loop far too slow to touch 10 kHz leaves a flat oscillator as it is
    Parameters p = typical();
    Table osc;
    osc.add(1e3, -130);
    osc.add(1e9, -130);
    Table silent;
    silent.add(1e3, 0);
    silent.add(1e9, 0);
    p.osc_noise = osc;
    p.pump_noise = silent;
    LinearLoop loop = linear_loop(p, 7, 0.6);
    loop.icp = 1e-12;
    loop.f0 = 10e9;
    Jitter j = jitter(p, loop);
    double rms = std::sqrt(2 * 1e-13 * (1e8 - 1e4)) / (2 * pi * 10e9);
    expect_near(j.oscillator / rms, 1, 0.01, "flat oscillator rj over sqrt(2 integral L) / (2 pi f0)");
    expect(j.pump < 1e-18, "a silent pump adds no jitter");
    expect_near(j.total, std::hypot(j.oscillator, j.r1), 1e-18, "sources sum in power");

    // the oscillator's share is high-passed: a faster loop takes more of it away
    Parameters q = typical();
    LinearLoop slow = linear_loop(q, 7, 0.6);
    LinearLoop fast = slow;
    fast.icp *= 4;
    expect(jitter(q, fast).oscillator < jitter(q, slow).oscillator, "a wider loop cuts the oscillator's share");
    LinearLoop hot = slow;
    hot.r1 *= 4;
    expect(jitter(q, hot).r1 > jitter(q, slow).r1, "a larger R1 adds thermal noise");
}

// in band the pump's noise reaches the output as N 2 pi / Icp, scaled by the share of the period
// that both currents are on; far out R1's reaches it through C2 and the oscillator's gain
void noise_shapes()
{
    Parameters p = typical();
    Table quiet;
    quiet.add(1e3, -250);
    quiet.add(1e9, -250);
    Table flat;
    flat.add(1e3, 1e-20);
    flat.add(1e9, 1e-20);
    p.osc_noise = quiet;
    p.pump_noise = flat;
    LinearLoop loop = linear_loop(p, 7, 0.65);
    auto rows = phase_noise(p, loop, 10);
    double share = p.reset_pulse * p.reference;
    double gain = 2 * pi * p.divide / loop.icp;
    double pump = 10 * std::log10(0.5 * 1e-20 * share * gain * gain);
    expect_near(rows.front().offset, 1e4, 1e-6, "first noise row's offset");
    expect_near(rows.front().pump, pump, 0.05, "in-band pump noise, dBc/Hz");

    // a divider's noise referred to fb comes out N^2 larger in band
    Parameters q = p;
    Table divider;
    divider.add(1e3, -150);
    divider.add(1e9, -150);
    q.divider_noise = divider;
    auto with = phase_noise(q, loop, 10);
    double expected = 10 * std::log10(std::pow(10.0, pump / 10) + std::pow(10.0, (-150 + 20 * std::log10(32.0)) / 10));
    expect_near(with.front().total, expected, 0.05, "in-band total with a divider's noise, dBc/Hz");
    expect(jitter(q, loop).divider > 0 && jitter(p, loop).divider == 0, "the divider's share only where given");

    double w = 2 * pi * 1e8;
    double thermal = 4 * 1.380649e-23 * (p.temperature + 273.15) * p.r1;
    double r1 = 10 * std::log10(0.5 * thermal * std::pow(2 * pi * loop.kvco / (w * w * p.c2 * p.r1), 2));
    expect_near(rows.back().offset, 1e8, 1, "last noise row's offset");
    expect_near(rows.back().r1, r1, 0.1, "R1 noise at 100 MHz, dBc/Hz");
}

// constant current into the filter: charge grows linearly, R1 settles at I R1 C1 / (C1 + C2)
void filter_exact()
{
    Parameters p = typical();
    Table leak;
    leak.add(0, 1e-6);
    leak.add(1.5, 1e-6);
    p.leak = leak;
    Loop loop(p);
    loop.stop_reference();
    loop.set_preset(false);
    loop.set_disable(true);
    loop.set_state(0.5, 0.5);
    // across R1 after one time constant of R1 with C1 and C2 in series
    double total = p.c1 + p.c2;
    double decay = p.r1 * p.c1 * p.c2 / total;
    double across = 1e-6 * p.r1 * p.c1 / total;
    while (loop.time() < decay)
        loop.advance(decay);
    expect_near((loop.vctl() - loop.c1_node()) / across, 1 - std::exp(-1.0), 1e-6, "voltage across R1 at R1 C1 C2 / (C1 + C2)");
    expect_near(loop.vctl(), 0.5 + (1e-6 * decay + p.c1 * across * (1 - std::exp(-1.0))) / total, 1e-9,
                "vctl at one time constant");

    while (loop.time() < 2e-6)
        loop.advance(2e-6);
    double charge = p.c2 * loop.vctl() + p.c1 * loop.c1_node() - (p.c1 + p.c2) * 0.5;
    expect_near(charge / (1e-6 * 2e-6), 1, 1e-9, "charge into the filter over I t");
    expect_near((loop.vctl() - loop.c1_node()) / (1e-6 * p.r1 * p.c1 / (p.c1 + p.c2)), 1, 1e-6,
                "voltage across R1 settled");
}

// an open loop on a band: the difference moves each cycle by the fb period less the reference period
void oscillator_phase()
{
    Parameters p = typical();
    Table none;
    none.add(0, 0);
    none.add(1.5, 0);
    p.leak = none;
    double vctl = 0.62;
    double f = p.band[5](vctl);
    for (double offset : {0.0, 2e-4}) {
        p.reference = f / p.divide * (1 + offset);
        Loop loop(p);
        loop.set_band(5);
        loop.set_preset(false);
        loop.set_disable(true);
        loop.set_state(vctl, vctl);
        loop.stop_reference();
        loop.set_oscillator(true);
        loop.start_fb(10e-9);
        loop.start_reference(10e-9 - 200e-12);
        std::vector<PfdCycle> cycles;
        loop.on_cycle([&](const PfdCycle& c) { cycles.push_back(c); });
        while (cycles.size() < 20)
            loop.advance(1e-6);
        double drift = p.divide / f - 1 / p.reference;
        expect_near(cycles[0].difference, 200e-12, 1e-15, "first difference with ref 200 ps ahead");
        expect_near(cycles[19].difference - cycles[0].difference, 19 * drift, 1e-15,
                    "open-loop drift over 19 cycles at offset " + std::to_string(offset));
    }
}

double correction(const Parameters& p, int band, double vctl, bool swapped)
{
    auto plus = step_run(p, band, vctl, 100e-12, 10, swapped);
    auto minus = step_run(p, band, vctl, -100e-12, 10, swapped);
    double first = plus.front().difference - minus.front().difference;
    double last = plus.back().difference - minus.back().difference;
    expect_near(first, 200e-12, 2e-12, "step pair's first difference");
    return first - last;
}

void step_correction()
{
    Parameters p = typical();
    int band = nearest_band(p, 10e9);
    double vctl = tuning_voltage(p, band, 10e9);
    expect_near(p.frequency(band, vctl), 10e9, 1, "tuning voltage's frequency");

    // the linear loop spreads each pulse's charge over the period after it, half a period late. The
    // event-driven loop runs on the table's segments, so the linear one takes the segment's secant here.
    LinearLoop loop = linear_loop(p, band, vctl);
    loop.kvco = p.band[band].slope(vctl);
    double predicted = 200e-12 * (1 - step_error(loop, 9.5 / p.reference));
    double measured = correction(p, band, vctl, false);
    expect(predicted > 5e-12, "the linear loop predicts a correction");
    expect_near(measured / predicted, 1, 0.05, "event-driven correction over the linear prediction");

    auto plus = step_run(p, band, vctl, 100e-12, 400);
    auto minus = step_run(p, band, vctl, -100e-12, 400);
    double worst = 0;
    for (int k = 0; k < 400; ++k) {
        double error = (plus[k].difference - minus[k].difference) / 200e-12;
        worst = std::max(worst, std::fabs(error - step_error(loop, (k + 0.5) / p.reference)));
    }
    expect(worst < 0.01, "the step pair follows the linear loop over 400 cycles within 1 % of the step (worst "
                             + std::to_string(worst) + ")");
    double reversed = correction(p, band, vctl, true);
    expect(reversed < -0.5 * predicted, "a swapped pump reverses the correction (" + std::to_string(reversed * 1e12)
                                            + " ps)");

    auto first = step_run(p, band, vctl, 300e-12, 1);
    expect_near(first[0].difference, 300e-12, 1e-12, "ref 300 ps ahead reads +300 ps");
    auto behind = step_run(p, band, vctl, -300e-12, 1);
    expect_near(behind[0].difference, -300e-12, 1e-12, "ref 300 ps behind reads -300 ps");

    // the long run settles
    auto settling = step_run(p, band, vctl, 300e-12, 1200);
    expect(std::fabs(settling.back().difference) < 5e-12, "the loop settles within 5 ps in 3.8 us");
}

// the lock bench's settling run at tt (transistor PFD, pump, filter and bias) from 300 ps, typed at
// five cycles; the model starts from the same band curve and filter
void settling_record()
{
    Parameters p = load_parameters(cases + "/settling_tt.params");
    auto cycles = step_run(p, 7, 0.9706, 300e-12, 400);
    const std::vector<std::array<double, 2>> measured = {{10, 277.7}, {30, 153.1}, {60, -7.6}, {100, -65.1},
                                                         {300, -12.3}};
    for (const auto& [cycle, picoseconds] : measured)
        expect_near(cycles[static_cast<std::size_t>(cycle)].difference * 1e12, picoseconds, 15,
                    "settling record at cycle " + std::to_string(static_cast<int>(cycle)) + ", ps");
}

// the lock bench's step file: only the lines that a step run reads, with one band
std::string step_text(const std::vector<std::string>& dropped)
{
    std::ifstream input(cases + "/settling_tt.params");
    std::string text;
    for (std::string line; std::getline(input, line);) {
        std::istringstream words(line);
        std::string key, code;
        words >> key >> code;
        bool other_band = key == "band" && code != "7";
        if (!other_band && std::find(dropped.begin(), dropped.end(), key) == dropped.end())
            text += line + "\n";
    }
    return text;
}

void step_file()
{
    const std::vector<std::string> unread = {"vmid", "latency", "window", "osc_noise", "pump_noise", "band_at",
                                             "vmid_at"};
    std::string text = step_text(unread);
    expect_throws([&] { parse_parameters(text, "step file"); }, "a step file read as a whole file");
    Parameters whole = load_parameters(cases + "/settling_tt.params");
    Parameters part = parse_parameters(text, "step file", Contents::step);
    auto full = step_run(whole, 7, 0.9706, 300e-12, 50);
    auto reduced = step_run(part, 7, 0.9706, 300e-12, 50);
    // the window's events split the whole file's steps, so the two runs differ by rounding only
    double worst = 0;
    for (std::size_t k = 0; k < full.size(); ++k)
        worst = std::max(worst, std::fabs(full[k].difference - reduced[k].difference));
    expect_near(worst, 0, 0.01e-12, "largest gap between a step file and the whole file, s");

    for (const char* key : {"pump", "leak", "r1", "reset_pulse", "reference"}) {
        std::vector<std::string> more = unread;
        more.push_back(key);
        expect_throws([&] { parse_parameters(step_text(more), "step file", Contents::step); },
                      std::string("a step file without ") + key);
    }
    expect_throws([&] { parse_parameters(text + "band 3 0.5 10.4e9\n", "step file", Contents::step); },
                  "a step file with a band of one row");
    expect_throws([&] { parse_parameters(text + "latency 0\n", "step file", Contents::step); },
                  "a step file with a zero latency");

    std::string path = (std::filesystem::temp_directory_path() / "liftick-model-test-step.params").string();
    std::ofstream(path) << text;
    std::string out = (std::filesystem::temp_directory_path() / "liftick-model-test-step-file.csv").string();
    expect(run("step " + path + " --band 7 --vctl 0.9706 --phase 3e-10 --cycles 10 --out " + out) == 0,
           "step on a step file runs");
    expect(run("step " + path + " --band 6 --vctl 0.9706 --phase 3e-10 --cycles 10 --out " + out) != 0,
           "step on a band the file does not hold fails");
    expect(run("summary " + path) != 0, "summary on a step file fails");
    std::remove(path.c_str());
    std::remove(out.c_str());
}

void noise_file()
{
    std::string text = step_text({"latency", "window", "band_at", "vmid_at"});
    expect_throws([&] { parse_parameters(text, "noise file"); }, "a noise file read as a whole file");
    Parameters whole = load_parameters(cases + "/settling_tt.params");
    Parameters part = parse_parameters(text, "noise file", Contents::noise);
    expect(nearest_band(part, 10e9) == 7, "the noise file's one band is the nearest");
    Jitter full = jitter(whole, linear_loop(whole, 7, 0.9706));
    Jitter reduced = jitter(part, linear_loop(part, 7, 0.9706));
    expect_near(reduced.total, full.total, 1e-18, "jitter of a noise file against the whole file, s");
    expect(reduced.oscillator > 0 && reduced.pump > 0 && reduced.r1 > 0, "every share of a noise file's jitter");
    expect_throws([&] { parse_parameters(step_text({"latency", "vmid"}), "noise file", Contents::noise); },
                  "a noise file without vmid");

    std::string path = (std::filesystem::temp_directory_path() / "liftick-model-test-noise.params").string();
    std::ofstream(path) << text;
    std::string out = (std::filesystem::temp_directory_path() / "liftick-model-test-noise.csv").string();
    expect(run("noise " + path + " --out " + out) == 0, "noise on a noise file runs");
    expect(run("summary " + path) != 0, "summary on a noise file fails");

    // the gain command on the lock band alone gives the whole file's linear figures at band 7
    int status = 0;
    auto gain = figures_of(capture("gain " + path, status));
    LoopFigures expected = loop_figures(linear_loop(whole, 7, tuning_voltage(whole, 7, whole.reference * whole.divide)));
    expect(status == 0 && gain.size() == 3, "gain on a noise file prints three figures");
    if (gain.size() == 3) {
        expect(gain[0].first == "bw_mhz" && gain[1].first == "peaking_db" && gain[2].first == "phase_margin_deg",
               "gain's figures in order");
        expect_near(gain[0].second, expected.bandwidth * 1e-6, 1e-4 * gain[0].second, "gain's bandwidth, MHz");
        expect_near(gain[1].second, expected.peaking, 1e-3, "gain's peaking, dB");
        expect_near(gain[2].second, expected.phase_margin, 1e-3, "gain's phase margin, degrees");
    }
    expect(run("gain no/such/file.params") != 0, "gain on a missing file fails");

    // the gain bench's file: the lock band without the noise rows gives the same figures
    std::string bare = (std::filesystem::temp_directory_path() / "liftick-model-test-gain.params").string();
    std::ofstream(bare) << step_text({"latency", "window", "band_at", "vmid_at", "osc_noise", "pump_noise",
                                      "divider_noise"});
    auto plain = figures_of(capture("gain " + bare, status));
    expect(status == 0 && plain == gain, "gain on the lock band without noise rows gives the same figures");
    std::remove(bare.c_str());
    std::remove(path.c_str());
    std::remove(out.c_str());
}

void bad_files()
{
    for (const char* name : {"missing_key", "garbled", "missing_band", "short_table", "unknown_key"}) {
        std::string path = cases + "/" + name + ".params";
        expect_throws([&] { load_parameters(path); }, name);
        expect(run("summary " + path) != 0, std::string("summary on ") + name + " exits non-zero");
        expect(run("step " + path + " --band 9 --vctl 0.6 --phase 1e-10 --cycles 10 --out /dev/null") != 0,
               std::string("step on ") + name + " exits non-zero");
        // a file of some bands alone is what gain reads, so missing_band is not a bad file there
        if (std::string(name) != "missing_band")
            expect(run("gain " + path) != 0, std::string("gain on ") + name + " exits non-zero");
    }
    expect_throws([] { load_parameters("no/such/file.params"); }, "a missing file");
    expect(run("summary no/such/file.params") != 0, "summary on a missing file exits non-zero");
    expect_throws([] { parse_parameters("corner tt\nr1 1k\n", "text"); }, "a number with a suffix");
    expect_throws([] { parse_parameters("band 16 0.3 1e10\n", "text"); }, "band code 16");

    Parameters p = typical();
    expect(p.corner == "tt" && p.divide == 32 && p.has_window, "tt.params reads back");

    // lines in any order read the same
    std::ifstream input(cases + "/tt.params");
    std::vector<std::string> lines;
    for (std::string line; std::getline(input, line);)
        lines.insert(lines.begin(), line);
    std::string reversed;
    for (const auto& line : lines)
        reversed += line + "\n";
    Parameters q = parse_parameters(reversed, "reversed");
    expect(q.frequency(7, 0.6) == p.frequency(7, 0.6) && q.i_up(0.6) == p.i_up(0.6) && q.leak(1.0) == p.leak(1.0)
               && q.at_temperature(125).frequency(3, 0.9) == p.at_temperature(125).frequency(3, 0.9),
           "lines in reverse order read the same");

    Parameters open = p;
    open.has_window = false;
    expect_throws([&] { Chip chip(open); }, "a chip without a window");
    expect_near(p.c2, 3.72e-12, 1e-18, "c2");
    std::string path = cases + "/tt.params";
    expect(run("step " + path + " --band 7 --vctl 0.6 --phase 1e-10 --cycles 10") != 0, "step without --out fails");
    expect(run("step " + path + " --band 7 --vctl 0.6x --phase 1e-10 --cycles 10 --out /dev/null") != 0,
           "step with a garbled --vctl fails");
}

void worst_pick()
{
    auto low_first = extremes({0.31, 0.7, 0.9, 1.18});
    expect(low_first[0] == 0.31 && low_first[1] == 1.18, "extremes in ascending order");
    auto high_first = extremes({1.18, 0.9, 0.7, 0.31});
    expect(high_first[0] == 0.31 && high_first[1] == 1.18, "extremes in descending order");
    auto middle = extremes({0.7, 1.18, 0.31, 0.9});
    expect(middle[0] == 0.31 && middle[1] == 1.18, "extremes inside");
    expect_throws([] { extremes({}); }, "extremes of nothing");
    expect_throws([] { extremes({0.7, std::nan(""), 0.9}); }, "extremes with a value not a number inside");
    expect_throws([] { extremes({std::nan(""), 0.7, 0.9}); }, "extremes with a value not a number first");
}

// C1 = 15 C2 puts the pole 16 times over the zero; the gain puts the crossover at their geometric
// mean, where the margin is atan(4) - atan(1/4) and |G| = Icp Kvco sqrt(16) / (N (C1 + C2) w^2)
void third_order_margin()
{
    LinearLoop loop = second_order();
    loop.r1 = 2e3;
    loop.c1 = 150e-12;
    loop.c2 = 10e-12;
    double zero = 1 / (loop.r1 * loop.c1);
    double pole = (loop.c1 + loop.c2) / (loop.r1 * loop.c1 * loop.c2);
    double crossover = std::sqrt(zero * pole);
    loop.kvco = loop.divide * (loop.c1 + loop.c2) * crossover * crossover / (4 * loop.icp);
    LoopFigures figures = loop_figures(loop);
    expect_near(pole / zero, 16, 1e-9, "pole over zero");
    expect_near(figures.crossover / (crossover / (2 * pi)), 1, 1e-6, "crossover at the zero and pole's mean");
    expect_near(figures.phase_margin, (std::atan(4.0) - std::atan(0.25)) * 180 / pi, 1e-3,
                "phase margin of the third-order loop, degrees");

    // the pfd gain scales the open loop as Icp does
    LinearLoop halved = loop;
    halved.icp /= 2;
    halved.gain = 2;
    expect_near(loop_figures(halved).phase_margin, figures.phase_margin, 1e-9, "margin with half Icp and a gain of 2");
}

void loop_figures_refused()
{
    expect_throws([] { loop_figures(LinearLoop{}); }, "figures of an empty loop");
    const std::vector<std::pair<std::string, std::function<void(LinearLoop&)>>> garbled = {
        {"Icp not a number", [](LinearLoop& loop) { loop.icp = std::nan(""); }},
        {"zero Kvco", [](LinearLoop& loop) { loop.kvco = 0; }},
        {"negative C2", [](LinearLoop& loop) { loop.c2 = -6e-15; }},
        {"infinite R1", [](LinearLoop& loop) { loop.r1 = INFINITY; }},
        {"zero pfd gain", [](LinearLoop& loop) { loop.gain = 0; }},
        {"no division ratio", [](LinearLoop& loop) { loop.divide = 0; }},
    };
    for (const auto& [what, apply] : garbled) {
        LinearLoop loop = second_order();
        apply(loop);
        expect_throws([&] { loop_figures(loop); }, "loop figures with " + what);
        expect_throws([&] { step_error(loop, 100e-9); }, "step error with " + what);
    }
    LinearLoop unclocked = second_order();
    unclocked.reference = 0;
    expect_throws([&] { step_error(unclocked, 100e-9); }, "step error without a reference");

    // loops whose crossover lies just under the grid and far under it, and one whose closed loop
    // stays up past the grid
    LinearLoop slow = second_order();
    slow.icp = 3e-10;
    expect_throws([&] { loop_figures(slow); }, "figures of a loop at 0.8 of unity gain at 1 kHz");
    LinearLoop dead = second_order();
    dead.icp = 1e-15;
    expect_throws([&] { loop_figures(dead); }, "figures of a loop far under unity gain at 1 kHz");
    LinearLoop fast = second_order();
    fast.icp *= 1e6;
    expect_throws([&] { loop_figures(fast); }, "figures of a loop that does not fall 3 dB below 100 GHz");
}

// a loop of open gain near 1e4 at 100 MHz passes the pump's, R1's and the divider's noise as in band:
// the pump's as S Ton / Tref (2 pi N / Icp)^2 / 2, the divider's as N^2 L, and R1's as 4kT R1 / 2
// (2 pi N / Icp)^2 |1 / (R1 + 1 / (s C1))|^2, whose integral is closed
void jitter_shares()
{
    Parameters p = typical();
    Table quiet;
    quiet.add(1e3, -250);
    quiet.add(1e9, -250);
    Table pump;
    pump.add(1e3, 1e-20);
    pump.add(1e9, 1e-20);
    Table divider;
    divider.add(1e3, -150);
    divider.add(1e9, -150);
    p.osc_noise = quiet;
    p.pump_noise = pump;
    p.divider_noise = divider;

    LinearLoop loop = second_order();
    loop.icp = 1e-3;
    loop.kvco = 1e14;
    loop.r1 = 1e3;
    loop.c1 = 1e-12;
    loop.c2 = 1e-16;
    Jitter j = jitter(p, loop);

    double span = 1e8 - 1e4;
    double scale = 2 * pi * loop.f0;
    double in_band = std::pow(2 * pi * loop.divide / loop.icp, 2);
    double share = p.reset_pulse * p.reference;
    double pump_rms = std::sqrt(2 * 0.5 * 1e-20 * share * in_band * span) / scale;
    double divider_rms = std::sqrt(2 * 1e-15 * loop.divide * loop.divide * span) / scale;
    double tau = loop.r1 * loop.c1;
    auto rolled = [tau](double f) { return f - std::atan(2 * pi * tau * f) / (2 * pi * tau); };
    double thermal = 4 * 1.380649e-23 * (p.temperature + 273.15) * loop.r1;
    double r1_rms = std::sqrt(2 * 0.5 * thermal * in_band / (loop.r1 * loop.r1) * (rolled(1e8) - rolled(1e4))) / scale;

    expect_near(j.pump / pump_rms, 1, 2e-3, "pump's share in band over its closed form");
    expect_near(j.divider / divider_rms, 1, 2e-3, "divider's share in band over its closed form");
    expect_near(j.r1 / r1_rms, 1, 2e-3, "R1's share in band over its closed form");
    expect(j.oscillator < 1e-20, "a quiet oscillator adds no jitter");
    expect_near(j.total / std::sqrt(pump_rms * pump_rms + divider_rms * divider_rms + r1_rms * r1_rms), 1, 2e-3,
                "the total of every share in power");
}

void jitter_refused()
{
    Parameters p = typical();
    LinearLoop loop = linear_loop(p, 7, 0.6);
    LinearLoop silent = loop;
    silent.f0 = 0;
    expect_throws([&] { jitter(p, silent); }, "jitter without the oscillator's frequency");
    LinearLoop garbled = loop;
    garbled.c1 = std::nan("");
    expect_throws([&] { jitter(p, garbled); }, "jitter of a loop with C1 not a number");
    expect_throws([&] { phase_noise(p, garbled, 10); }, "phase noise of a loop with C1 not a number");

    Parameters broken = p;
    Table osc;
    osc.add(1e3, -80);
    osc.add(1e6, std::nan(""));
    osc.add(1e9, -160);
    broken.osc_noise = osc;
    expect_throws([&] { jitter(broken, loop); }, "jitter of an oscillator row not a number");
    expect_throws([&] { phase_noise(broken, loop, 10); }, "phase noise of an oscillator row not a number");

    expect_throws([] { integrate_dbc([](double) { return -100.0; }, 0, 1e8); }, "an integral from 0 Hz");
    expect_throws([] { integrate_dbc([](double) { return -100.0; }, 1e8, 1e4); }, "an integral running down");
    expect_throws([] { integrate_dbc([](double f) { return f > 1e6 ? std::nan("") : -100.0; }, 1e4, 1e8); },
                  "an integral of a density not a number above 1 MHz");
}

// a reference's runs for gather: the cold start and relock in us, the lock vctl, the drifts and
// whether each drift's start held
ReferenceFigures reference_figures(double reference, double coldstart, double relock, double vctl,
                                   std::array<double, 2> drift, bool held = true, std::array<bool, 2> drift_held = {true, true})
{
    ReferenceFigures figures;
    figures.run.reference = reference;
    figures.run.coldstart = coldstart * 1e-6;
    figures.run.relock = relock * 1e-6;
    figures.run.vctl = vctl;
    figures.run.held = held;
    figures.run.relocked = held;
    if (!held)
        figures.run.failure = "no lock held";
    figures.drift = drift;
    figures.drift_held = drift_held;
    return figures;
}

// the worst of every figure over the references, found wherever it lies in their order
void summary_picks()
{
    std::vector<ReferenceFigures> runs = {
        reference_figures(305e6, 16.1, 0.9, 0.52, {0.61, 0.48}),
        reference_figures(308e6, 12.8, 1.4, 0.97, {1.12, 0.33}),
        reference_figures(311e6, 14.2, 1.1, 0.74, {0.88, 0.41}),
        reference_figures(314e6, 13.0, 1.0, 0.66, {0.29, 0.75}),
        reference_figures(317e6, 17.5, 1.2, 0.81, {1.18, 0.62}),
    };
    for (bool reversed : {false, true}) {
        std::vector<ReferenceFigures> order = runs;
        if (reversed)
            std::reverse(order.begin(), order.end());
        std::string how = reversed ? " in descending order" : " in ascending order";
        Summary s = gather(order);
        expect(s.references == 5, "five references" + how);
        expect(s.failed.empty(), "no failed reference" + how);
        expect_near(s.coldstart, 17.5e-6, 1e-15, "longest cold start" + how);
        expect_near(s.relock, 1.4e-6, 1e-15, "longest relock" + how);
        expect_near(s.lock[0], 0.52, 0, "lowest lock point" + how);
        expect_near(s.lock[1], 0.97, 0, "highest lock point" + how);
        expect_near(s.drift[0], 0.29, 0, "lowest drift vctl" + how);
        expect_near(s.drift[1], 1.18, 0, "highest drift vctl" + how);
    }

    // a reference that fails its cold start leaves its vctl out of the lock points and reads the
    // time-outs; one whose drift start does not hold fails too
    std::vector<ReferenceFigures> failing = runs;
    failing[1] = reference_figures(308e6, lock_timeout * 1e6, relock_timeout * 1e6, 1.31, {1.12, 0.33}, false);
    failing[3].drift_held = {true, false};
    Summary s = gather(failing);
    expect(s.failed == std::set<double>{308e6, 314e6}, std::to_string(s.failed.size())
                                                          + " failed references, 308 and 314 MHz expected");
    expect_near(s.lock[1], 0.81, 0, "highest lock point without the failed reference");
    expect_near(s.coldstart, lock_timeout, 1e-15, "the failed reference's cold start time-out");
    expect_near(s.relock, relock_timeout, 1e-15, "the failed reference's relock time-out");

    // where none holds, the last vctl of each
    std::vector<ReferenceFigures> dead;
    for (double vctl : {0.74, 0.71, 0.77})
        dead.push_back(reference_figures(300e6 + 1e6 * dead.size(), 60, 20, vctl, {0.5, 0.5}, false));
    Summary none = gather(dead);
    expect(none.failed.size() == 3, "every reference fails where none holds");
    expect_near(none.lock[0], 0.71, 0, "lowest last vctl where none holds");
    expect_near(none.lock[1], 0.77, 0, "highest last vctl where none holds");

    expect_throws([] { gather({}); }, "a summary of no reference");
    std::vector<ReferenceFigures> garbled = runs;
    garbled[2].run.vctl = std::nan("");
    expect_throws([&] { gather(garbled); }, "a summary with a lock point not a number");
    garbled = runs;
    garbled[4].drift[1] = std::nan("");
    expect_throws([&] { gather(garbled); }, "a summary with a drift not a number");
}

void references()
{
    Parameters p = typical();
    auto list = lock_references(p, 304.7e6, 320.3e6);
    expect(list.front() == 304.7e6 && list.back() == 320.3e6, "the usable range's ends are run");
    int boundaries = 0;
    for (int code = 0; code + 1 < band_count; ++code) {
        double boundary = 0.5 * (p.frequency(code, p.vmid) + p.frequency(code + 1, p.vmid)) / p.divide;
        if (boundary < 304.7e6 || boundary > 320.3e6)
            continue;
        ++boundaries;
        bool found = false;
        for (double r : list)
            found = found || std::fabs(r - boundary) < 1;
        expect(found, "boundary between bands " + std::to_string(code) + " and " + std::to_string(code + 1));
    }
    expect(boundaries >= 4, "the usable range spans several band boundaries");

    // the realign's pairing point, 1 / (latency + reset_pulse) = 303.95 MHz, only where it is in range
    double pairing = 1 / (p.latency + p.reset_pulse);
    auto count_near = [](const std::vector<double>& found, double period, double span) {
        int count = 0;
        for (double r : found)
            count += std::fabs(1 / r - period) <= span + 1e-16;
        return count;
    };
    auto wide = lock_references(p, 300e6, 320.3e6);
    expect(count_near(wide, 1 / pairing, 0) == 1, "a reference on the pairing point");
    expect(count_near(wide, 1 / pairing - 0.5e-12, 0.55e-12) == 5, "the pairing point and 0.25 ps steps under it");
    expect(count_near(wide, 1 / pairing + 2e-12, 1.05e-12) == 9, "0.25 ps steps up to 3 ps over it");
    expect(count_near(list, 1 / pairing, 4e-12) == 0, "none outside the range asked for");
}

// the logic's own search lands on the band nearest the target, and the loop on the table's vctl
void chip_runs()
{
    Parameters p = typical();
    ReferenceRun run = lock_run(p, 312.5e6);
    int band = nearest_band(p, 10e9);
    expect(run.band == band, "the search picks band " + std::to_string(band) + ", got " + std::to_string(run.band));
    expect_near(run.vctl, tuning_voltage(p, band, 10e9), 0.01, "settled vctl against the table");
    // three 144-cycle windows and one of 528 ref4 cycles alone take 12.3 us
    expect(run.coldstart > 12.3e-6 && run.coldstart < 20e-6, "cold start " + std::to_string(run.coldstart * 1e6) + " us");
    expect(run.relock > 0.1e-6 && run.relock < 1.5e-6, "relock " + std::to_string(run.relock * 1e6) + " us");

    // codes from the search at 125 C, held while the die cools: the table's vctl at -40 C
    double to_cold = drift_run(p, 312.5e6, 125, -40);
    int hot_band = nearest_band(p.at_temperature(125), 10e9);
    expect_near(to_cold, tuning_voltage(p.at_temperature(-40), hot_band, 10e9), 0.01, "drift from 125 to -40 C");
    expect(to_cold < run.vctl, "cooling raises the tank, so vctl falls");

    // no drift leaves the lock point where it was
    Parameters flat = p;
    for (auto& [celsius, bands] : flat.band_at)
        bands = p.band;
    for (auto& [celsius, v] : flat.vmid_at)
        v = p.vmid;
    expect_near(drift_run(flat, 312.5e6, -40, 125), run.vctl, 0.01, "drift with unchanged tables");

    expect(run.held && run.relocked && run.failure.empty() && run.drops == 0, "a good reference holds and relocks");

    // no band reaches 270 MHz: the search never ends in a held lock, and both times read their time-outs
    ReferenceRun out = lock_run(p, 270e6);
    expect(!out.held && !out.relocked && !out.failure.empty(), "a reference that no band reaches fails");
    expect_near(out.coldstart, lock_timeout, 0, "cold start of an unreachable reference");
    expect_near(out.relock, relock_timeout, 0, "relock of an unreachable reference");
    expect(search_band(p, 270e6) == -1, "the search at an unreachable reference gives no band");

    // the search's flip between bands 7 and 8, from the boundary of the tables near 311.52 MHz
    auto flips = flip_references(p, 311.3e6, 311.8e6);
    expect(flips.size() == 2, "one flip gives two references");
    if (flips.size() == 2) {
        expect(flips[1] - flips[0] < 1e-6 * flips[0], "the flip's references lie within 1 ppm");
        int below = search_band(p, flips[0]);
        int above = search_band(p, flips[1]);
        expect(below == 8 && above == 7, "bands " + std::to_string(below) + " and " + std::to_string(above)
                                             + " either side of the flip, 8 and 7 expected");
    }
}

// tt.params's figures before the failing cases were reported, in the order printed, the linear loop's
// with the oscillator's local slope
void good_case_unchanged()
{
    const std::vector<std::pair<std::string, double>> before = {
        {"bw_mhz", 3.18102}, {"peaking_db", 1.27634}, {"phase_margin_deg", 57.8237}, {"rj_ps", 0.199612},
        {"rj_osc_ps", 0.171635}, {"rj_pump_ps", 0.0940846}, {"rj_r1_ps", 0.0391721}, {"coldstart_us", 15.2526},
        {"relock_us", 1.11327}, {"vctl_lock_min_v", 0.508644}, {"vctl_lock_max_v", 1.09313},
        {"vctl_drift_min_v", 0.202378}, {"vctl_drift_max_v", 1.64531}, {"failed_references", 0}};
    int status = 0;
    auto figures = figures_of(capture("summary " + cases + "/tt.params", status));
    expect(status == 0, "summary on tt.params exits 0");
    expect(figures.size() == before.size(), "summary on tt.params prints " + std::to_string(figures.size())
                                                + " lines, " + std::to_string(before.size()) + " expected");
    for (std::size_t i = 0; i < std::min(figures.size(), before.size()); ++i) {
        expect(figures[i].first == before[i].first, "line " + std::to_string(i + 1) + " is " + figures[i].first
                                                        + ", " + before[i].first + " expected");
        expect_near(figures[i].second, before[i].second, 1e-5 * std::fabs(before[i].second) + 1e-9,
                    "tt.params " + before[i].first);
    }
}

// a dead pump: no reference holds lock, every one is counted, and every case still gives a figure
void dead_pump()
{
    Parameters dead = parse_parameters(edited(file_text(cases + "/tt.params"), {}, 1e-4), "dead pump");
    Summary s = summary(dead);
    expect(s.references > 30, "the dead pump's summary runs every reference");
    expect(s.failed.size() == s.references, std::to_string(s.failed.size()) + " of " + std::to_string(s.references)
                                                + " references counted failed with a dead pump");
    expect_near(s.coldstart, lock_timeout, 0, "dead pump's cold start");
    expect_near(s.relock, relock_timeout, 0, "dead pump's relock");
    expect(!s.nominal_held, "the dead pump's nominal reference does not hold");
    expect(std::fabs(s.vctl - dead.vmid) < 0.05, "the dead pump's last vctl stays near vmid");
    expect_near(s.drift[1], 2 * dead.vdda, 1e-12, "a drift band that cannot reach the target reads the bracket's end");

    std::string path = temporary("liftick-model-test-dead.params", edited(file_text(cases + "/tt.params"), {}, 1e-4));
    int status = 0;
    auto figures = figures_of(capture("summary " + path, status));
    expect(status == 0, "summary on a dead pump exits 0");
    expect_near(figure(figures, "failed_references"), static_cast<double>(s.failed.size()), 0,
                "failed_references printed for the dead pump");
    expect_near(figure(figures, "coldstart_us"), lock_timeout * 1e6, 1e-6, "coldstart_us printed for the dead pump");
    expect_near(figure(figures, "relock_us"), relock_timeout * 1e6, 1e-6, "relock_us printed for the dead pump");
    expect(figure(figures, "bw_mhz") < 0.1, "the dead pump's bandwidth from its last vctl");
    std::remove(path.c_str());
}

// without noise rows the summary prints no jitter line at all; the noise rows come together
void without_noise()
{
    std::string whole = file_text(cases + "/tt.params");
    std::string quiet = edited(whole, {"osc_noise", "pump_noise"});
    Parameters p = parse_parameters(quiet, "no noise");
    expect(p.osc_noise.size() == 0 && p.pump_noise.size() == 0, "a file without noise rows reads");
    expect_throws([&] { jitter(p, linear_loop(p, 7, 0.6)); }, "jitter without noise rows");
    expect_throws([&] { parse_parameters(edited(whole, {"osc_noise"}), "pump only"); }, "pump_noise without osc_noise");
    expect_throws([&] { parse_parameters(edited(whole, {"pump_noise"}), "osc only"); }, "osc_noise without pump_noise");
    expect_throws([&] { parse_parameters(quiet + "divider_noise 1e4 -150\ndivider_noise 1e8 -150\n", "divider only"); },
                  "divider_noise without the others");
    expect_throws([&] { parse_parameters(quiet + "osc_noise 1e6 -100\npump_noise 1e6 1e-22\n", "one row each"); },
                  "noise rows of one row each");

    std::string path = temporary("liftick-model-test-quiet.params", quiet);
    int status = 0;
    auto figures = figures_of(capture("summary " + path, status));
    expect(status == 0, "summary without noise rows exits 0");
    const std::vector<std::string> names = {"bw_mhz", "peaking_db", "phase_margin_deg", "coldstart_us", "relock_us",
                                            "vctl_lock_min_v", "vctl_lock_max_v", "vctl_drift_min_v",
                                            "vctl_drift_max_v", "failed_references"};
    expect(figures.size() == names.size(), "summary without noise rows prints " + std::to_string(figures.size())
                                               + " lines, " + std::to_string(names.size()) + " expected");
    for (std::size_t i = 0; i < std::min(figures.size(), names.size()); ++i)
        expect(figures[i].first == names[i], "line " + std::to_string(i + 1) + " without noise rows is "
                                                 + figures[i].first + ", " + names[i] + " expected");
    for (const auto& [name, value] : figures)
        expect(name.rfind("rj", 0) != 0, "a jitter line without noise rows: " + name);
    auto with = figures_of(capture("summary " + cases + "/tt.params", status));
    for (const auto& name : names)
        expect_near(figure(figures, name), figure(with, name), 0, name + " without noise rows against with them");
    expect(run("noise " + path + " --out /dev/null") != 0, "noise without noise rows fails");
    std::remove(path.c_str());
}

// the loop bench's parameters at fast with the pump's mirror at half width: below the search's flip
// near 305.318 MHz the first search takes band 13 on an overshoot and its lock flag drops 0.35 us
// later, twice, before a third search holds on band 12
void lock_that_drops()
{
    Parameters p = load_parameters(cases + "/pump_half_fast.params");
    auto flips = flip_references(p, 305.2e6, 305.4e6);
    expect(flips.size() == 2, "one flip near 305.318 MHz in the fault's fast file");
    if (flips.size() != 2)
        return;
    ReferenceRun below = lock_run(p, flips[0]);
    expect(below.held && below.band == 12 && below.drops == 2 && !below.failure.empty(),
           "below the flip: two lock flags dropped, then band 12 held, counted as failed (band "
               + std::to_string(below.band) + ", " + std::to_string(below.drops) + " dropped)");
    expect_near(below.coldstart * 1e6, 46.561, 0.01, "cold start to the lock that holds, us");
    ReferenceRun above = lock_run(p, flips[1]);
    expect(above.held && above.band == 12 && above.drops == 0 && above.failure.empty(),
           "above the flip: band 12 at the first lock flag");
    expect(above.coldstart < 20e-6, "above the flip the cold start is a normal one");

    const std::vector<std::pair<std::string, double>> wanted = {
        {"bw_mhz", 1.14779}, {"coldstart_us", 46.561}, {"relock_us", 1.87145}, {"failed_references", 1}};
    int status = 0;
    auto figures = figures_of(capture("summary " + cases + "/pump_half_fast.params", status));
    expect(status == 0, "summary on the fault's fast file exits 0");
    for (const auto& [name, value] : wanted)
        expect_near(figure(figures, name), value, 1e-5 * value, "the fault's fast file: " + name);
}

// tt.params with the pump scaled and a flat leak: a weak pump whose lock flag drops every time, and
// a leak that pulls vctl so far through the reference loss that the logic searches again
void failing_runs()
{
    auto weakened = [](double scale, double leak) {
        Parameters p = typical();
        Table up;
        Table down;
        for (const auto& row : p.i_up.points())
            up.add(row[0], scale * row[1]);
        for (const auto& row : p.i_down.points())
            down.add(row[0], scale * row[1]);
        p.i_up = up;
        p.i_down = down;
        Table flat;
        flat.add(0, leak);
        flat.add(1.5, leak);
        p.leak = flat;
        return p;
    };

    ReferenceRun weak = lock_run(weakened(0.15, 3e-6), 312.5e6);
    expect(!weak.held && !weak.relocked && weak.drops == 3, "a weak pump's lock flag drops three times and never holds ("
                                                               + std::to_string(weak.drops) + " dropped)");
    expect_near(weak.coldstart, lock_timeout, 0, "cold start of a lock that never holds");
    expect_near(weak.relock, relock_timeout, 0, "relock of a lock that never holds");

    ReferenceRun pulled = lock_run(weakened(0.3, 100e-6), 312.5e6);
    expect(pulled.held && !pulled.relocked && pulled.failure.find("searched again") != std::string::npos,
           "a leak that forces a new search fails the relock: " + pulled.failure);
    expect(pulled.coldstart > 12.3e-6 && pulled.coldstart < 20e-6, "its cold start is a normal one");
    expect_near(pulled.relock, relock_timeout, 0, "relock where the logic searched again");

    ReferenceRun slow = lock_run(weakened(0.3, 30e-6), 312.5e6);
    expect(slow.held && slow.relocked && slow.failure.empty(), "a slow relock without a search holds");
    expect(slow.relock > 1.5e-6 && slow.relock < 3e-6, "a slow relock reads its own time ("
                                                             + std::to_string(slow.relock * 1e6) + " us)");
}

void program_step()
{
    std::string out = (std::filesystem::temp_directory_path() / "liftick-model-test-step.csv").string();
    expect(run("step " + cases + "/tt.params --band 7 --vctl 0.6488 --phase 1e-10 --cycles 10 --out " + out) == 0,
           "step runs");
    std::ifstream input(out);
    std::string line;
    std::getline(input, line);
    expect(line == "time_ns,difference_ps", "step header");
    int rows = 0;
    double first = 0;
    while (std::getline(input, line)) {
        if (rows == 0)
            first = std::stod(line.substr(line.find(',') + 1));
        ++rows;
    }
    expect(rows == 10, "step writes 10 rows");
    expect_near(first, 100, 0.5, "step's first row, ps");
    std::remove(out.c_str());
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: liftick-model-tests PROGRAM CASES\n";
        return 2;
    }
    program = argv[1];
    cases = argv[2];
    return run_all([] {
        closed_form_loop();
        loop_from_parameters();
        local_slope();
        pfd_gain();
        partial_drift_tables();
        jitter_integrals();
        noise_shapes();
        filter_exact();
        oscillator_phase();
        step_correction();
        settling_record();
        step_file();
        noise_file();
        bad_files();
        worst_pick();
        third_order_margin();
        loop_figures_refused();
        jitter_shares();
        jitter_refused();
        summary_picks();
        references();
        chip_runs();
        program_step();
        good_case_unchanged();
        dead_pump();
        without_noise();
        lock_that_drops();
        failing_runs();
    });
}
