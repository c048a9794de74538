#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

// The continuous-time loop. It leaves out the PFD's sampling (the loop's crossover sits near a
// hundredth of the reference), the divider's and the PFD's delay, the reset pulse's charge from
// unequal up and down currents, the pump's change of current with vctl across a pulse, and the
// oscillator's gain changing over the phase error. It holds for small errors around one lock point.

namespace liftick {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

void positive(double value, const char* name)
{
    if (!(value > 0) || !std::isfinite(value))
        throw Error(std::string("the linear loop needs a positive ") + name + ", not " + std::to_string(value));
}

// the open loop's parts, which every figure needs
void check(const LinearLoop& loop)
{
    positive(loop.icp, "Icp");
    positive(loop.gain, "pfd gain");
    positive(loop.kvco, "Kvco");
    positive(loop.r1, "R1");
    positive(loop.c1, "C1");
    positive(loop.c2, "C2");
    positive(loop.divide, "division ratio");
}

Complex impedance(const LinearLoop& loop, Complex s)
{
    return 1.0 / (s * loop.c2 + 1.0 / (loop.r1 + 1.0 / (s * loop.c1)));
}

Complex open_gain(const LinearLoop& loop, double f)
{
    Complex s(0, 2 * pi * f);
    return loop.gain * loop.icp * loop.kvco * impedance(loop, s) / (static_cast<double>(loop.divide) * s);
}

double closed_magnitude(const LinearLoop& loop, double f)
{
    Complex g = open_gain(loop, f);
    return std::abs(g / (1.0 + g));
}

// a table read as straight lines on a log frequency axis, in dB
double log_table(const Table& table, double f) { return table(std::log10(f)); }

Table in_log(const Table& table, bool power)
{
    Table result;
    for (const auto& point : table.points())
        result.add(std::log10(point[0]), power ? 10 * std::log10(std::max(point[1], 1e-40)) : point[1]);
    return result;
}

struct Shares {
    double oscillator = 0;
    double pump = 0;
    double r1 = 0;
    double divider = 0;
};

struct Sources {
    Table osc;
    Table pump;
    Table divider;
    double on_share = 0;
    double temperature = 0;

    explicit Sources(const Parameters& parameters)
        : osc(in_log(parameters.osc_noise, false)), pump(in_log(parameters.pump_noise, true)),
          on_share(parameters.reset_pulse * parameters.reference), temperature(parameters.temperature)
    {
        if (parameters.divider_noise.size() >= 2)
            divider = in_log(parameters.divider_noise, false);
    }
};

// single-sided L(f) of each source at the output, closed loop, as a ratio per Hz
Shares shares(const Sources& sources, const LinearLoop& loop, double f)
{
    const Table& osc = sources.osc;
    const Table& pump = sources.pump;
    const Table& divider = sources.divider;

    Complex s(0, 2 * pi * f);
    Complex g = open_gain(loop, f);
    Complex z = impedance(loop, s);
    Complex to_phase = 2 * pi * loop.kvco / s / (1.0 + g);

    Shares result;
    result.oscillator = std::pow(10.0, log_table(osc, f) / 10) * std::norm(1.0 / (1.0 + g));
    double current = std::pow(10.0, log_table(pump, f) / 10) * sources.on_share;
    result.pump = 0.5 * current * std::norm(z * to_phase);
    double thermal = 4 * boltzmann * (sources.temperature + 273.15) * loop.r1;
    Complex branch = 1.0 / (loop.r1 + 1.0 / (s * loop.c1));
    result.r1 = 0.5 * thermal * std::norm(z * branch * to_phase);
    if (divider.size() >= 2)
        result.divider = std::pow(10.0, log_table(divider, f) / 10) * loop.divide * loop.divide
                         * std::norm(g / (1.0 + g));
    for (double share : {result.oscillator, result.pump, result.r1, result.divider})
        if (!std::isfinite(share))
            throw Error("a noise share at " + std::to_string(f) + " Hz is not a number");
    return result;
}

double integrate(const std::function<double(double)>& density, double low, double high)
{
    if (!(low > 0) || !(high > low))
        throw Error("integration needs 0 < low < high");
    // simpson's rule in ln f, 200 intervals a decade
    int intervals = 2 * static_cast<int>(std::ceil(100 * std::log10(high / low)));
    double step = std::log(high / low) / intervals;
    double sum = 0;
    for (int i = 0; i <= intervals; ++i) {
        double f = low * std::exp(i * step);
        double weight = (i == 0 || i == intervals) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * density(f) * f;
    }
    if (!std::isfinite(sum))
        throw Error("the density to integrate is not a number everywhere");
    return sum * step / 3;
}

constexpr double jitter_low = 10e3;
constexpr double jitter_high = 100e6;

}

LinearLoop linear_loop(const Parameters& parameters, int band, double vctl)
{
    LinearLoop loop;
    loop.icp = 0.5 * (parameters.i_up(vctl) + parameters.i_down(vctl));
    loop.gain = parameters.pfd_gain;
    loop.kvco = parameters.band.at(band).local_slope(vctl);
    loop.r1 = parameters.r1;
    loop.c1 = parameters.c1;
    loop.c2 = parameters.c2;
    loop.divide = parameters.divide;
    loop.reference = parameters.reference;
    loop.f0 = parameters.frequency(band, vctl);
    loop.temperature = parameters.temperature;
    if (!(loop.icp > 0) || !(loop.kvco > 0))
        throw Error("the loop needs a positive pump current and oscillator gain at vctl " + std::to_string(vctl));
    return loop;
}

LoopFigures loop_figures(const LinearLoop& loop)
{
    check(loop);
    LoopFigures figures;
    constexpr double low = 1e3;
    constexpr double high = 1e11;
    constexpr int points = 4000;
    double ratio = std::pow(high / low, 1.0 / points);
    double half = 1 / std::sqrt(2.0);
    // the grid starts at 1 kHz, so a crossover under it would read as the grid's first point
    if (!(std::abs(open_gain(loop, low)) > 1))
        throw Error("the open loop's gain is under 1 at 1 kHz");

    // peaking on the grid, then refined by golden section
    double best = low;
    double best_value = 0;
    for (double f = low; f <= high; f *= ratio) {
        double value = closed_magnitude(loop, f);
        if (value > best_value) {
            best_value = value;
            best = f;
        }
    }
    double a = best / ratio;
    double b = best * ratio;
    for (int i = 0; i < 100; ++i) {
        double m1 = b - 0.618034 * (b - a);
        double m2 = a + 0.618034 * (b - a);
        if (closed_magnitude(loop, m1) > closed_magnitude(loop, m2))
            b = m2;
        else
            a = m1;
    }
    best = 0.5 * (a + b);
    figures.peaking = 20 * std::log10(std::max(closed_magnitude(loop, best), best_value));

    // -3 dB: the first fall under 1/sqrt(2) above the peak
    double f = best;
    while (f < high && closed_magnitude(loop, f) >= half)
        f *= ratio;
    if (f >= high)
        throw Error("the closed loop does not fall 3 dB below 100 GHz");
    a = f / ratio;
    b = f;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(a * b);
        (closed_magnitude(loop, middle) >= half ? a : b) = middle;
    }
    figures.bandwidth = std::sqrt(a * b);

    // crossover and phase margin
    f = low;
    while (f < high && std::abs(open_gain(loop, f)) > 1)
        f *= ratio;
    a = f / ratio;
    b = f;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(a * b);
        (std::abs(open_gain(loop, middle)) > 1 ? a : b) = middle;
    }
    figures.crossover = std::sqrt(a * b);
    figures.phase_margin = 180 + std::arg(open_gain(loop, figures.crossover)) * 180 / pi;
    return figures;
}

double step_error(const LinearLoop& loop, double t)
{
    check(loop);
    positive(loop.reference, "reference");
    // error e in units of the step, the filter's voltages as departures from lock
    double period = 1 / loop.reference;
    double gain = loop.kvco * period / loop.divide;
    double decay = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    int steps = std::max(100, static_cast<int>(std::ceil(t / std::min(1e-12, decay / 50))));
    double h = t / steps;
    auto rates = [&](const std::array<double, 3>& x) {
        double current = loop.gain * loop.icp * x[0] / period;
        double through = (x[1] - x[2]) / loop.r1;
        return std::array<double, 3>{-gain * x[1], (current - through) / loop.c2, through / loop.c1};
    };
    std::array<double, 3> x{1, 0, 0};
    for (int i = 0; i < steps; ++i) {
        auto k1 = rates(x);
        std::array<double, 3> y;
        for (int j = 0; j < 3; ++j)
            y[j] = x[j] + 0.5 * h * k1[j];
        auto k2 = rates(y);
        for (int j = 0; j < 3; ++j)
            y[j] = x[j] + 0.5 * h * k2[j];
        auto k3 = rates(y);
        for (int j = 0; j < 3; ++j)
            y[j] = x[j] + h * k3[j];
        auto k4 = rates(y);
        for (int j = 0; j < 3; ++j)
            x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
    }
    return x[0];
}

double integrate_dbc(const std::function<double(double)>& dbc, double low, double high)
{
    return integrate([&](double f) { return std::pow(10.0, dbc(f) / 10); }, low, high);
}

std::vector<NoiseRow> phase_noise(const Parameters& parameters, const LinearLoop& loop, int points_per_decade)
{
    if (parameters.osc_noise.size() == 0 || parameters.pump_noise.size() == 0)
        throw Error("the phase noise needs osc_noise and pump_noise rows");
    check(loop);
    std::vector<NoiseRow> rows;
    Sources sources(parameters);
    int count = 4 * points_per_decade;
    for (int i = 0; i <= count; ++i) {
        double f = jitter_low * std::pow(10.0, static_cast<double>(i) / points_per_decade);
        Shares share = shares(sources, loop, f);
        auto db = [](double value) { return 10 * std::log10(std::max(value, 1e-300)); };
        rows.push_back({f, db(share.oscillator + share.pump + share.r1 + share.divider), db(share.oscillator),
                        db(share.pump), db(share.r1)});
    }
    return rows;
}

Jitter jitter(const Parameters& parameters, const LinearLoop& loop)
{
    if (parameters.osc_noise.size() == 0 || parameters.pump_noise.size() == 0)
        throw Error("the jitter needs osc_noise and pump_noise rows");
    check(loop);
    positive(loop.f0, "oscillator frequency");
    Sources sources(parameters);
    auto rms = [&](double Shares::*source) {
        double area = integrate([&](double f) { return shares(sources, loop, f).*source; }, jitter_low,
                                jitter_high);
        return std::sqrt(2 * area) / (2 * pi * loop.f0);
    };
    Jitter result;
    result.oscillator = rms(&Shares::oscillator);
    result.pump = rms(&Shares::pump);
    result.r1 = rms(&Shares::r1);
    result.divider = rms(&Shares::divider);
    result.total = std::sqrt(result.oscillator * result.oscillator + result.pump * result.pump
                             + result.r1 * result.r1 + result.divider * result.divider);
    return result;
}

int nearest_band(const Parameters& parameters, double target)
{
    // a noise file holds the lock band alone
    int best = -1;
    for (int code = 0; code < band_count; ++code)
        if (parameters.band[code].size() > 0
            && (best < 0 || std::fabs(parameters.frequency(code, parameters.vmid) - target)
                                < std::fabs(parameters.frequency(best, parameters.vmid) - target)))
            best = code;
    if (best < 0)
        throw Error("no band has rows");
    return best;
}

double tuning_voltage(const Parameters& parameters, int band, double target)
{
    const Table& table = parameters.band.at(band);
    double low = -parameters.vdda;
    double high = 2 * parameters.vdda;
    if ((table(low) - target) * (table(high) - target) > 0)
        throw Error("band " + std::to_string(band) + " does not reach " + std::to_string(target) + " Hz");
    bool rising = table(high) > table(low);
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        ((table(middle) < target) == rising ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

std::vector<double> lock_references(const Parameters& parameters, double low, double high)
{
    std::vector<double> references;
    constexpr int grid = 12;
    for (int i = 0; i <= grid; ++i)
        references.push_back(low + (high - low) * i / grid);

    // the last search window counts both edges of fb4 over 512 ref4 cycles, 1,024 counts at lock
    constexpr double count = 1.0 / 1024;
    std::vector<double> centres;
    for (int code = 0; code < band_count; ++code)
        centres.push_back(parameters.frequency(code, parameters.vmid));
    std::sort(centres.begin(), centres.end());
    for (std::size_t i = 0; i + 1 < centres.size(); ++i) {
        double boundary = 0.5 * (centres[i] + centres[i + 1]) / parameters.divide;
        for (double share : {-1.5 * count, 0.0, 1.5 * count}) {
            double reference = boundary * (1 + share);
            if (reference >= low && reference <= high)
                references.push_back(reference);
        }
    }

    // The realigned divider's first edge comes latency after a reference edge. Where the PFD's
    // reset ends a few ps before the next reference edge, that edge is taken and paired with the
    // first fb edge, so the loop sees almost a whole period of error and slips a cycle.
    constexpr double pairing_step = 0.25e-12;
    for (int step = -4; step <= 12; ++step) {
        double reference = 1 / (parameters.latency + parameters.reset_pulse + step * pairing_step);
        if (reference >= low && reference <= high)
            references.push_back(reference);
    }
    std::sort(references.begin(), references.end());
    return references;
}

}
