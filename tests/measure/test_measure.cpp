#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

using namespace liftick;

namespace {

std::string program;
std::string cases;
std::string scratch;
std::vector<std::string> problems;

void expect(bool condition, const std::string& message)
{
    if (!condition)
        problems.push_back(message);
}

void expect_near(double value, double wanted, double tolerance, const std::string& what)
{
    std::ostringstream message;
    message.precision(10);
    message << what << " is " << value << ", expected " << wanted << " within " << tolerance;
    expect(std::fabs(value - wanted) <= tolerance, message.str());
}

// waveform files

std::string write_wave(const std::string& name, const std::vector<std::string>& columns, int samples,
                       const std::function<std::vector<double>(int)>& row)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    for (const std::string& column : columns)
        std::fprintf(file, " %s", column.c_str());
    std::fprintf(file, "\n");
    for (int i = 0; i < samples; ++i) {
        for (double value : row(i))
            std::fprintf(file, " %.15e", value);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

// logic level with 20 ps ramps centred on each edge, rises and falls alternating
double logic(double t, const std::vector<double>& rises, const std::vector<double>& falls)
{
    auto ramp = [t](double edge) { return std::clamp((t - edge + 10e-12) / 20e-12, 0.0, 1.0); };
    double value = 0;
    for (double edge : rises)
        value += ramp(edge);
    for (double edge : falls)
        value -= ramp(edge);
    return 1.2 * value;
}

const double pi = 3.14159265358979323846;

std::string sine_file()
{
    return write_wave("sine.txt", {"time", "v(tank_p)", "v(tank_n)"}, 1001, [](int i) {
        double t = i * 2e-12;
        double wave = 0.15 * std::sin(2 * pi * 10e9 * t + 0.3);
        return std::vector<double>{t, 0.9 + wave, 0.9 - wave};
    });
}

std::string pulse_file()
{
    return write_wave("pulse.txt", {"time", "clk"}, 5001, [](int i) {
        double t = i * 1e-12;
        return std::vector<double>{t, logic(t, {1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9}, {1.25e-9, 2.5e-9, 3.5e-9})};
    });
}

// phase detector record: reference at 312.5 MHz, fb rising a signed lead in ps after it, up and dn per cycle
struct Edges {
    std::vector<double> ref_rises, ref_falls, fb_rises, fb_falls, up_rises, up_falls, dn_rises, dn_falls;
};

struct Record {
    Series time, reference, feedback, up, down;
};

Edges lock_edges(const std::vector<double>& leads)
{
    Edges edges;
    for (std::size_t k = 0; k < leads.size(); ++k) {
        double edge = 2e-9 + 3.2e-9 * k;
        double lead = leads[k] * 1e-12;
        edges.ref_rises.push_back(edge);
        edges.ref_falls.push_back(edge + 1.6e-9);
        edges.fb_rises.push_back(edge + lead);
        edges.fb_falls.push_back(edge + lead + 1.6e-9);
        if (lead >= 0) {
            edges.up_rises.push_back(edge);
            edges.dn_rises.push_back(edge + lead);
            edges.up_falls.push_back(edge + lead + 50e-12);
            edges.dn_falls.push_back(edge + lead + 50e-12);
        } else {
            edges.dn_rises.push_back(edge + lead);
            edges.up_rises.push_back(edge);
            edges.dn_falls.push_back(edge + 50e-12);
            edges.up_falls.push_back(edge + 50e-12);
        }
    }
    return edges;
}

Record sample(const Edges& edges)
{
    // stop 1 ns after the last reference edge, leaving its cycle incomplete
    Record record;
    int samples = static_cast<int>(std::lround(edges.ref_rises.back() / 5e-12)) + 201;
    for (int i = 0; i < samples; ++i) {
        double t = i * 5e-12;
        record.time.push_back(t);
        record.reference.push_back(logic(t, edges.ref_rises, edges.ref_falls));
        record.feedback.push_back(logic(t, edges.fb_rises, edges.fb_falls));
        record.up.push_back(logic(t, edges.up_rises, edges.up_falls));
        record.down.push_back(logic(t, edges.dn_rises, edges.dn_falls));
    }
    return record;
}

Record lock_record(const std::vector<double>& leads)
{
    return sample(lock_edges(leads));
}

// running the program

struct Result {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, std::string> figures;

    double number(const std::string& name) const
    {
        auto found = figures.find(name);
        return found == figures.end() ? NAN : std::atof(found->second.c_str());
    }
};

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

Result run(const std::vector<std::string>& arguments)
{
    std::string command = quote(program);
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    command += " >" + quote(scratch + "/out") + " 2>" + quote(scratch + "/err");

    Result result;
    int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = slurp(scratch + "/out");
    result.err = slurp(scratch + "/err");

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

void expect_success(const Result& result)
{
    expect(result.status == 0, "status " + std::to_string(result.status) + ", stderr: " + result.err);
}

void expect_failure(const Result& result)
{
    expect(result.status == 2, "status " + std::to_string(result.status) + ", expected 2");
    expect(result.out.empty(), "a failure printed: " + result.out);
    bool one_line = !result.err.empty() && result.err.find('\n') == result.err.size() - 1;
    expect(one_line, "stderr is not one line: " + result.err);
}

// a copy of a written record with a letter after the last number of its middle line, so that the
// number's value is kept and only the reader can refuse it
std::string garbled(const std::string& path)
{
    std::vector<std::string> lines;
    std::istringstream text(slurp(path));
    for (std::string line; std::getline(text, line);)
        lines.push_back(line);
    if (lines.size() < 3)
        throw std::runtime_error(path + ": too short to garble");
    lines[lines.size() / 2] += "x";

    std::string copy = scratch + "/garbled_" + path.substr(path.rfind('/') + 1);
    std::ofstream output(copy);
    for (const std::string& line : lines)
        output << line << "\n";
    return copy;
}

// cases

void freq_differential()
{
    Result result = run({"freq", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--name", "f_tank"});
    expect_success(result);
    expect_near(result.number("f_tank"), 10e9, 10e6, "f_tank");
}

void freq_single_ended_window()
{
    Result result = run({"freq", sine_file(), "--pos", "v(tank_p)", "--level", "0.9", "--from", "0.5e-9",
                         "--to", "1.5e-9", "--name", "f_tank"});
    expect_success(result);
    expect_near(result.number("f_tank"), 10e9, 10e6, "f_tank");
}

void freq_needs_level()
{
    expect_failure(run({"freq", sine_file(), "--pos", "v(tank_p)", "--name", "f_tank"}));
}

void freq_too_few_edges()
{
    // one rising edge (195 ps) in this window
    expect_failure(run({"freq", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", "0.1e-9",
                        "--to", "0.25e-9", "--name", "f_tank"}));
    expect_failure(run({"freq", cases + "/short_record.txt", "--pos", "clk", "--level", "0.6", "--name", "f_clk"}));
}

// differential clock at 10 GHz whose p side is high for the duty's share of each period, with 10 ps ramps
std::string duty_file(const std::string& name, double duty)
{
    std::vector<double> rises;
    std::vector<double> falls;
    for (int k = 0; k < 10; ++k) {
        rises.push_back(0.05e-9 + k * 100e-12);
        falls.push_back(rises.back() + duty * 100e-12);
    }
    return write_wave(name, {"time", "v(clk_p)", "v(clk_n)"}, 1101, [&](int i) {
        double t = i * 1e-12;
        double high = logic(t, rises, falls) / 1.2;
        return std::vector<double>{t, 0.9 + 0.3 * high, 1.2 - 0.3 * high};
    });
}

void duty_of_clocks()
{
    for (double duty : {0.5, 0.4}) {
        std::string file = duty_file("duty.txt", duty);
        Result result = run({"duty", file, "--pos", "v(clk_p)", "--neg", "v(clk_n)", "--from", "0.2e-9", "--name",
                             "d"});
        expect_success(result);
        expect_near(result.number("d"), 100 * duty, 0.01, "duty of a " + std::to_string(duty) + " clock");

        // the sides swapped, and one side against its mid level
        Result swapped = run({"duty", file, "--pos", "v(clk_n)", "--neg", "v(clk_p)", "--from", "0.2e-9", "--name",
                              "d"});
        expect_success(swapped);
        expect_near(swapped.number("d"), 100 * (1 - duty), 0.01, "duty with the sides swapped");
        Result single = run({"duty", file, "--pos", "v(clk_p)", "--level", "1.05", "--name", "d"});
        expect_success(single);
        expect_near(single.number("d"), 100 * duty, 0.01, "duty of one side");
    }
}

void duty_refused()
{
    std::string file = duty_file("duty_refused.txt", 0.4);
    // two rising edges, at 0.35 and 0.45 ns
    expect_failure(run({"duty", file, "--pos", "v(clk_p)", "--neg", "v(clk_n)", "--from", "0.3e-9", "--to",
                        "0.5e-9", "--name", "d"}));
    expect_failure(run({"duty", file, "--pos", "v(clk_p)", "--name", "d"}));
    expect_failure(run({"duty", file, "--pos", "v(clk_p)", "--neg", "v(clk_x)", "--name", "d"}));
    expect_failure(run({"duty", garbled(file), "--pos", "v(clk_p)", "--neg", "v(clk_n)", "--name", "d"}));
    expect_failure(run({"duty", scratch + "/absent.txt", "--pos", "v(clk_p)", "--neg", "v(clk_n)", "--name", "d"}));

    // a glitch puts a second falling edge in one period
    std::vector<double> rises{0.05e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.35e-9};
    std::vector<double> falls{0.09e-9, 0.18e-9, 0.22e-9, 0.29e-9, 0.39e-9};
    std::string glitch = write_wave("duty_glitch.txt", {"time", "clk"}, 501, [&](int i) {
        double t = i * 1e-12;
        return std::vector<double>{t, logic(t, rises, falls)};
    });
    expect_failure(run({"duty", glitch, "--pos", "clk", "--level", "0.6", "--name", "d"}));
}

void count_rise_and_fall()
{
    std::string file = pulse_file();
    Result rises = run({"count", file, "--pos", "clk", "--level", "0.6", "--edge", "rise", "--name", "n"});
    Result falls = run({"count", file, "--pos", "clk", "--level", "0.6", "--edge", "fall", "--name", "n"});
    Result early = run({"count", file, "--pos", "clk", "--level", "0.6", "--edge", "fall", "--to", "1.2e-9",
                        "--name", "n"});
    expect_success(rises);
    expect_success(falls);
    expect_success(early);
    expect(rises.figures["n"] == "4", "rising count " + rises.figures["n"] + ", expected 4");
    expect(falls.figures["n"] == "3", "falling count " + falls.figures["n"] + ", expected 3");
    expect(early.figures["n"] == "0", "falling count before 1.2 ns " + early.figures["n"] + ", expected 0");
}

void edges_of_pulse()
{
    std::string file = pulse_file();
    Result rises = run({"edges", file, "--pos", "clk", "--level", "0.6", "--edge", "rise", "--to", "2.2e-9"});
    Result falls = run({"edges", file, "--pos", "clk", "--level", "0.6", "--edge", "fall", "--to", "2.2e-9"});
    expect_success(rises);
    expect_success(falls);

    Table table = read_table(file);
    std::vector<double> rise_times = crossings(table.time(), table.column("clk"), 0.6, Edge::rise, {0, 2.2e-9});
    expect(rise_times.size() == 2, "rising edges before 2.2 ns: " + std::to_string(rise_times.size()));
    expect(rises.out.find("edge = ") == 0, "edges output: " + rises.out);
    expect_near(rises.number("edge"), 2.0e-9, 0.01e-12, "last rising edge");
    expect_near(falls.number("edge"), 1.25e-9, 0.01e-12, "falling edge");
    if (!rise_times.empty())
        expect_near(falls.number("edge") - rise_times.front(), 250e-12, 0.01e-12, "pulse width");
}

void swing_of_offset_sine()
{
    std::string file = write_wave("offset.txt", {"time", "out", "ref"}, 1001, [](int i) {
        double t = i * 1e-12;
        return std::vector<double>{t, 0.2 + 0.3 * std::sin(2 * pi * 10e9 * t), 0.1};
    });
    Result single = run({"swing", file, "--pos", "out", "--name", "out"});
    Result pair = run({"swing", file, "--pos", "out", "--neg", "ref", "--name", "diff"});
    expect_success(single);
    expect_success(pair);
    expect_near(single.number("out_pp"), 0.6, 1e-9, "out_pp");
    expect_near(single.number("out_max"), 0.5, 1e-9, "out_max");
    expect_near(single.number("out_min"), -0.1, 1e-9, "out_min");
    expect_near(pair.number("diff_max"), 0.4, 1e-9, "diff_max");
    expect_near(pair.number("diff_min"), -0.2, 1e-9, "diff_min");

    // no sample between 1.2 ps and 1.7 ps
    expect_failure(run({"swing", file, "--pos", "out", "--from", "1.2e-12", "--to", "1.7e-12", "--name", "out"}));
}

void power_of_two_supplies()
{
    // vdda delivers a current ramping from 10 mA to 20 mA, vddd sinks 2 mA
    std::string file = write_wave("supply.txt", {"time", "v(vdda)", "i(vdda)", "v(vddd)", "i(vddd)"}, 101,
                                  [](int i) {
                                      double t = i * 0.1e-9;
                                      return std::vector<double>{t, 1.2, -10e-3 - 1e-3 * i * 0.1, 1.5, 2e-3};
                                  });
    Result analog = run({"power", file, "--supply", "v(vdda):i(vdda)", "--name", "p_vdda"});
    Result both = run({"power", file, "--supply", "v(vdda):i(vdda)", "--supply", "v(vddd):i(vddd)", "--name", "p"});
    Result early = run({"power", file, "--supply", "v(vdda):i(vdda)", "--from", "0", "--to", "5e-9", "--name", "p"});
    expect_success(analog);
    expect_success(both);
    expect_success(early);
    expect_near(analog.number("p_vdda"), 18e-3, 1e-9, "p_vdda");
    expect_near(both.number("p"), 15e-3, 1e-9, "p with vddd sinking");
    expect_near(early.number("p"), 15e-3, 1e-9, "p_vdda over the first 5 ns");
}

std::string write_record(const Record& record, const std::string& name)
{
    return write_wave(name, {"time", "v(ref)", "v(fb)", "v(up)", "v(dn)"}, static_cast<int>(record.time.size()),
                      [&record](int i) {
                          return std::vector<double>{record.time[i], record.reference[i], record.feedback[i],
                                                     record.up[i], record.down[i]};
                      });
}

Result clean(const std::string& file, const std::vector<std::string>& extra = {})
{
    std::vector<std::string> arguments{"clean", file, "--ref", "v(ref)", "--fb", "v(fb)", "--up", "v(up)",
                                       "--dn", "v(dn)", "--level", "0.6", "--limit", "150e-12", "--name", "lock"};
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return run(arguments);
}

void clean_worst_first()
{
    Record record = lock_record({200, 200, 200, 120, 100, 100, -100, 500});
    std::string file = write_record(record, "lock.txt");
    std::string table = scratch + "/lock.csv";
    Result result = clean(file, {"--table", table});
    expect_success(result);
    expect_near(result.number("lock_cycles"), 4, 0, "lock_cycles");
    expect_near(result.number("lock_first_ps"), 200, 0.01, "lock_first_ps");
    expect_near(result.number("lock_last_ps"), -100, 0.01, "lock_last_ps");
    expect_near(result.number("lock_worst_ps"), 120, 0.01, "lock_worst_ps");

    std::istringstream rows(slurp(table));
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(rows, line))
        lines.push_back(line);
    expect(lines.size() == 8, "table has " + std::to_string(lines.size()) + " lines, expected 8");
    if (lines.size() == 8) {
        expect(lines[0] == "time_ns,difference_ps", "table header " + lines[0]);
        expect(lines[1] == "2.000000,200.0000", "first table row " + lines[1]);
        expect(lines[7] == "21.200000,-100.0000", "last table row " + lines[7]);
    }
}

void clean_from()
{
    Record record = lock_record({900, 800, 200, 100, 100, 90});
    std::string file = write_record(record, "lock_from.txt");
    Result result = clean(file, {"--from", "7e-9"});
    expect_success(result);
    expect_near(result.number("lock_first_ps"), 200, 0.01, "first difference after --from");
    expect_near(result.number("lock_cycles"), 2, 0, "clean cycles after --from");
    expect_failure(clean(file, {"--from", "1e-6"}));
}

void clean_worst_last()
{
    Record record = lock_record({200, 100, 100, 100, -130, 500});
    std::vector<PfdCycle> cycles = cycle_differences(record.time, record.reference, record.feedback, record.up,
                                                     record.down, 0.6);
    Clean result = clean_run(cycles, 150e-12);
    expect(cycles.size() == 5, "complete cycles " + std::to_string(cycles.size()) + ", expected 5");
    expect(result.cycles == 4, "clean cycles " + std::to_string(result.cycles) + ", expected 4");
    expect_near(result.last, -130e-12, 0.01e-12, "last difference");
    expect_near(result.worst, 130e-12, 0.01e-12, "worst difference");
    for (const PfdCycle& cycle : cycles)
        expect(cycle.fb_edges == 1 && cycle.up_pulse && cycle.dn_pulse,
               "cycle at " + std::to_string(cycle.edge * 1e9) + " ns lacks an fb edge or a pulse");

    Clean strict = clean_run(cycles, 120e-12);
    expect(strict.cycles == 0, "clean cycles under 120 ps " + std::to_string(strict.cycles) + ", expected 0");
}

// each fault alone in the third cycle from the end, with every difference under the limit
void clean_run_faults()
{
    std::vector<PfdCycle> good(6, PfdCycle{0, 40e-12, 1, true, true});
    for (std::size_t k = 0; k < good.size(); ++k)
        good[k].edge = 2e-9 + 3.2e-9 * k;
    good[4].difference = -90e-12;
    Clean whole = clean_run(good, 150e-12);
    expect(whole.cycles == 6, "clean cycles without a fault " + std::to_string(whole.cycles) + ", expected 6");
    expect_near(whole.worst, 90e-12, 1e-18, "worst difference without a fault");

    const std::vector<std::pair<std::string, std::function<void(PfdCycle&)>>> faults = {
        {"no fb edge", [](PfdCycle& cycle) { cycle.fb_edges = 0; }},
        {"two fb edges", [](PfdCycle& cycle) { cycle.fb_edges = 2; }},
        {"no up pulse", [](PfdCycle& cycle) { cycle.up_pulse = false; }},
        {"no dn pulse", [](PfdCycle& cycle) { cycle.dn_pulse = false; }},
        {"difference at the limit", [](PfdCycle& cycle) { cycle.difference = -150e-12; }},
    };
    for (const auto& [fault, apply] : faults) {
        std::vector<PfdCycle> cycles = good;
        apply(cycles[3]);
        Clean result = clean_run(cycles, 150e-12);
        expect(result.cycles == 2, "clean cycles with " + fault + " " + std::to_string(result.cycles)
                                       + ", expected 2");
        expect_near(result.worst, 90e-12, 1e-18, "worst difference with " + fault);
        expect_near(result.first, 40e-12, 1e-18, "first difference with " + fault);
    }
}

void clean_dead_pfd()
{
    Edges edges = lock_edges({100, 100, 100, 100, 100, 100, 100, 100});
    edges.up_rises.clear();
    edges.up_falls.clear();
    edges.dn_rises.clear();
    edges.dn_falls.clear();
    Result result = clean(write_record(sample(edges), "dead.txt"));
    expect_success(result);
    expect_near(result.number("lock_cycles"), 0, 0, "clean cycles of a dead PFD");
    expect_near(result.number("lock_worst_ps"), 0, 0, "worst difference of a dead PFD");
}

void clean_stuck_high()
{
    // up and dn high from before the record starts, so neither ever rises
    Edges edges = lock_edges({100, 100, 100, 100, 100, 100, 100, 100});
    edges.up_rises = {-1e-9};
    edges.up_falls.clear();
    edges.dn_rises = {-1e-9};
    edges.dn_falls.clear();
    Record record = sample(edges);
    Result result = clean(write_record(record, "stuck.txt"));
    expect_success(result);
    expect_near(result.number("lock_cycles"), 0, 0, "clean cycles with up and dn stuck high");
    expect_near(result.number("lock_last_ps"), 0, 0.01, "last difference with up and dn stuck high");

    std::vector<PfdCycle> cycles = cycle_differences(record.time, record.reference, record.feedback, record.up,
                                                     record.down, 0.6);
    for (const PfdCycle& cycle : cycles)
        expect(!cycle.up_pulse && !cycle.dn_pulse && cycle.fb_edges == 1,
               "stuck cycle at " + std::to_string(cycle.edge * 1e9) + " ns judged a pulse or lost its fb edge");
}

void clean_dying_pfd()
{
    Edges edges = lock_edges({100, 100, 100, 100, 100, 100, 100, 100});
    edges.up_rises.resize(3);
    edges.up_falls.resize(3);
    edges.dn_rises.resize(3);
    edges.dn_falls.resize(3);
    Result result = clean(write_record(sample(edges), "dying.txt"));
    expect_success(result);
    expect_near(result.number("lock_cycles"), 0, 0, "clean cycles of a PFD that stops after three");
    expect_near(result.number("lock_first_ps"), 100, 0.01, "first difference of a PFD that stops after three");
    expect_near(result.number("lock_last_ps"), 0, 0.01, "last difference of a PFD that stops after three");
}

// eight complete cycles; without the fault all eight are clean, with the worst 140 ps in the fifth
const std::vector<double> fault_leads = {90, 90, 90, 90, 140, 80, -110, 60, 500};

void clean_missing_fb_edge()
{
    Edges edges = lock_edges(fault_leads);
    Result whole = clean(write_record(sample(edges), "fb_whole.txt"));
    expect_success(whole);
    expect_near(whole.number("lock_cycles"), 8, 0, "clean cycles with every fb edge");
    expect_near(whole.number("lock_worst_ps"), 140, 0.01, "worst difference with every fb edge");

    // up and dn still pulse in the sixth cycle, so only the lost fb edge stops the count
    edges.fb_rises.erase(edges.fb_rises.begin() + 5);
    edges.fb_falls.erase(edges.fb_falls.begin() + 5);
    Result result = clean(write_record(sample(edges), "fb_missing.txt"));
    expect_success(result);
    expect_near(result.number("lock_cycles"), 2, 0, "clean cycles after a missing fb edge");
    expect_near(result.number("lock_first_ps"), 90, 0.01, "first difference");
    expect_near(result.number("lock_last_ps"), 60, 0.01, "last difference");
    expect_near(result.number("lock_worst_ps"), 110, 0.01, "worst difference after a missing fb edge");
}

void clean_two_fb_edges()
{
    // a 200 ps glitch on fb 1 ns before the fifth reference edge, after the fourth fb pulse has fallen
    Edges edges = lock_edges(fault_leads);
    double edge = edges.ref_rises[4];
    edges.fb_rises.insert(edges.fb_rises.begin() + 4, edge - 1.0e-9);
    edges.fb_falls.insert(edges.fb_falls.begin() + 4, edge - 0.8e-9);
    Record record = sample(edges);
    Result result = clean(write_record(record, "fb_glitch.txt"));
    expect_success(result);
    expect_near(result.number("lock_cycles"), 3, 0, "clean cycles after two fb edges in one cycle");
    expect_near(result.number("lock_worst_ps"), 110, 0.01, "worst difference after two fb edges in one cycle");

    std::vector<PfdCycle> cycles = cycle_differences(record.time, record.reference, record.feedback, record.up,
                                                     record.down, 0.6);
    expect(cycles.size() == 8, "complete cycles " + std::to_string(cycles.size()) + ", expected 8");
    if (cycles.size() == 8)
        expect(cycles[3].fb_edges == 1 && cycles[4].fb_edges == 2 && cycles[5].fb_edges == 1,
               "fb edges in the fourth to sixth cycles " + std::to_string(cycles[3].fb_edges) + ", "
                   + std::to_string(cycles[4].fb_edges) + ", " + std::to_string(cycles[5].fb_edges)
                   + ", expected 1, 2, 1");
}

void clean_needs_fb()
{
    std::string file = write_record(lock_record({100, 100, 100}), "lock_no_fb.txt");
    expect_failure(run({"clean", file, "--ref", "v(ref)", "--up", "v(up)", "--dn", "v(dn)", "--level", "0.6",
                        "--limit", "150e-12", "--name", "lock"}));
    expect_failure(run({"clean", file, "--ref", "v(ref)", "--fb", "v(xtop.fb)", "--up", "v(up)", "--dn", "v(dn)",
                        "--level", "0.6", "--limit", "150e-12", "--name", "lock"}));
    expect_success(clean(file));
}

void bands_worst_first()
{
    Result result = run({"bands", cases + "/bands_worst_first.csv", "--lo", "0.3", "--hi", "0.9", "--mid", "0.6"});
    expect_success(result);
    expect_near(result.number("f_low_ghz"), 10.4, 1e-9, "f_low_ghz");
    expect_near(result.number("f_high_ghz"), 11.6, 1e-9, "f_high_ghz");
    expect_near(result.number("reach_low_ghz"), 10.1, 1e-9, "reach_low_ghz");
    expect_near(result.number("reach_high_ghz"), 11.7, 1e-9, "reach_high_ghz");
    expect_near(result.number("overlap_pct"), 200.0 / 3, 1e-6, "overlap_pct");
    expect(result.figures["overlap_pair"] == "0", "overlap_pair " + result.figures["overlap_pair"] + ", expected 0");
    expect_near(result.number("kvco_mhz_v_min"), 2500.0 / 3, 1e-6, "kvco_mhz_v_min");
    expect_near(result.number("kvco_mhz_v_max"), 3500.0 / 3, 1e-6, "kvco_mhz_v_max");
}

void bands_worst_last()
{
    std::vector<BandPoint> points = read_bands(cases + "/bands_worst_last.csv");
    BandFigures figures = band_figures(points, 0.3, 0.9, 0.6);
    expect_near(figures.f_low, 9.1, 1e-9, "f_low_ghz");
    expect_near(figures.f_high, 12.3, 1e-9, "f_high_ghz");
    expect_near(figures.reach_low, 9.0, 1e-9, "reach_low_ghz");
    expect_near(figures.reach_high, 12.4, 1e-9, "reach_high_ghz");
    expect_near(figures.overlap_pct, 200.0 / 3, 1e-6, "overlap_pct");
    expect(figures.overlap_pair == 5, "overlap_pair " + std::to_string(figures.overlap_pair) + ", expected 5");
    expect_near(figures.kvco_min, 1000.0 / 3, 1e-6, "kvco_mhz_v_min");
    expect_near(figures.kvco_max, 1000.0, 1e-6, "kvco_mhz_v_max");
}

BandFigures printed(const Result& result)
{
    return {result.number("f_low_ghz"),      result.number("f_high_ghz"),
            result.number("reach_low_ghz"),  result.number("reach_high_ghz"),
            result.number("overlap_pct"),    std::lround(result.number("overlap_pair")),
            result.number("kvco_mhz_v_min"), result.number("kvco_mhz_v_max")};
}

void expect_bands(const BandFigures& figures, const BandFigures& wanted, const std::string& table)
{
    expect_near(figures.f_low, wanted.f_low, 1e-9, table + " f_low_ghz");
    expect_near(figures.f_high, wanted.f_high, 1e-9, table + " f_high_ghz");
    expect_near(figures.reach_low, wanted.reach_low, 1e-9, table + " reach_low_ghz");
    expect_near(figures.reach_high, wanted.reach_high, 1e-9, table + " reach_high_ghz");
    expect_near(figures.overlap_pct, wanted.overlap_pct, 1e-6, table + " overlap_pct");
    expect(figures.overlap_pair == wanted.overlap_pair, table + " overlap_pair " + std::to_string(figures.overlap_pair)
                                                            + ", expected " + std::to_string(wanted.overlap_pair));
    expect_near(figures.kvco_min, wanted.kvco_min, 1e-6, table + " kvco_mhz_v_min");
    expect_near(figures.kvco_max, wanted.kvco_max, 1e-6, table + " kvco_mhz_v_max");
}

BandFigures without_band(std::vector<BandPoint> points, long band)
{
    points.erase(std::remove_if(points.begin(), points.end(),
                                [band](const BandPoint& point) { return point.band == band; }),
                 points.end());
    return band_figures(points, 0.3, 1.2, 0.75);
}

// gains of 500, 700, 800 and 1200 MHz/V over bands 0 to 3, the worst pair 2 and 3
void bands_least_gain_first()
{
    std::string table = cases + "/bands_least_gain_first.csv";
    Result result = run({"bands", table, "--lo", "0.3", "--hi", "1.2", "--mid", "0.75"});
    expect_success(result);
    expect_bands(printed(result), {9.00, 11.38, 8.90, 11.50, 16, 2, 500, 1200}, "whole table");

    // either end band alone sets a gain
    std::vector<BandPoint> points = read_bands(table);
    expect_bands(without_band(points, 0), {9.30, 11.38, 9.20, 11.50, 16, 2, 700, 1200}, "without band 0");
    expect_bands(without_band(points, 3), {9.00, 10.42, 8.90, 10.50, 37.5, 0, 500, 800}, "without band 3");
}

// gains of 1100, 900, 800 and 400 MHz/V over bands 0 to 3, the worst pair 0 and 1
void bands_most_gain_first()
{
    std::string table = cases + "/bands_most_gain_first.csv";
    Result result = run({"bands", table, "--lo", "0.3", "--hi", "1.2", "--mid", "0.75"});
    expect_success(result);
    expect_bands(printed(result), {9.80, 11.99, 9.70, 12.10, 30, 0, 400, 1100}, "whole table");

    // either end band alone sets a gain
    std::vector<BandPoint> points = read_bands(table);
    expect_bands(without_band(points, 0), {9.80, 11.21, 9.70, 11.30, 60, 1, 400, 900}, "without band 0");
    expect_bands(without_band(points, 3), {9.95, 11.99, 9.85, 12.10, 30, 0, 800, 1100}, "without band 3");
}

void bands_incomplete()
{
    expect_failure(run({"bands", cases + "/bands_no_mid.csv", "--lo", "0.3", "--hi", "0.9", "--mid", "0.6"}));
    expect_failure(run({"bands", cases + "/bands_zero_step.csv", "--lo", "0.3", "--hi", "0.9", "--mid", "0.6"}));
}

void missing_file()
{
    expect_failure(run({"freq", scratch + "/absent.txt", "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--name", "f"}));
}

void missing_column()
{
    expect_failure(run({"freq", sine_file(), "--pos", "tank_p", "--neg", "v(tank_n)", "--name", "f"}));
}

void garbled_number()
{
    expect_failure(run({"swing", cases + "/garbled.txt", "--pos", "v(tank_p)", "--name", "tank"}));
}

// ngspice prints values under the smallest normal double as denormals; they are numbers
void denormal_and_overflow()
{
    std::string path = scratch + "/denormal.txt";
    {
        std::ofstream output(path);
        output << "time out\n0 0.5\n1e-12 6.4079762852e-311\n2e-12 -0.25\n";
    }
    Result result = run({"swing", path, "--pos", "out", "--name", "out"});
    expect_success(result);
    expect_near(result.number("out_pp"), 0.75, 1e-12, "swing across a denormal sample");

    std::string huge = scratch + "/overflow.txt";
    {
        std::ofstream output(huge);
        output << "time out\n0 0.5\n1e-12 1e999\n2e-12 -0.25\n";
    }
    expect_failure(run({"swing", huge, "--pos", "out", "--name", "out"}));
}

void wrong_field_count()
{
    expect_failure(run({"swing", cases + "/short_row.txt", "--pos", "v(tank_p)", "--name", "tank"}));
}

void time_goes_back()
{
    expect_failure(run({"swing", cases + "/time_back.txt", "--pos", "v(tank_p)", "--name", "tank"}));
}

void window_outside()
{
    expect_failure(run({"power", sine_file(), "--supply", "v(tank_p):v(tank_n)", "--to", "3e-9", "--name", "p"}));
    expect_failure(run({"swing", sine_file(), "--pos", "v(tank_p)", "--from", "1e-9", "--to", "0.5e-9",
                        "--name", "tank"}));
}


// divider record: a 10 GHz input and an output that rises every 32 input cycles, or every 31
std::string divider_file(int ratio)
{
    return write_wave("divider" + std::to_string(ratio) + ".txt", {"time", "in_p", "in_n", "out"}, 40001, [ratio](int i) {
        double t = i * 1e-12;
        double wave = 0.2 * std::sin(2 * pi * 10e9 * t);
        double phase = std::fmod(t * 10e9 / ratio, 1.0);
        return std::vector<double>{t, 1.2 + wave, 1.2 - wave, phase < 0.5 ? 1.5 : 0.0};
    });
}

void ratio_of_divider()
{
    Result exact = run({"ratio", divider_file(32), "--in", "in_p", "--in-neg", "in_n", "--out", "out",
                        "--out-level", "0.75", "--name", "ratio"});
    expect_success(exact);
    expect_near(exact.number("ratio"), 32.0, 1e-9, "ratio of a divide-by-32");
    Result short_count = run({"ratio", divider_file(31), "--in", "in_p", "--in-neg", "in_n", "--out", "out",
                              "--out-level", "0.75", "--name", "ratio"});
    expect_success(short_count);
    expect_near(short_count.number("ratio"), 31.0, 1e-9, "ratio of a divide-by-31");
}

void ratio_needs_output_edges()
{
    expect_failure(run({"ratio", divider_file(32), "--in", "in_p", "--in-neg", "in_n", "--out", "out",
                        "--out-level", "0.75", "--from", "0", "--to", "4e-9", "--name", "ratio"}));
    expect_failure(run({"ratio", divider_file(32), "--in", "in_p", "--out", "out", "--out-level", "0.75",
                        "--name", "ratio"}));
}

// every other reader on a file that is not there and on one with a garbled number
void missing_and_garbled_files()
{
    std::string absent = scratch + "/absent.txt";
    std::string sine = garbled(sine_file());
    std::string pulse = garbled(pulse_file());
    std::string record = garbled(write_record(lock_record({100, 100, 100}), "lock_garbled.txt"));
    std::string divider = garbled(divider_file(32));
    std::string bands = garbled(cases + "/bands_worst_first.csv");
    for (const std::string& file : {sine, absent})
        expect_failure(run({"freq", file, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--name", "f"}));
    for (const std::string& file : {pulse, absent}) {
        expect_failure(run({"count", file, "--pos", "clk", "--level", "0.6", "--edge", "rise", "--name", "n"}));
        expect_failure(run({"edges", file, "--pos", "clk", "--level", "0.6", "--edge", "rise"}));
    }
    for (const std::string& file : {sine, absent})
        expect_failure(run({"power", file, "--supply", "v(tank_p):v(tank_n)", "--name", "p"}));
    for (const std::string& file : {record, absent})
        expect_failure(clean(file));
    for (const std::string& file : {divider, absent})
        expect_failure(run({"ratio", file, "--in", "in_p", "--in-neg", "in_n", "--out", "out", "--out-level", "0.75",
                            "--name", "ratio"}));
    for (const std::string& file : {bands, scratch + "/absent.csv"})
        expect_failure(run({"bands", file, "--lo", "0.3", "--hi", "0.9", "--mid", "0.6"}));
}

// divided record: a 10 GHz input, and an output rising a quarter input period after an input edge
// at the end of each listed count of input cycles and falling halfway through each period
std::string counts_file(const std::string& name, const std::vector<int>& periods)
{
    std::vector<double> rises{1.025e-9};
    for (int period : periods)
        rises.push_back(rises.back() + period * 100e-12);
    std::vector<double> falls;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k)
        falls.push_back(0.5 * (rises[k] + rises[k + 1]));

    int samples = static_cast<int>(std::lround(rises.back() / 1e-12)) + 501;
    return write_wave(name, {"time", "in_p", "in_n", "out"}, samples, [&](int i) {
        double t = i * 1e-12;
        double wave = 0.2 * std::sin(2 * pi * 10e9 * t);
        return std::vector<double>{t, 1.2 + wave, 1.2 - wave, logic(t, rises, falls)};
    });
}

void counts_odd_periods_first()
{
    std::string file = counts_file("counts_first.txt", {31, 33, 32, 32, 32});
    Result result = run({"counts", file, "--in", "in_p", "--in-neg", "in_n", "--out", "out", "--out-level", "0.6",
                         "--name", "n"});
    expect_success(result);
    expect_near(result.number("n_min"), 31, 0, "n_min");
    expect_near(result.number("n_max"), 33, 0, "n_max");
    expect_near(result.number("n_periods"), 5, 0, "n_periods");

    // output edges at 1.025 ns and 4.125 ns; the window drops the 31-cycle period
    Result later = run({"counts", file, "--in", "in_p", "--in-neg", "in_n", "--out", "out", "--out-level", "0.6",
                        "--from", "2e-9", "--name", "n"});
    expect_success(later);
    expect_near(later.number("n_min"), 32, 0, "n_min after 2 ns");
    expect_near(later.number("n_max"), 33, 0, "n_max after 2 ns");
    expect_near(later.number("n_periods"), 4, 0, "n_periods after 2 ns");
}

void counts_odd_periods_last()
{
    std::string file = counts_file("counts_last.txt", {32, 32, 32, 33, 31});
    Result result = run({"counts", file, "--in", "in_p", "--in-level", "1.2", "--out", "out", "--out-level", "0.6",
                         "--name", "n"});
    expect_success(result);
    expect_near(result.number("n_min"), 31, 0, "n_min");
    expect_near(result.number("n_max"), 33, 0, "n_max");
    expect_near(result.number("n_periods"), 5, 0, "n_periods");
}

void counts_edge_on_output_edge()
{
    // an input edge at an output edge belongs to the period that starts there
    Counts counts = period_counts({0, 1, 2, 3, 4, 5, 6}, {1, 4, 6});
    expect(counts.least == 2, "least count " + std::to_string(counts.least) + ", expected 2");
    expect(counts.most == 3, "most count " + std::to_string(counts.most) + ", expected 3");
    expect(counts.periods == 2, "periods " + std::to_string(counts.periods) + ", expected 2");
}

void counts_refused()
{
    std::string file = counts_file("counts_short.txt", {32, 32});

    // one output edge (4.225 ns) in this window
    expect_failure(run({"counts", file, "--in", "in_p", "--in-neg", "in_n", "--out", "out", "--out-level", "0.6",
                        "--from", "2e-9", "--to", "5e-9", "--name", "n"}));
    expect_failure(run({"counts", file, "--in", "in_p", "--out", "out", "--out-level", "0.6", "--name", "n"}));
    expect_failure(run({"counts", scratch + "/absent.txt", "--in", "in_p", "--in-neg", "in_n", "--out", "out",
                        "--out-level", "0.6", "--name", "n"}));
    expect_failure(run({"counts", garbled(counts_file("counts_garbled.txt", {31, 33, 32})), "--in", "in_p",
                        "--in-neg", "in_n", "--out", "out", "--out-level", "0.6", "--name", "n"}));
}

void settle_last_cycles()
{
    // the row at 8.4 ns, just before the window, would widen the spread to 15.5 ps
    std::string table = cases + "/settle_table.csv";
    Result result = run({"settle", table, "--last", "9.6e-9", "--name", "lock"});
    expect_success(result);
    expect_near(result.number("lock_spread_ps"), 5.0, 1e-6, "lock_spread_ps");
    expect_near(result.number("lock_mean_ps"), 0.875, 1e-6, "lock_mean_ps");
    expect_near(result.number("lock_cycles"), 4, 0, "lock_cycles");

    Result wider = run({"settle", table, "--last", "12.8e-9", "--name", "lock"});
    expect_success(wider);
    expect_near(wider.number("lock_spread_ps"), 15.5, 1e-6, "lock_spread_ps over 12.8 ns");
    expect_near(wider.number("lock_mean_ps"), -1.7, 1e-6, "lock_mean_ps over 12.8 ns");
    expect_near(wider.number("lock_cycles"), 5, 0, "lock_cycles over 12.8 ns");

    Result whole = run({"settle", table, "--last", "19.2e-9", "--name", "lock"});
    expect_success(whole);
    expect_near(whole.number("lock_cycles"), 7, 0, "lock_cycles over the whole table");
}

void settle_refused()
{
    expect_failure(run({"settle", cases + "/settle_table.csv", "--last", "19.3e-9", "--name", "lock"}));
    expect_failure(run({"settle", scratch + "/absent.csv", "--last", "1e-9", "--name", "lock"}));
    expect_failure(run({"settle", cases + "/settle_header.csv", "--last", "1e-9", "--name", "lock"}));
    expect_failure(run({"settle", cases + "/settle_short_row.csv", "--last", "1e-9", "--name", "lock"}));
    expect_failure(run({"settle", cases + "/settle_time_back.csv", "--last", "1e-9", "--name", "lock"}));
    expect_failure(run({"settle", cases + "/settle_garbled.csv", "--last", "1e-9", "--name", "lock"}));

    std::string empty = scratch + "/empty.csv";
    {
        std::ofstream output(empty);
        output << "time_ns,difference_ps\n";
    }
    expect_failure(run({"settle", empty, "--last", "1e-9", "--name", "lock"}));
}

// clean table of one run, a row every 3.2 ns from 2 ns plus an offset
std::string write_cycles(const std::string& name, double offset_ns, const std::vector<double>& differences_ps)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, "time_ns,difference_ps\n");
    for (std::size_t k = 0; k < differences_ps.size(); ++k)
        std::fprintf(file, "%.6f,%.4f\n", 2.0 + offset_ns + 3.2 * k, differences_ps[k]);
    std::fclose(file);
    return path;
}

void correction_shrinks()
{
    // the minus run's edges lag by the 200 ps between the two steps
    std::string plus = write_cycles("plus.csv", 0, {100, 60, 30, 10});
    std::string minus = write_cycles("minus.csv", 0.2, {-100, -55, -25, -8});
    Result result = run({"correction", plus, minus, "--cycles", "3", "--name", "step"});
    expect_success(result);
    expect_near(result.number("step_first_ps"), 200, 1e-6, "step_first_ps");
    expect_near(result.number("step_last_ps"), 55, 1e-6, "step_last_ps");
    expect_near(result.number("step_shrink_ps"), 145, 1e-6, "step_shrink_ps");

    Result swapped = run({"correction", minus, plus, "--cycles", "3", "--name", "step"});
    expect_success(swapped);
    expect_near(swapped.number("step_first_ps"), -200, 1e-6, "step_first_ps, tables swapped");
    expect_near(swapped.number("step_last_ps"), -55, 1e-6, "step_last_ps, tables swapped");
    expect_near(swapped.number("step_shrink_ps"), 145, 1e-6, "step_shrink_ps, tables swapped");
}

void correction_reversed_pump()
{
    std::string plus = write_cycles("plus_reversed.csv", 0, {100, 150, 210, 280});
    std::string minus = write_cycles("minus_reversed.csv", 0, {-100, -150, -210, -280});
    Result result = run({"correction", plus, minus, "--cycles", "3", "--name", "step"});
    expect_success(result);
    expect_near(result.number("step_first_ps"), 200, 1e-6, "step_first_ps");
    expect_near(result.number("step_last_ps"), 420, 1e-6, "step_last_ps");
    expect_near(result.number("step_shrink_ps"), -220, 1e-6, "step_shrink_ps");
}

void correction_smallest_step()
{
    std::string plus = write_cycles("plus_small.csv", 0, {0.6, 0.2});
    std::string minus = write_cycles("minus_small.csv", 0, {-0.6, -0.1});
    Result result = run({"correction", plus, minus, "--cycles", "2", "--name", "step"});
    expect_success(result);
    expect_near(result.number("step_shrink_ps"), 0.9, 1e-6, "step_shrink_ps of a 1.2 ps step");
}

void correction_refused()
{
    std::string plus = write_cycles("plus_refused.csv", 0, {100, 60, 30, 10});
    std::string minus = write_cycles("minus_refused.csv", 0, {-100, -55, -25, -8});
    std::string late = write_cycles("minus_late.csv", 1.5, {-100, -55, -25, -8});
    std::string still_plus = write_cycles("plus_still.csv", 0, {0.4, 10});
    std::string still_minus = write_cycles("minus_still.csv", 0, {-0.4, 5});

    expect_failure(run({"correction", plus, minus, "--cycles", "5", "--name", "step"}));
    expect_failure(run({"correction", plus, minus, "--cycles", "1", "--name", "step"}));
    expect_failure(run({"correction", plus, minus, "--cycles", "2.5", "--name", "step"}));
    expect_failure(run({"correction", plus, "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", plus, late, "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", still_plus, still_minus, "--cycles", "2", "--name", "step"}));
    expect_failure(run({"correction", plus, scratch + "/absent.csv", "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", cases + "/settle_header.csv", minus, "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", plus, cases + "/settle_short_row.csv", "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", cases + "/settle_time_back.csv", minus, "--cycles", "3", "--name", "step"}));
    expect_failure(run({"correction", plus, garbled(minus), "--cycles", "3", "--name", "step"}));
}

void agreement_worst_first()
{
    // the model's edges run 10 ns behind, which the offset takes back
    std::string measured = write_cycles("agree_measured_first.csv", 0, {300, 180, 90, 40});
    std::string model = write_cycles("agree_model_first.csv", 10, {300, 240, 100, 45});
    Result result = run({"agreement", measured, model, "--step", "300e-12", "--offset", "-10e-9", "--name", "model"});
    expect_success(result);
    expect_near(result.number("model_error_pct"), 20, 1e-6, "model_error_pct");
    expect_near(result.number("model_gap_ps"), 60, 1e-6, "model_gap_ps");
    expect_near(result.number("model_gap_ns"), 5.2, 1e-6, "model_gap_ns");
    expect_near(result.number("model_cycles"), 4, 1e-9, "model_cycles");
}

void agreement_worst_last()
{
    std::string measured = write_cycles("agree_measured_last.csv", 0, {300, 180, 90, 40});
    std::string model = write_cycles("agree_model_last.csv", 0, {305, 185, 95, 10});
    Result result = run({"agreement", measured, model, "--step", "-300e-12", "--offset", "0", "--name", "model"});
    expect_success(result);
    expect_near(result.number("model_error_pct"), 10, 1e-6, "model_error_pct");
    expect_near(result.number("model_gap_ns"), 11.6, 1e-6, "model_gap_ns");
}

void agreement_no_correction()
{
    // a loop that does not correct keeps its step, so the gap grows to most of it
    std::string measured = write_cycles("agree_measured_dead.csv", 0, {300, 300, 300, 300});
    std::string model = write_cycles("agree_model_dead.csv", 0, {300, 150, 60, 10});
    Result result = run({"agreement", measured, model, "--step", "300e-12", "--offset", "0", "--name", "model"});
    expect_success(result);
    expect_near(result.number("model_error_pct"), 96.6667, 1e-3, "model_error_pct");
}

void agreement_refused()
{
    std::string measured = write_cycles("agree_measured.csv", 0, {300, 180, 90, 40});
    std::string short_model = write_cycles("agree_short.csv", 0, {300, 180});
    std::string late_model = write_cycles("agree_late.csv", 1.0, {300, 180, 90, 40});
    std::string model = write_cycles("agree_model.csv", 0, {300, 180, 90, 40});

    expect_failure(run({"agreement", measured, short_model, "--step", "300e-12", "--offset", "0", "--name", "m"}));
    expect_failure(run({"agreement", measured, late_model, "--step", "300e-12", "--offset", "0", "--name", "m"}));
    expect_failure(run({"agreement", measured, model, "--step", "0", "--offset", "0", "--name", "m"}));
    expect_failure(run({"agreement", measured, model, "--offset", "0", "--name", "m"}));
    expect_failure(run({"agreement", measured, "--step", "300e-12", "--offset", "0", "--name", "m"}));
    expect_failure(run({"agreement", measured, scratch + "/absent.csv", "--step", "300e-12", "--offset", "0",
                        "--name", "m"}));
    expect_failure(run({"agreement", cases + "/settle_garbled.csv", model, "--step", "300e-12", "--offset", "0",
                        "--name", "m"}));
}

// 5 uA with a current pulse from 4.0 ns to 6.0 ns on 0.1 ns ramps, sampled every 0.1 ns
std::string charge_file(const std::string& name, double pulse)
{
    return write_wave(name, {"time", "i(vctl)"}, 101, [pulse](int i) {
        double t = i * 0.1e-9;
        double shape = std::clamp(std::min(t - 4.0e-9, 6.0e-9 - t) / 0.1e-9, 0.0, 1.0);
        return std::vector<double>{t, 5e-6 + pulse * shape};
    });
}

void charge_of_current_pulse()
{
    std::string file = charge_file("charge.txt", 1e-3);
    Result whole = run({"charge", file, "--current", "i(vctl)", "--from", "3e-9", "--to", "8e-9",
                        "--baseline-from", "0.5e-9", "--baseline-to", "3.5e-9", "--name", "q"});
    expect_success(whole);
    expect_near(whole.number("q"), 1.9e-12, 1e-18, "charge of the whole pulse");

    // ends between samples: half the first ramp, 0.5 mA by 50 ps
    Result part = run({"charge", file, "--current", "i(vctl)", "--from", "3.03e-9", "--to", "4.05e-9",
                       "--baseline-from", "0.55e-9", "--baseline-to", "3.45e-9", "--name", "q"});
    expect_success(part);
    expect_near(part.number("q"), 1.25e-14, 1e-20, "charge of half a ramp");

    Result falling = run({"charge", charge_file("charge_negative.txt", -1e-3), "--current", "i(vctl)", "--from",
                          "3e-9", "--to", "8e-9", "--baseline-from", "0.5e-9", "--baseline-to", "3.5e-9",
                          "--name", "q"});
    expect_success(falling);
    expect_near(falling.number("q"), -1.9e-12, 1e-18, "charge of a negative pulse");
}

void charge_refused()
{
    std::string file = charge_file("charge_refused.txt", 1e-3);
    expect_failure(run({"charge", file, "--current", "i(vctl)", "--from", "3e-9", "--baseline-from", "0.5e-9",
                        "--baseline-to", "3.5e-9", "--name", "q"}));
    expect_failure(run({"charge", file, "--current", "i(vctl)", "--from", "3e-9", "--to", "8e-9",
                        "--baseline-from", "0.5e-9", "--baseline-to", "12e-9", "--name", "q"}));
    expect_failure(run({"charge", file, "--current", "i(vdd)", "--from", "3e-9", "--to", "8e-9",
                        "--baseline-from", "0.5e-9", "--baseline-to", "3.5e-9", "--name", "q"}));
    expect_failure(run({"charge", scratch + "/absent.txt", "--current", "i(vctl)", "--from", "3e-9", "--to", "8e-9",
                        "--baseline-from", "0.5e-9", "--baseline-to", "3.5e-9", "--name", "q"}));
    expect_failure(run({"charge", garbled(file), "--current", "i(vctl)", "--from", "3e-9", "--to", "8e-9",
                        "--baseline-from", "0.5e-9", "--baseline-to", "3.5e-9", "--name", "q"}));
}

// admittance of r1 in series with c1, c2 across, as an AC run writes it
std::string filter_file(const std::string& name, double r1, double c1, double c2, double scatter)
{
    return write_wave(name, {"frequency", "yr", "yi"}, 61, [=](int i) {
        double f = std::pow(10.0, 3 + i * 0.1);
        double w = 2 * pi * f;
        double magnitude = r1 * r1 + 1 / (w * c1 * w * c1);
        double real = r1 / magnitude;
        double imag = 1 / (w * c1) / magnitude + w * c2;
        double wobble = 1 + scatter * ((i % 3) - 1);
        return std::vector<double>{f, real * wobble, imag};
    });
}

void filter_of_known_network()
{
    Result result = run({"filter", filter_file("filter.txt", 5100, 94e-12, 3e-12, 0), "--real", "yr", "--imag", "yi",
                         "--from", "1e3", "--to", "1e9", "--tolerance", "0.01", "--name", "lpf"});
    expect_success(result);
    expect_near(result.number("lpf_r1"), 5100, 1, "r1");
    expect_near(result.number("lpf_c1"), 94e-12, 0.02e-12, "c1");
    expect_near(result.number("lpf_c2"), 3e-12, 0.001e-12, "c2");
    expect(result.number("lpf_error") < 1e-6, "error of an exact network");

    // the capacitors the other way round
    Result swapped = run({"filter", filter_file("filter_swapped.txt", 9800, 3e-12, 94e-12, 0), "--real", "yr",
                          "--imag", "yi", "--tolerance", "0.01", "--name", "lpf"});
    expect_success(swapped);
    expect_near(swapped.number("lpf_r1"), 9800, 2, "r1 with the capacitors swapped");
    expect_near(swapped.number("lpf_c1"), 3e-12, 0.001e-12, "c1 with the capacitors swapped");
    expect_near(swapped.number("lpf_c2"), 94e-12, 0.02e-12, "c2 with the capacitors swapped");
}

void filter_refused()
{
    // a capacitor alone, a scattered record, a window of too few points, a missing column or file
    std::string capacitor = write_wave("filter_cap.txt", {"frequency", "yr", "yi"}, 61, [](int i) {
        double f = std::pow(10.0, 3 + i * 0.1);
        return std::vector<double>{f, 0, 2 * pi * f * 97e-12};
    });
    expect_failure(run({"filter", capacitor, "--real", "yr", "--imag", "yi", "--tolerance", "0.01", "--name", "lpf"}));
    expect_failure(run({"filter", filter_file("filter_scatter.txt", 5100, 94e-12, 3e-12, 0.2), "--real", "yr",
                        "--imag", "yi", "--tolerance", "0.01", "--name", "lpf"}));
    std::string file = filter_file("filter_refused.txt", 5100, 94e-12, 3e-12, 0);
    expect_failure(run({"filter", file, "--real", "yr", "--imag", "yi", "--from", "1e3", "--to", "2e3",
                        "--tolerance", "0.01", "--name", "lpf"}));
    expect_failure(run({"filter", file, "--real", "yr", "--imag", "i(v)", "--tolerance", "0.01", "--name", "lpf"}));
    expect_failure(run({"filter", file, "--real", "yr", "--imag", "yi", "--name", "lpf"}));
    expect_failure(run({"filter", scratch + "/absent.txt", "--real", "yr", "--imag", "yi", "--tolerance", "0.01",
                        "--name", "lpf"}));
    expect_failure(run({"filter", garbled(file), "--real", "yr", "--imag", "yi", "--tolerance", "0.01",
                        "--name", "lpf"}));
}

void shunt_of_known_load()
{
    std::string file = write_wave("shunt.txt", {"frequency", "yr", "yi"}, 31, [](int i) {
        double f = std::pow(10.0, 6 + i * 0.1);
        return std::vector<double>{f, 2e-6, 2 * pi * f * 150e-15};
    });
    Result result = run({"shunt", file, "--real", "yr", "--imag", "yi", "--tolerance", "0.01", "--name", "pump"});
    expect_success(result);
    expect_near(result.number("pump_c"), 150e-15, 0.01e-15, "capacitance");
    expect_near(result.number("pump_g"), 2e-6, 1e-12, "conductance");
    expect_near(result.number("pump_c_lagging"), 0, 0.01e-15, "lagging capacitance of a plain load");

    // 25 fF of 52 fF behind a lag of 3.5 ns, as the pump's dump node follows vctl: the conductance
    // goes negative above 1 MHz and reaches a tenth of the susceptance at 10 MHz
    auto lagging = [](const std::string& name, double scatter) {
        return write_wave(name, {"frequency", "yr", "yi"}, 41, [scatter](int i) {
            double f = std::pow(10.0, 5 + i * 0.05);
            double w = 2 * pi * f;
            double tau = 3.5e-9;
            double lag = 1 + w * w * tau * tau;
            double wobble = 1 + scatter * (i % 2 ? 1 : -1);
            return std::vector<double>{f, (3.7e-9 - 25e-15 * w * w * tau / lag) * wobble,
                                       (52e-15 * w + 25e-15 * w * w * w * tau * tau / lag) * wobble};
        });
    };
    result = run({"shunt", lagging("shunt_lagging.txt", 0), "--real", "yr", "--imag", "yi", "--tolerance", "0.01",
                  "--name", "pump"});
    expect_success(result);
    expect_near(result.number("pump_c"), 52e-15, 0.05e-15, "capacitance under a lag");
    expect_near(result.number("pump_c_lagging"), 25e-15, 0.25e-15, "lagging capacitance");
    expect_near(result.number("pump_lag"), 3.5e-9, 0.035e-9, "lag");
    expect_near(result.number("pump_g"), 3.7e-9, 0.05e-9, "conductance under a lag");
    expect_failure(run({"shunt", lagging("shunt_scatter.txt", 0.05), "--real", "yr", "--imag", "yi", "--tolerance",
                        "0.01", "--name", "pump"}));
    expect_failure(run({"shunt", lagging("shunt_short.txt", 0), "--real", "yr", "--imag", "yi", "--from", "1e5",
                        "--to", "1.2e5", "--tolerance", "0.01", "--name", "pump"}));
    expect_failure(run({"shunt", scratch + "/absent.txt", "--real", "yr", "--imag", "yi", "--tolerance", "0.01",
                        "--name", "pump"}));
    expect_failure(run({"shunt", garbled(file), "--real", "yr", "--imag", "yi", "--tolerance", "0.01",
                        "--name", "pump"}));

    // a filter is no shunt capacitor, and a negative capacitance is refused
    expect_failure(run({"shunt", filter_file("shunt_filter.txt", 5100, 94e-12, 3e-12, 0), "--real", "yr", "--imag",
                        "yi", "--tolerance", "0.01", "--name", "pump"}));
    std::string inductive = write_wave("shunt_negative.txt", {"frequency", "yr", "yi"}, 31, [](int i) {
        double f = std::pow(10.0, 6 + i * 0.1);
        return std::vector<double>{f, 0, -2 * pi * f * 150e-15};
    });
    expect_failure(run({"shunt", inductive, "--real", "yr", "--imag", "yi", "--tolerance", "0.01", "--name", "pump"}));
}

// up leads dn by 200 ps in the first cycle, dn leads up in the second; both reset 100 and 140 ps after the
// later, or 140 and 100 ps with widest first
std::string overlap_file(const std::string& name, bool cut, bool widest_first = false)
{
    std::vector<double> up_rises = {1.0e-9, 4.4e-9};
    std::vector<double> up_falls = {1.3e-9, 4.54e-9};
    std::vector<double> dn_rises = {1.2e-9, 4.2e-9};
    std::vector<double> dn_falls = {1.3e-9, 4.54e-9};
    if (widest_first) {
        up_falls = {1.34e-9, 4.5e-9};
        dn_falls = {1.34e-9, 4.5e-9};
    }
    if (cut) {
        up_rises.push_back(6.2e-9);
        dn_rises.push_back(6.3e-9);
    }
    return write_wave(name, {"time", "v(up)", "v(dn)"}, 6501, [=](int i) {
        double t = i * 1e-12;
        return std::vector<double>{t, logic(t, up_rises, up_falls), logic(t, dn_rises, dn_falls)};
    });
}

void overlap_of_reset_pulses()
{
    std::string file = overlap_file("overlap.txt", true);
    for (const auto& [first, second] : {std::pair{"v(up)", "v(dn)"}, std::pair{"v(dn)", "v(up)"}}) {
        Result result = run({"overlap", file, "--first", first, "--second", second, "--level", "0.6", "--name",
                             "reset"});
        expect_success(result);
        expect_near(result.number("reset_count"), 2, 0, "pulses");
        expect_near(result.number("reset_mean"), 120e-12, 0.1e-12, "mean overlap");
        expect_near(result.number("reset_min"), 100e-12, 0.1e-12, "least overlap");
        expect_near(result.number("reset_max"), 140e-12, 0.1e-12, "most overlap");
    }
    Result later = run({"overlap", file, "--first", "v(up)", "--second", "v(dn)", "--level", "0.6", "--from", "3e-9",
                        "--name", "reset"});
    expect_success(later);
    expect_near(later.number("reset_count"), 1, 0, "pulses after 3 ns");
    expect_near(later.number("reset_mean"), 140e-12, 0.1e-12, "overlap after 3 ns");

    Result widest = run({"overlap", overlap_file("overlap_widest_first.txt", true, true), "--first", "v(up)",
                         "--second", "v(dn)", "--level", "0.6", "--name", "reset"});
    expect_success(widest);
    expect_near(widest.number("reset_count"), 2, 0, "pulses, widest first");
    expect_near(widest.number("reset_mean"), 120e-12, 0.1e-12, "mean overlap, widest first");
    expect_near(widest.number("reset_min"), 100e-12, 0.1e-12, "least overlap, widest first");
    expect_near(widest.number("reset_max"), 140e-12, 0.1e-12, "most overlap, widest first");
}

void overlap_refused()
{
    // dn never rises: a dead feedback side
    std::string file = write_wave("overlap_dead.txt", {"time", "v(up)", "v(dn)"}, 3001, [](int i) {
        double t = i * 1e-12;
        return std::vector<double>{t, logic(t, {1e-9}, {1.3e-9}), 0};
    });
    expect_failure(run({"overlap", file, "--first", "v(up)", "--second", "v(dn)", "--level", "0.6", "--name", "reset"}));
    std::string both = overlap_file("overlap_refused.txt", false);
    expect_failure(run({"overlap", both, "--first", "v(up)", "--second", "v(dn)", "--name", "reset"}));
    expect_failure(run({"overlap", both, "--first", "v(up)", "--second", "v(x)", "--level", "0.6", "--name", "reset"}));
    expect_failure(run({"overlap", scratch + "/absent.txt", "--first", "v(up)", "--second", "v(dn)", "--level", "0.6",
                        "--name", "reset"}));
    expect_failure(run({"overlap", garbled(both), "--first", "v(up)", "--second", "v(dn)", "--level", "0.6",
                        "--name", "reset"}));
}

void sample_of_sweep()
{
    std::string file = write_wave("sweep.txt", {"v-sweep", "i(vhold)"}, 31, [](int i) {
        double v = i * 0.05;
        return std::vector<double>{v, 400e-6 - 100e-6 * v * v};
    });
    Result result = run({"sample", file, "--column", "i(vhold)", "--at", "0.3", "--at", "1.225", "--at", "1.5",
                         "--name", "i"});
    expect_success(result);
    std::vector<double> values;
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line))
        values.push_back(std::stod(line.substr(line.find(" = ") + 3)));
    expect(values.size() == 3, std::to_string(values.size()) + " samples, 3 expected");
    if (values.size() == 3) {
        expect_near(values[0], 391e-6, 1e-12, "sample on a point");
        expect_near(values[1], 400e-6 - 100e-6 * 0.5 * (1.2 * 1.2 + 1.25 * 1.25), 1e-12, "sample between points");
        expect_near(values[2], 175e-6, 1e-12, "sample at the last point");
    }
    expect_failure(run({"sample", file, "--column", "i(vhold)", "--at", "1.6", "--name", "i"}));
    expect_failure(run({"sample", file, "--column", "i(vhold)", "--at", "-0.1", "--name", "i"}));
    expect_failure(run({"sample", file, "--column", "i(vhold)", "--name", "i"}));
    expect_failure(run({"sample", file, "--column", "i(vdd)", "--at", "0.3", "--name", "i"}));
    expect_failure(run({"sample", file, "--column", "i(vhold)", "--at", "0.3x", "--name", "i"}));
    expect_failure(run({"sample", scratch + "/absent.txt", "--column", "i(vhold)", "--at", "0.3", "--name", "i"}));
    expect_failure(run({"sample", garbled(file), "--column", "i(vhold)", "--at", "0.3", "--name", "i"}));
}

}

// kicked oscillator: a 10 GHz sine whose phase steps by a cos(x) + b at each kick, x its phase there
struct KickedSine {
    std::string path;
    std::vector<double> phases;
    std::vector<double> shifts;
};

const double kick_first = 1e-9;
const double kick_spacing = 20.0625e-10;
const double kick_charge = 1e-14;

KickedSine kicked_sine(const std::string& name, double a, double b, int kicks)
{
    KickedSine sine;
    double omega = 2 * pi * 10e9;
    std::vector<double> times;
    double before = 0.3;
    for (int k = 0; k < kicks; ++k) {
        double t = kick_first + k * kick_spacing;
        double x = std::fmod(omega * t + before, 2 * pi);
        double shift = a * std::cos(x) + b;
        times.push_back(t);
        sine.phases.push_back(x);
        sine.shifts.push_back(shift);
        before += shift;
    }
    // each step spreads over 2 ps, as a kick's pulse does
    auto phase = [&](double t) {
        double total = 0.3;
        for (std::size_t k = 0; k < times.size(); ++k)
            total += sine.shifts[k] * std::clamp((t - times[k] + 1e-12) / 2e-12, 0.0, 1.0);
        return total;
    };
    double stop = kick_first + kicks * kick_spacing + 0.2e-9;
    int samples = static_cast<int>(stop / 1e-12);
    sine.path = write_wave(name, {"time", "v(tank_p)", "v(tank_n)"}, samples, [&](int i) {
        double t = i * 1e-12;
        double wave = 0.15 * std::sin(omega * t + phase(t));
        return std::vector<double>{t, 1.4 + wave, 1.4 - wave};
    });
    return sine;
}

std::vector<std::string> kick_arguments(const std::string& path, int count, const std::string& table)
{
    char spacing[32];
    std::snprintf(spacing, sizeof spacing, "%.6e", kick_spacing);
    return {"kicks", path, "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--first", "1e-9", "--spacing", spacing,
            "--count", std::to_string(count), "--charge", "1e-14", "--window", "6", "--settle", "0.5e-9",
            "--width", "2e-12", "--table", table, "--name", "isf"};
}

std::vector<std::vector<double>> read_rows(const std::string& path)
{
    std::vector<std::vector<double>> rows;
    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    while (std::getline(input, line)) {
        std::vector<double> row;
        std::stringstream fields(line);
        std::string field;
        while (std::getline(fields, field, ','))
            row.push_back(std::atof(field.c_str()));
        rows.push_back(row);
    }
    return rows;
}

void kicks_known_shifts()
{
    KickedSine sine = kicked_sine("kicked.txt", 0.02, 0.004, 16);
    std::string table = scratch + "/isf.csv";
    Result result = run(kick_arguments(sine.path, 16, table));
    expect_success(result);
    expect_near(result.number("isf_kicks"), 16, 0, "kicks");
    expect_near(result.number("isf_period_ps"), 100, 1e-3, "period");
    expect_near(result.number("isf_peak"), 0.024 / kick_charge, 1e-4 / kick_charge, "peak sensitivity");
    double mean = 0;
    for (double shift : sine.shifts)
        mean += shift / kick_charge / sine.shifts.size();
    expect_near(result.number("isf_mean"), mean, 1e-5 / kick_charge, "mean sensitivity");
    double squares = 0;
    for (double shift : sine.shifts)
        squares += shift * shift / sine.shifts.size();
    expect_near(result.number("isf_rms"), std::sqrt(squares) / kick_charge, 1e-4 / kick_charge, "rms sensitivity");

    // each row is a kick: its phase and its shift over the charge
    std::vector<std::vector<double>> rows = read_rows(table);
    expect(rows.size() == 16, "isf table has " + std::to_string(rows.size()) + " rows");
    for (const std::vector<double>& row : rows) {
        std::size_t nearest = 0;
        for (std::size_t k = 1; k < sine.phases.size(); ++k)
            if (std::fabs(sine.phases[k] - row[0]) < std::fabs(sine.phases[nearest] - row[0]))
                nearest = k;
        expect_near(row[0], sine.phases[nearest], 2e-3, "kick phase");
        expect_near(row[1] * kick_charge, sine.shifts[nearest], 1e-4, "kick shift");
    }
}

// a sensitivity whose largest size is negative, near the middle of the cycle
void kicks_negative_peak()
{
    KickedSine sine = kicked_sine("kicked_negative.txt", 0.02, -0.01, 16);
    Result result = run(kick_arguments(sine.path, 16, scratch + "/isf_negative.csv"));
    expect_success(result);
    double peak = 0;
    for (double shift : sine.shifts)
        peak = std::max(peak, std::fabs(shift));
    expect(peak > 0.029, "the kicks reach near -0.03 rad");
    expect_near(result.number("isf_peak"), peak / kick_charge, 1e-4 / kick_charge, "peak size of a negative sensitivity");
}

void kicks_refused()
{
    std::string table = scratch + "/isf_refused.csv";
    // no phase step at all: a kick with no charge
    KickedSine dead = kicked_sine("dead.txt", 0, 0, 16);
    expect_failure(run(kick_arguments(dead.path, 16, table)));
    // a kick past the record's end
    KickedSine sine = kicked_sine("kicked_short.txt", 0.02, 0.004, 16);
    expect_failure(run(kick_arguments(sine.path, 17, table)));
    // too few kicks to cover the cycle
    expect_failure(run(kick_arguments(sine.path, 4, table)));
    // windows that start before the phase settles
    std::vector<std::string> arguments = kick_arguments(sine.path, 16, table);
    arguments[std::find(arguments.begin(), arguments.end(), "--settle") - arguments.begin() + 1] = "1.5e-9";
    expect_failure(run(arguments));
    // no charge, a missing column, a garbled record
    arguments = kick_arguments(sine.path, 16, table);
    arguments[std::find(arguments.begin(), arguments.end(), "--charge") - arguments.begin() + 1] = "0";
    expect_failure(run(arguments));
    arguments = kick_arguments(sine.path, 16, table);
    arguments[std::find(arguments.begin(), arguments.end(), "--neg") - arguments.begin() + 1] = "v(tank_q)";
    expect_failure(run(arguments));
    expect_failure(run(kick_arguments(cases + "/garbled.txt", 16, table)));
    expect_failure(run(kick_arguments(garbled(sine.path), 16, table)));
    expect_failure(run(kick_arguments(scratch + "/absent.txt", 16, table)));
}

void cycle_samples()
{
    std::string table = scratch + "/cycle.csv";
    Result result = run({"cycle", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", "0.5e-9",
                         "--points", "8", "--table", table, "--name", "bias"});
    expect_success(result);
    expect_near(result.number("bias_period_ps"), 100, 1e-3, "period");
    std::vector<std::vector<double>> rows = read_rows(table);
    expect(rows.size() == 8, "cycle table has " + std::to_string(rows.size()) + " rows");
    // the differential 0.3 sin(2 pi 10 GHz t + 0.3) rises through zero at k 100 ps - 4.775 ps
    expect_near(result.number("bias_start_ns"), 0.6 - 0.3 / (2 * pi * 10e9) * 1e9, 1e-5, "first rise after --from");
    // tank_p is 0.9 + 0.15 sin(x) at the differential's phase x
    for (const std::vector<double>& row : rows) {
        expect_near(row[1], 0.9 + 0.15 * std::sin(row[0]), 2e-4, "tank_p at its phase");
        expect_near(row[2], 0.9 - 0.15 * std::sin(row[0]), 2e-4, "tank_n at its phase");
    }
    expect_failure(run({"cycle", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", "1.9e-9",
                        "--points", "8", "--table", table, "--name", "bias"}));
    expect_failure(run({"cycle", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from", "0.5e-9",
                        "--points", "2", "--table", table, "--name", "bias"}));
    expect_failure(run({"cycle", sine_file(), "--pos", "v(tank_p)", "--neg", "v(tank_q)", "--from", "0.5e-9",
                        "--points", "8", "--table", table, "--name", "bias"}));
    expect_failure(run({"cycle", scratch + "/absent.txt", "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from",
                        "0.5e-9", "--points", "8", "--table", table, "--name", "bias"}));
    expect_failure(run({"cycle", garbled(sine_file()), "--pos", "v(tank_p)", "--neg", "v(tank_n)", "--from",
                        "0.5e-9", "--points", "8", "--table", table, "--name", "bias"}));
}

// phase noise from a sensitivity table and bias-point sources
std::string isf_file(const std::string& name, const std::function<double(double)>& sensitivity, int rows)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, "phase_rad,h_rad_per_c\n");
    for (int i = 0; i < rows; ++i) {
        double x = 2 * pi * i / rows;
        std::fprintf(file, "%.9f,%.9e\n", x, sensitivity(x));
    }
    std::fclose(file);
    return path;
}

struct Density {
    double pp, nn, dd, ff = 0;
};

std::string sources_file(const std::string& name, int points, const Density& carrier,
                         const std::function<Density(double)>& slow)
{
    std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, "phase_rad,freq_hz,s_pp,s_nn,s_dd,s_ff\n");
    for (int i = 0; i < points; ++i) {
        double x = 2 * pi * i / points;
        std::fprintf(file, "%.9f,1e10,%.9e,%.9e,%.9e,%.9e\n", x, carrier.pp, carrier.nn, carrier.dd, carrier.ff);
        for (double f = 1e3; f < 1.5e9; f *= 10) {
            Density density = slow(f);
            std::fprintf(file, "%.9f,%.6e,%.9e,%.9e,%.9e,%.9e\n", x, f, density.pp, density.nn, density.dd,
                         density.ff);
        }
    }
    std::fclose(file);
    return path;
}

std::vector<std::string> noise_arguments(const std::string& isf, const std::string& sources,
                                         const std::string& tail_pushing = "-2e9")
{
    return {"phasenoise", isf, sources, "--carrier", "1e10", "--tail-pushing", tail_pushing, "--from", "1e4", "--to",
            "1e8", "--per-decade", "1", "--table", scratch + "/pn.csv", "--name", "osc"};
}

// every value that the run printed under one name, in order
std::vector<double> printed(const Result& result, const std::string& name)
{
    std::vector<double> found;
    std::istringstream lines(result.out);
    std::string line;
    std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0)
            found.push_back(std::atof(line.substr(prefix.size()).c_str()));
    return found;
}

// L(f) of a rate density in (rad/s)^2/Hz
double level_of(double rate, double f)
{
    return 10 * std::log10(rate / (2 * std::pow(2 * pi * f, 2)));
}

void phasenoise_white_differential()
{
    // h = h0 cos x on tank_p, so -h0 cos x on tank_n; uncorrelated-differential white noise S a node
    // gives a rate of 4 S mean(h^2) = 2 S h0^2, and L = 2 S h0^2 / (2 (2 pi f)^2)
    double h0 = 1e12;
    double s = 1e-22;
    std::string isf = isf_file("isf_cos.csv", [&](double x) { return h0 * std::cos(x); }, 16);
    std::string sources = sources_file("white.csv", 8, {s, s, 4 * s}, [&](double) { return Density{s, s, 4 * s}; });
    Result result = run(noise_arguments(isf, sources));
    expect_success(result);
    expect_near(result.number("osc_fast_rate"), 2 * s * h0 * h0, 1e-6 * s * h0 * h0, "fast rate");
    std::vector<double> found = printed(result, "osc_l_dbc_hz");
    expect(found.size() == 5, std::to_string(found.size()) + " offsets, expected 5");
    for (std::size_t i = 0; i < found.size(); ++i)
        expect_near(found[i], level_of(2 * s * h0 * h0, 1e4 * std::pow(10.0, i)), 1e-3, "white L");
    for (double share : printed(result, "osc_share_white"))
        expect_near(share, 1, 1e-9, "white share of white noise alone");

    // the same noise in common mode moves no phase
    std::string common = sources_file("common.csv", 8, {s, s, 0}, [&](double) { return Density{s, s, 0}; });
    expect_failure(run(noise_arguments(isf, common)));
}

void phasenoise_flicker()
{
    // differential white noise as above, and slow common-mode current s + k/f a node, whose sum
    // 4 (s + k/f) pushes the frequency by -2 GHz/A of the tail's current
    double h0 = 1e12;
    double s = 1e-22;
    double k = 1e-16;
    double pushing = -2e9;
    std::string isf = isf_file("isf_cos_slow.csv", [&](double x) { return h0 * std::cos(x); }, 12);
    auto slow = [&](double f) {
        double density = s + k / f;
        return Density{density, density, 0};
    };
    std::string sources = sources_file("flicker.csv", 6, {s, s, 4 * s}, slow);
    Result result = run(noise_arguments(isf, sources));
    expect_success(result);
    std::vector<double> found = printed(result, "osc_l_dbc_hz");
    std::vector<double> shares = printed(result, "osc_share_tail");
    std::vector<double> bases = printed(result, "osc_share_base");
    expect(found.size() == 5 && shares.size() == 5 && bases.size() == 5, "5 offsets expected");
    for (std::size_t i = 0; i < found.size() && i < shares.size() && i < bases.size(); ++i) {
        double f = 1e4 * std::pow(10.0, i);
        double tail = std::pow(2 * pi * pushing, 2) * 4 * (s + k / f);
        expect_near(found[i], level_of(2 * s * h0 * h0 + tail, f), 1e-3, "flicker L");
        expect_near(shares[i], tail / (2 * s * h0 * h0 + tail), 1e-6, "tail share");
        expect_near(bases[i], 0, 1e-12, "base share without base noise");
    }

    // the same slow noise in differential mode flows through the coil and pushes nothing
    auto differential = [&](double f) {
        double density = s + k / f;
        return Density{density, density, 4 * density};
    };
    Result quiet = run(noise_arguments(isf, sources_file("differential.csv", 6, {s, s, 4 * s}, differential)));
    expect_success(quiet);
    std::vector<double> white = printed(quiet, "osc_l_dbc_hz");
    for (std::size_t i = 0; i < white.size(); ++i)
        expect_near(white[i], level_of(2 * s * h0 * h0, 1e4 * std::pow(10.0, i)), 1e-3, "white L alone");

    // more common-mode density than two currents can have
    auto impossible = [&](double) { return Density{s, s, -s}; };
    expect_failure(run(noise_arguments(isf, sources_file("impossible.csv", 6, {s, s, 4 * s}, impossible))));
}

void phasenoise_bases()
{
    // frequency noise c + k/f Hz^2/Hz from the varactor's bias gives L = S_f / (2 f^2), beside the
    // white noise above and the tail's common-mode current s a node at -2 GHz/A; the carrier rows'
    // s_ff is never used. Each slow path is made the larger in turn, so a swapped pair of shares fails.
    double h0 = 1e12;
    double s = 1e-22;
    std::string isf = isf_file("isf_cos_bases.csv", [&](double x) { return h0 * std::cos(x); }, 12);
    double tail = std::pow(2 * pi * 2e9, 2) * 4 * s;
    for (double c : {1e-4 * tail, 1e-1 * tail}) {
        double k = 1e4 * c;
        auto slow = [&](double f) { return Density{s, s, 0, c + k / f}; };
        std::string sources = sources_file("bases.csv", 6, {s, s, 4 * s, 1e30}, slow);
        Result result = run(noise_arguments(isf, sources));
        expect_success(result);
        std::vector<double> found = printed(result, "osc_l_dbc_hz");
        std::vector<double> whites = printed(result, "osc_share_white");
        std::vector<double> tails = printed(result, "osc_share_tail");
        std::vector<double> bases = printed(result, "osc_share_base");
        expect(found.size() == 5 && whites.size() == 5 && tails.size() == 5 && bases.size() == 5,
               "5 offsets expected");
        for (std::size_t i = 0; i < found.size() && i < whites.size() && i < tails.size() && i < bases.size(); ++i) {
            double f = 1e4 * std::pow(10.0, i);
            double white = 2 * s * h0 * h0;
            double base = std::pow(2 * pi, 2) * (c + k / f);
            double total = white + tail + base;
            expect_near(found[i], level_of(total, f), 1e-3, "L with the bases' path");
            expect_near(whites[i], white / total, 1e-6, "white share");
            expect_near(tails[i], tail / total, 1e-6, "tail share");
            expect_near(bases[i], base / total, 1e-6, "base share");
        }
    }

    // the bases alone, with no tail pushing: S_f / (2 f^2) exactly
    double c = 1e3;
    Result alone = run(noise_arguments(isf, sources_file("bases_alone.csv", 6, {s, s, 4 * s, 0},
                                                         [&](double) { return Density{s, s, 0, c}; }), "0"));
    expect_success(alone);
    std::vector<double> found = printed(alone, "osc_l_dbc_hz");
    expect(found.size() == 5, std::to_string(found.size()) + " offsets, expected 5");
    for (std::size_t i = 0; i < found.size(); ++i) {
        double f = 1e4 * std::pow(10.0, i);
        expect_near(found[i], 10 * std::log10(2 * s * h0 * h0 / (2 * std::pow(2 * pi * f, 2)) + c / (2 * f * f)),
                    1e-3, "L of the bases alone");
    }
}

void phasenoise_refused()
{
    double h0 = 1e12;
    double s = 1e-22;
    std::string isf = isf_file("isf_ok.csv", [&](double x) { return h0 * std::cos(x); }, 16);
    std::string negative = sources_file("negative.csv", 8, {s, -s, 4 * s}, [&](double) { return Density{s, s, 4 * s}; });
    expect_failure(run(noise_arguments(isf, negative)));
    std::string negative_ff =
        sources_file("negative_ff.csv", 8, {s, s, 4 * s}, [&](double) { return Density{s, s, 4 * s, -1}; });
    expect_failure(run(noise_arguments(isf, negative_ff)));
    std::string sources = sources_file("sources_ok.csv", 8, {s, s, 4 * s}, [&](double) { return Density{s, s, 4 * s}; });
    std::string few = isf_file("isf_few.csv", [&](double x) { return h0 * std::cos(x); }, 5);
    expect_failure(run(noise_arguments(few, sources)));
    std::vector<std::string> arguments = noise_arguments(isf, sources);
    arguments[std::find(arguments.begin(), arguments.end(), "--to") - arguments.begin() + 1] = "1e10";
    expect_failure(run(arguments));
    arguments = noise_arguments(isf, sources);
    arguments[std::find(arguments.begin(), arguments.end(), "--carrier") - arguments.begin() + 1] = "9e9";
    expect_failure(run(arguments));
    arguments = noise_arguments(isf, sources);
    arguments.erase(arguments.begin() + 5, arguments.begin() + 7);
    expect_failure(run(arguments));
    arguments = noise_arguments(isf, sources);
    arguments[5] = "--pushing";
    expect_failure(run(arguments));
    expect_failure(run(noise_arguments(isf, cases + "/sources_garbled.csv")));
    expect_failure(run(noise_arguments(isf, cases + "/sources_no_ff.csv")));
    expect_failure(run(noise_arguments(scratch + "/absent.csv", sources)));
    expect_failure(run(noise_arguments(isf, scratch + "/absent_sources.csv")));
    expect_failure(run(noise_arguments(garbled(isf), sources)));
    expect_failure(run(noise_arguments(isf, garbled(sources))));
}

// vctl at 0.7 V drifting 1 mV over 32 ns, with a 30 uV ripple at 312.5 MHz and 10 uV at twice that
std::string ripple_file(const std::string& name, double ripple)
{
    return write_wave(name, {"time", "v(vctl)"}, 13334, [ripple](int i) {
        double t = i * 3e-12;
        double omega = 2 * pi * 312.5e6;
        return std::vector<double>{t, 0.7 + 1e-3 * t / 32e-9 + ripple * std::sin(omega * t + 0.4)
                                          + 10e-6 * std::sin(2 * omega * t)};
    });
}

void fundamental_of_ripple()
{
    Result result = run({"fundamental", ripple_file("ripple.txt", 30e-6), "--pos", "v(vctl)", "--frequency",
                         "312.5e6", "--from", "4e-9", "--to", "36e-9", "--name", "v1"});
    expect_success(result);
    expect_near(result.number("v1"), 30e-6, 0.3e-6, "fundamental of a 30 uV ripple");

    // a window starting between samples, and a ripple three times smaller
    Result small = run({"fundamental", ripple_file("ripple_small.txt", 10e-6), "--pos", "v(vctl)", "--frequency",
                        "312.5e6", "--from", "4.0013e-9", "--to", "29.6013e-9", "--name", "v1"});
    expect_success(small);
    expect_near(small.number("v1"), 10e-6, 0.2e-6, "fundamental of a 10 uV ripple");

    // the second harmonic alone, read at twice the frequency
    Result second = run({"fundamental", ripple_file("ripple_none.txt", 0), "--pos", "v(vctl)", "--frequency",
                         "625e6", "--from", "4e-9", "--to", "36e-9", "--name", "v2"});
    expect_success(second);
    expect_near(second.number("v2"), 10e-6, 0.2e-6, "second harmonic");
}

void fundamental_refused()
{
    std::string file = ripple_file("ripple_refused.txt", 30e-6);
    // 9.6875 periods
    expect_failure(run({"fundamental", file, "--pos", "v(vctl)", "--frequency", "312.5e6", "--from", "4e-9",
                        "--to", "35e-9", "--name", "v1"}));
    expect_failure(run({"fundamental", file, "--pos", "v(vctl)", "--frequency", "312.5e6", "--from", "4e-9",
                        "--name", "v1"}));
    expect_failure(run({"fundamental", file, "--pos", "v(vctl)", "--frequency", "-312.5e6", "--from", "4e-9",
                        "--to", "36e-9", "--name", "v1"}));
    expect_failure(run({"fundamental", file, "--pos", "v(vz)", "--frequency", "312.5e6", "--from", "4e-9",
                        "--to", "36e-9", "--name", "v1"}));
    // a letter l in place of the digit 1 on one line
    expect_failure(run({"fundamental", cases + "/vctl_garbled.txt", "--pos", "v(vctl)", "--frequency", "312.5e6",
                        "--from", "0", "--to", "3.2e-9", "--name", "v1"}));
    expect_failure(run({"fundamental", scratch + "/absent.txt", "--pos", "v(vctl)", "--frequency", "312.5e6",
                        "--from", "4e-9", "--to", "36e-9", "--name", "v1"}));
}

void average_of_current()
{
    // the charge file's pulse: 5 uA plus 1.9 pC over 10 ns
    std::string file = charge_file("average.txt", 1e-3);
    Result whole = run({"average", file, "--pos", "i(vctl)", "--name", "i"});
    expect_success(whole);
    expect_near(whole.number("i"), 5e-6 + 1.9e-12 / 10e-9, 1e-12, "average over the record");

    Result flat = run({"average", file, "--pos", "i(vctl)", "--from", "0.5e-9", "--to", "3.5e-9", "--name", "i"});
    expect_success(flat);
    expect_near(flat.number("i"), 5e-6, 1e-12, "average before the pulse");

    Result negative = run({"average", charge_file("average_negative.txt", -1e-3), "--pos", "i(vctl)", "--from",
                           "3e-9", "--to", "8e-9", "--name", "i"});
    expect_success(negative);
    expect_near(negative.number("i"), 5e-6 - 1.9e-12 / 5e-9, 1e-12, "average of a negative pulse");
}

void average_refused()
{
    std::string file = charge_file("average_refused.txt", 1e-3);
    expect_failure(run({"average", file, "--pos", "i(vdd)", "--name", "i"}));
    expect_failure(run({"average", file, "--pos", "i(vctl)", "--from", "3e-9", "--to", "12e-9", "--name", "i"}));
    expect_failure(run({"average", file, "--pos", "i(vctl)"}));
    expect_failure(run({"average", cases + "/vctl_garbled.txt", "--pos", "i(vctl)", "--name", "i"}));
    expect_failure(run({"average", scratch + "/absent.txt", "--pos", "i(vctl)", "--name", "i"}));
}

int main(int argc, char** argv)
{
    std::string self = argv[0];
    program = argc > 1 ? argv[1] : self.substr(0, self.rfind('/') + 1) + "liftick-measure";
    cases = argc > 2 ? argv[2] : "tests/cases/measure";

    std::string pattern = (std::filesystem::temp_directory_path() / "liftick-measure-XXXXXX").string();
    std::vector<char> name(pattern.begin(), pattern.end());
    name.push_back('\0');
    if (!mkdtemp(name.data())) {
        std::perror(pattern.c_str());
        return 1;
    }
    scratch = name.data();

    const std::vector<std::pair<std::string, void (*)()>> all = {
        {"freq of a differential 10 GHz sine", freq_differential},
        {"freq single-ended in a window", freq_single_ended_window},
        {"freq without --neg needs --level", freq_needs_level},
        {"freq with too few edges", freq_too_few_edges},
        {"duty of 50 and 40 % clocks, either side", duty_of_clocks},
        {"duty of a short, glitched, garbled or missing record", duty_refused},
        {"count of rising and falling edges", count_rise_and_fall},
        {"edges of a 250 ps pulse", edges_of_pulse},
        {"swing of an offset sine", swing_of_offset_sine},
        {"power of two supplies", power_of_two_supplies},
        {"clean cycles, worst first", clean_worst_first},
        {"clean cycles, worst last", clean_worst_last},
        {"clean cycles after --from", clean_from},
        {"clean run stopped by each fault", clean_run_faults},
        {"clean cycles of a dead PFD", clean_dead_pfd},
        {"clean cycles with up and dn stuck high", clean_stuck_high},
        {"clean cycles of a PFD that stops", clean_dying_pfd},
        {"clean cycles after a missing fb edge", clean_missing_fb_edge},
        {"clean cycles after two fb edges in a cycle", clean_two_fb_edges},
        {"clean without --fb or its column", clean_needs_fb},
        {"bands, worst pair first", bands_worst_first},
        {"bands, worst pair last", bands_worst_last},
        {"bands, least gain first", bands_least_gain_first},
        {"bands, most gain first", bands_most_gain_first},
        {"bands without mid point or step", bands_incomplete},
        {"missing file", missing_file},
        {"missing column", missing_column},
        {"garbled number", garbled_number},
        {"denormal accepted, overflow refused", denormal_and_overflow},
        {"every other reader on a missing or garbled file", missing_and_garbled_files},
        {"wrong number of fields", wrong_field_count},
        {"time going back", time_goes_back},
        {"window outside the data", window_outside},
        {"ratio of a divide-by-32 and a divide-by-31", ratio_of_divider},
        {"ratio without output edges or level", ratio_needs_output_edges},
        {"counts with the odd periods first", counts_odd_periods_first},
        {"counts with the odd periods last", counts_odd_periods_last},
        {"counts with an input edge on an output edge", counts_edge_on_output_edge},
        {"counts without output edges, level or file, or garbled", counts_refused},
        {"settle over the last cycles", settle_last_cycles},
        {"settle of a short or garbled table", settle_refused},
        {"correction of a step", correction_shrinks},
        {"correction with a reversed pump", correction_reversed_pump},
        {"correction of a 1.2 ps step", correction_smallest_step},
        {"correction of short, unpaired or garbled tables", correction_refused},
        {"agreement, largest gap first", agreement_worst_first},
        {"agreement, largest gap last", agreement_worst_last},
        {"agreement with a loop that does not correct", agreement_no_correction},
        {"agreement of short, unpaired or garbled tables", agreement_refused},
        {"charge of a current pulse", charge_of_current_pulse},
        {"charge without window, column or file, or garbled", charge_refused},
        {"filter fit of a known network, both ways round", filter_of_known_network},
        {"filter fit of a capacitor, a scattered record, a short window, a garbled or missing file", filter_refused},
        {"shunt fit of a known load, a lagging load, a filter and a negative capacitance", shunt_of_known_load},
        {"overlap of reset pulses in both orders, widest last and first", overlap_of_reset_pulses},
        {"overlap of a dead side, without level, column or file, or garbled", overlap_refused},
        {"sample of a sweep", sample_of_sweep},
        {"kicks of known phase shifts", kicks_known_shifts},
        {"kicks of a sensitivity whose peak is negative", kicks_negative_peak},
        {"kicks without charge, past the end, too few, unsettled, garbled or missing", kicks_refused},
        {"cycle samples of a sine, and without edges, column or file, or garbled", cycle_samples},
        {"phase noise of differential white noise", phasenoise_white_differential},
        {"phase noise and tail share with flicker", phasenoise_flicker},
        {"phase noise of the varactor bias's frequency noise, shares by path", phasenoise_bases},
        {"phase noise of negative, short, garbled, missing or out-of-range inputs", phasenoise_refused},
        {"fundamental of a ripple on a drifting level", fundamental_of_ripple},
        {"fundamental over part periods, or without column or file", fundamental_refused},
        {"average of a current pulse", average_of_current},
        {"average without window, column, name or file", average_refused},
    };

    int passed = 0;
    int failed = 0;
    for (const auto& [title, test] : all) {
        problems.clear();
        try {
            test();
        } catch (const std::exception& error) {
            problems.push_back(std::string("exception: ") + error.what());
        }
        std::printf("%s %s\n", problems.empty() ? "pass" : "FAIL", title.c_str());
        for (const std::string& problem : problems)
            std::printf("    %s\n", problem.c_str());
        (problems.empty() ? passed : failed)++;
    }

    std::error_code ignored;
    std::filesystem::remove_all(scratch, ignored);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
