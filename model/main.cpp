#include "model.hpp"
#include "summary.hpp"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>

using namespace liftick;

namespace {

const char* usage =
    "usage: liftick-model summary PARAMS\n"
    "       liftick-model step PARAMS --band B --vctl V --phase S --cycles K --out CSV\n"
    "       liftick-model noise PARAMS --out CSV\n"
    "       liftick-model gain PARAMS\n";

std::map<std::string, std::string> options(int argc, char** argv, int first, const std::vector<std::string>& allowed)
{
    std::map<std::string, std::string> result;
    for (int i = first; i < argc; i += 2) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc)
            throw Error(std::string("bad option ") + argv[i]);
        name = name.substr(2);
        bool known = false;
        for (const auto& a : allowed)
            known = known || a == name;
        if (!known || result.count(name))
            throw Error("unknown or repeated option --" + name);
        result[name] = argv[i + 1];
    }
    for (const auto& a : allowed)
        if (!result.count(a))
            throw Error("missing --" + a);
    return result;
}

double number(const std::string& text, const std::string& name)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty() || !std::isfinite(value))
        throw Error("--" + name + " is not a number: " + text);
    return value;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

int step(const Parameters& parameters, const std::map<std::string, std::string>& option)
{
    double band = number(option.at("band"), "band");
    double cycles = number(option.at("cycles"), "cycles");
    if (band != std::floor(band) || band < 0 || band >= band_count)
        throw Error("--band must be 0 to 15");
    if (parameters.band[static_cast<int>(band)].size() == 0)
        throw Error("no rows of band " + option.at("band") + " in the parameter file");
    if (cycles != std::floor(cycles) || cycles < 1 || cycles > 1e7)
        throw Error("--cycles must be a positive integer");
    auto rows = step_run(parameters, static_cast<int>(band), number(option.at("vctl"), "vctl"),
                         number(option.at("phase"), "phase"), static_cast<int>(cycles));
    std::ofstream output(option.at("out"));
    if (!output)
        throw Error("cannot write " + option.at("out"));
    output << "time_ns,difference_ps\n";
    char line[80];
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%.6f,%.4f\n", row.ref_edge * 1e9, row.difference * 1e12);
        output << line;
    }
    if (!output.flush())
        throw Error("cannot write " + option.at("out"));
    print("first_difference_ps", rows.front().difference * 1e12);
    print("last_difference_ps", rows.back().difference * 1e12);
    return 0;
}

LinearLoop nominal_loop(const Parameters& parameters, int& band, double& vctl)
{
    double target = parameters.reference * parameters.divide;
    band = nearest_band(parameters, target);
    vctl = tuning_voltage(parameters, band, target);
    return linear_loop(parameters, band, vctl);
}

int noise(const Parameters& parameters, const std::map<std::string, std::string>& option)
{
    if (parameters.osc_noise.size() == 0)
        throw Error("noise needs osc_noise rows in the parameter file");
    int band = 0;
    double vctl = 0;
    LinearLoop loop = nominal_loop(parameters, band, vctl);
    auto rows = phase_noise(parameters, loop, 20);
    std::ofstream output(option.at("out"));
    if (!output)
        throw Error("cannot write " + option.at("out"));
    output << "offset_hz,total,osc,pump,r1\n";
    char line[120];
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%.6g,%.3f,%.3f,%.3f,%.3f\n", row.offset, row.total, row.oscillator,
                      row.pump, row.r1);
        output << line;
    }
    if (!output.flush())
        throw Error("cannot write " + option.at("out"));
    std::cerr << "noise at band " << band << ", vctl " << vctl << " V\n";
    Jitter j = jitter(parameters, loop);
    print("rj_ps", j.total * 1e12);
    print("rj_osc_ps", j.oscillator * 1e12);
    print("rj_pump_ps", j.pump * 1e12);
    print("rj_r1_ps", j.r1 * 1e12);
    return 0;
}

// the linear loop's figures at the nominal reference's lock point, on a file that may hold the
// lock band alone
int gain(const Parameters& parameters)
{
    int band = 0;
    double vctl = 0;
    LinearLoop loop = nominal_loop(parameters, band, vctl);
    LoopFigures figures = loop_figures(loop);
    std::cerr << "gain at band " << band << ", vctl " << vctl << " V, Icp " << loop.icp * 1e6 << " uA, Kvco "
              << loop.kvco * 1e-6 << " MHz/V, crossover " << figures.crossover * 1e-6 << " MHz\n";
    print("bw_mhz", figures.bandwidth * 1e-6);
    print("peaking_db", figures.peaking);
    print("phase_margin_deg", figures.phase_margin);
    return 0;
}

int summarise(const Parameters& parameters)
{
    std::clock_t start = std::clock();
    Summary s = summary(parameters);
    std::cerr << "corner " << parameters.corner << ", " << s.references << " references, nominal band " << s.band
              << " at vctl " << s.vctl << " V, Icp " << s.linear.icp * 1e6 << " uA, Kvco " << s.linear.kvco * 1e-6
              << " MHz/V, crossover " << s.figures.crossover * 1e-6 << " MHz\n";
    if (s.has_noise && s.jitter.divider > 0)
        std::cerr << "divider share of rj " << s.jitter.divider * 1e12 << " ps\n";
    print("bw_mhz", s.figures.bandwidth * 1e-6);
    print("peaking_db", s.figures.peaking);
    print("phase_margin_deg", s.figures.phase_margin);
    if (s.has_noise) {
        print("rj_ps", s.jitter.total * 1e12);
        print("rj_osc_ps", s.jitter.oscillator * 1e12);
        print("rj_pump_ps", s.jitter.pump * 1e12);
        print("rj_r1_ps", s.jitter.r1 * 1e12);
    }
    print("coldstart_us", s.coldstart * 1e6);
    print("relock_us", s.relock * 1e6);
    print("vctl_lock_min_v", s.lock[0]);
    print("vctl_lock_max_v", s.lock[1]);
    print("vctl_drift_min_v", s.drift[0]);
    print("vctl_drift_max_v", s.drift[1]);
    print("failed_references", static_cast<double>(s.failed.size()));
    std::cerr << "cpu " << static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC << " s\n";
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 3) {
            std::cerr << usage;
            return 2;
        }
        std::string command = argv[1];
        if (command != "summary" && command != "step" && command != "noise" && command != "gain")
            throw Error("unknown command " + command);
        std::map<std::string, std::string> option;
        if (command == "step")
            option = options(argc, argv, 3, {"band", "vctl", "phase", "cycles", "out"});
        else if (command == "noise")
            option = options(argc, argv, 3, {"out"});
        else
            option = options(argc, argv, 3, {});
        Parameters parameters = load_parameters(argv[2], command == "step"                         ? Contents::step
                                                         : command == "noise" || command == "gain" ? Contents::noise
                                                                                                   : Contents::whole);
        if (command == "step")
            return step(parameters, option);
        if (command == "noise")
            return noise(parameters, option);
        if (command == "gain")
            return gain(parameters);
        return summarise(parameters);
    } catch (const std::exception& error) {
        std::cerr << "liftick-model: " << error.what() << "\n";
        return 1;
    }
}
