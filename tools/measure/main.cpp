#include "measure.hpp"

#include <cstdio>
#include <fstream>
#include <set>

using namespace liftick;

namespace {

const std::map<std::string, std::set<std::string>> allowed = {
    {"freq", {"pos", "neg", "level", "from", "to", "name"}},
    {"count", {"pos", "neg", "level", "edge", "from", "to", "name"}},
    {"edges", {"pos", "neg", "level", "edge", "from", "to"}},
    {"swing", {"pos", "neg", "from", "to", "name"}},
    {"power", {"supply", "from", "to", "name"}},
    {"clean", {"ref", "fb", "up", "dn", "level", "limit", "table", "from", "name"}},
    {"bands", {"lo", "hi", "mid"}},
    {"ratio", {"in", "in-neg", "in-level", "out", "out-level", "from", "to", "name"}},
    {"counts", {"in", "in-neg", "in-level", "out", "out-level", "from", "to", "name"}},
    {"settle", {"last", "name"}},
    {"correction", {"cycles", "name"}},
    {"charge", {"current", "from", "to", "baseline-from", "baseline-to", "name"}},
    {"average", {"pos", "neg", "from", "to", "name"}},
    {"fundamental", {"pos", "frequency", "from", "to", "name"}},
};

struct Options {
    std::string command;
    std::vector<std::string> files;
    std::map<std::string, std::vector<std::string>> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        if (!has(name))
            throw Failure(command + " needs --" + name);
        return values.at(name).front();
    }

    double number(const std::string& name) const
    {
        return parse_number(text(name), "--" + name + " ");
    }

    long integer(const std::string& name) const
    {
        return parse_integer(text(name), "--" + name + " ");
    }

    std::optional<double> optional_number(const std::string& name) const
    {
        if (!has(name))
            return std::nullopt;
        return number(name);
    }
};

Options parse(int argc, char** argv)
{
    if (argc < 2 || !allowed.count(argv[1]))
        throw Failure("usage: liftick-measure freq|count|edges|swing|power|clean|bands|ratio|counts|settle|charge|average|fundamental FILE"
                      " [--option value ...], or correction PLUS MINUS [--option value ...]");

    Options options;
    options.command = argv[1];
    const std::set<std::string>& names = allowed.at(options.command);
    std::size_t files = options.command == "correction" ? 2 : 1;
    for (int i = 2; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument.rfind("--", 0) != 0) {
            if (options.files.size() == files)
                throw Failure("unexpected argument '" + argument + "'");
            options.files.push_back(argument);
            continue;
        }
        std::string name = argument.substr(2);
        if (!names.count(name))
            throw Failure(options.command + " has no option " + argument);
        if (i + 1 == argc)
            throw Failure(argument + " needs a value");
        if (options.has(name) && name != "supply")
            throw Failure(argument + " given twice");
        options.values[name].push_back(argv[++i]);
    }
    if (options.files.size() < files)
        throw Failure(options.command + " needs " + (files == 1 ? "a file" : "two files"));
    return options;
}

struct Signal {
    Series value;
    double level;
};

// one column, or the difference of two, and the level its crossings are taken at
Signal signal(const Table& table, const Options& options, const std::string& positive, const std::string& negative,
              const std::string& level, bool needs_level)
{
    Signal result{table.column(options.text(positive)), 0};
    if (options.has(negative)) {
        const Series& subtracted = table.column(options.text(negative));
        for (std::size_t i = 0; i < result.value.size(); ++i)
            result.value[i] -= subtracted[i];
    }
    if (options.has(level))
        result.level = options.number(level);
    else if (needs_level && !options.has(negative))
        throw Failure(options.command + " needs --" + level + " when --" + negative + " is not given");
    return result;
}

Edge edge(const Options& options)
{
    std::string sense = options.text("edge");
    if (sense == "rise")
        return Edge::rise;
    if (sense == "fall")
        return Edge::fall;
    throw Failure("--edge must be rise or fall, not '" + sense + "'");
}

std::string figure(const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, " = %.10g", value);
    return name + text;
}

std::vector<std::string> run(const Options& options)
{
    std::vector<std::string> lines;
    const std::string& command = options.command;

    if (command == "bands") {
        BandFigures figures = band_figures(read_bands(options.files.front()), options.number("lo"),
                                           options.number("hi"), options.number("mid"));
        lines.push_back(figure("f_low_ghz", figures.f_low));
        lines.push_back(figure("f_high_ghz", figures.f_high));
        lines.push_back(figure("reach_low_ghz", figures.reach_low));
        lines.push_back(figure("reach_high_ghz", figures.reach_high));
        lines.push_back(figure("overlap_pct", figures.overlap_pct));
        lines.push_back("overlap_pair = " + std::to_string(figures.overlap_pair));
        lines.push_back(figure("kvco_mhz_v_min", figures.kvco_min));
        lines.push_back(figure("kvco_mhz_v_max", figures.kvco_max));
        return lines;
    }

    if (command == "settle") {
        Settle result = settle(read_cycles(options.files.front()), options.number("last"));
        std::string name = options.text("name");
        lines.push_back(figure(name + "_spread_ps", result.spread * 1e12));
        lines.push_back(figure(name + "_mean_ps", result.mean * 1e12));
        lines.push_back(figure(name + "_cycles", result.cycles));
        return lines;
    }

    if (command == "correction") {
        Correction result = correction(read_cycles(options.files[0]), read_cycles(options.files[1]),
                                       options.integer("cycles"));
        std::string name = options.text("name");
        lines.push_back(figure(name + "_first_ps", result.first * 1e12));
        lines.push_back(figure(name + "_last_ps", result.last * 1e12));
        lines.push_back(figure(name + "_shrink_ps", result.shrink * 1e12));
        return lines;
    }

    Table table = read_table(options.files.front());
    const Series& time = table.time();

    if (command == "clean") {
        double level = options.number("level");
        std::vector<PfdCycle> cycles = cycle_differences(time, table.column(options.text("ref")),
                                                         table.column(options.text("fb")),
                                                         table.column(options.text("up")),
                                                         table.column(options.text("dn")), level);
        if (options.has("from")) {
            double from = options.number("from");
            std::vector<PfdCycle> kept;
            for (const PfdCycle& cycle : cycles)
                if (cycle.edge >= from)
                    kept.push_back(cycle);
            if (kept.empty())
                throw Failure("clean: no complete cycle after --from");
            cycles = kept;
        }
        Clean clean = clean_run(cycles, options.number("limit"));
        std::string name = options.text("name");

        if (options.has("table")) {
            std::ofstream output(options.text("table"));
            output << "time_ns,difference_ps\n";
            char row[64];
            for (const PfdCycle& cycle : cycles) {
                std::snprintf(row, sizeof row, "%.6f,%.4f\n", cycle.edge * 1e9, cycle.difference * 1e12);
                output << row;
            }
            if (!output.flush())
                throw Failure("cannot write " + options.text("table"));
        }

        lines.push_back(figure(name + "_cycles", clean.cycles));
        lines.push_back(figure(name + "_first_ps", clean.first * 1e12));
        lines.push_back(figure(name + "_last_ps", clean.last * 1e12));
        lines.push_back(figure(name + "_worst_ps", clean.worst * 1e12));
        return lines;
    }

    if (command == "charge") {
        Window window = resolve_window(time, options.number("from"), options.number("to"));
        Window baseline = resolve_window(time, options.number("baseline-from"), options.number("baseline-to"));
        const Series& current = table.column(options.text("current"));
        lines.push_back(figure(options.text("name"), charge(time, current, window, baseline)));
        return lines;
    }

    Window window = resolve_window(time, options.optional_number("from"), options.optional_number("to"));

    if (command == "average") {
        const Series& value = signal(table, options, "pos", "neg", "level", false).value;
        lines.push_back(figure(options.text("name"), mean(time, value, window)));
        return lines;
    }

    if (command == "fundamental") {
        // both ends are required, since the window must hold whole periods
        Window whole = resolve_window(time, options.number("from"), options.number("to"));
        double amplitude = fundamental(time, table.column(options.text("pos")), options.number("frequency"), whole);
        lines.push_back(figure(options.text("name"), amplitude));
        return lines;
    }

    if (command == "ratio" || command == "counts") {
        Signal input = signal(table, options, "in", "in-neg", "in-level", true);
        std::vector<double> output = crossings(time, table.column(options.text("out")), options.number("out-level"),
                                               Edge::rise, window);
        std::vector<double> inputs = crossings(time, input.value, input.level, Edge::rise, window);
        std::string name = options.text("name");
        if (command == "ratio") {
            lines.push_back(figure(name, division_ratio(inputs, output)));
            return lines;
        }
        Counts counts = period_counts(inputs, output);
        lines.push_back(figure(name + "_min", counts.least));
        lines.push_back(figure(name + "_max", counts.most));
        lines.push_back(figure(name + "_periods", counts.periods));
        return lines;
    }

    if (command == "power") {
        if (!options.has("supply"))
            throw Failure("power needs --supply");
        Series power(time.size(), 0.0);
        for (const std::string& supply : options.values.at("supply")) {
            std::size_t colon = supply.find(':');
            if (colon == std::string::npos)
                throw Failure("--supply needs VCOL:ICOL, not '" + supply + "'");
            const Series& voltage = table.column(supply.substr(0, colon));
            const Series& current = table.column(supply.substr(colon + 1));
            for (std::size_t i = 0; i < time.size(); ++i)
                power[i] -= voltage[i] * current[i];
        }
        lines.push_back(figure(options.text("name"), mean(time, power, window)));
        return lines;
    }

    if (command == "swing") {
        Swing result = swing(time, signal(table, options, "pos", "neg", "level", false).value, window);
        std::string name = options.text("name");
        lines.push_back(figure(name + "_pp", result.max - result.min));
        lines.push_back(figure(name + "_max", result.max));
        lines.push_back(figure(name + "_min", result.min));
        return lines;
    }

    Signal input = signal(table, options, "pos", "neg", "level", true);
    if (command == "freq") {
        std::string name = options.text("name");
        std::vector<double> rising = crossings(time, input.value, input.level, Edge::rise, window);
        lines.push_back(figure(name, frequency(rising)));
        return lines;
    }

    std::vector<double> found = crossings(time, input.value, input.level, edge(options), window);
    if (command == "count") {
        lines.push_back(options.text("name") + " = " + std::to_string(found.size()));
        return lines;
    }
    for (double t : found)
        lines.push_back(figure("edge", t));
    return lines;
}

}

int main(int argc, char** argv)
{
    // print nothing until every figure is known, so a failure leaves stdout empty
    try {
        std::vector<std::string> lines = run(parse(argc, argv));
        for (const std::string& line : lines)
            std::printf("%s\n", line.c_str());
        return 0;
    } catch (const Failure& failure) {
        std::fprintf(stderr, "liftick-measure: %s\n", failure.what());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "liftick-measure: %s\n", error.what());
    }
    return 2;
}
