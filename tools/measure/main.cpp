#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

using namespace liftick;

namespace {

const std::map<std::string, std::set<std::string>> allowed = {
    {"freq", {"pos", "neg", "level", "from", "to", "name"}},
    {"duty", {"pos", "neg", "level", "from", "to", "name"}},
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
    {"agreement", {"step", "offset", "name"}},
    {"charge", {"current", "from", "to", "baseline-from", "baseline-to", "name"}},
    {"filter", {"real", "imag", "from", "to", "tolerance", "name"}},
    {"shunt", {"real", "imag", "from", "to", "tolerance", "name"}},
    {"overlap", {"first", "second", "level", "from", "to", "name"}},
    {"sample", {"column", "at", "name"}},
    {"kicks", {"pos", "neg", "level", "first", "spacing", "count", "charge", "window", "settle", "width", "table",
               "name"}},
    {"cycle", {"pos", "neg", "level", "from", "points", "table", "name"}},
    {"phasenoise", {"carrier", "tail-pushing", "from", "to", "per-decade", "table", "name"}},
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
        throw Failure("usage: liftick-measure COMMAND FILE [--option value ...], correction PLUS MINUS,"
                      " agreement MEASURED MODEL or phasenoise ISF SOURCES [--option value ...]");

    Options options;
    options.command = argv[1];
    const std::set<std::string>& names = allowed.at(options.command);
    std::size_t files =
        options.command == "correction" || options.command == "agreement" || options.command == "phasenoise" ? 2 : 1;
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
        if (options.has(name) && name != "supply" && name != "at")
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

    if (command == "agreement") {
        double step = options.number("step");
        if (!(std::fabs(step) >= 1e-12))
            throw Failure("--step must be at least 1 ps");
        Agreement result = agreement(read_cycles(options.files[0]), read_cycles(options.files[1]),
                                     options.number("offset"));
        std::string name = options.text("name");
        lines.push_back(figure(name + "_error_pct", 100 * result.gap / std::fabs(step)));
        lines.push_back(figure(name + "_gap_ps", result.gap * 1e12));
        lines.push_back(figure(name + "_gap_ns", result.gap_edge * 1e9));
        lines.push_back(figure(name + "_cycles", result.cycles));
        return lines;
    }

    if (command == "phasenoise") {
        double from = options.number("from");
        double to = options.number("to");
        long per_decade = options.integer("per-decade");
        if (!(from > 0) || !(to > from) || per_decade < 1)
            throw Failure("phasenoise needs 0 < --from < --to and --per-decade of at least 1");
        std::vector<double> offsets;
        long steps = std::lround(per_decade * std::log10(to / from));
        for (long i = 0; i <= steps; ++i)
            offsets.push_back(from * std::pow(10.0, static_cast<double>(i) / per_decade));
        PhaseNoise noise = phase_noise(read_isf(options.files[0]), read_sources(options.files[1]),
                                       options.number("carrier"), options.number("tail-pushing"), offsets);
        std::string name = options.text("name");
        std::ofstream output(options.text("table"));
        output << "offset_hz,l_dbc_hz,share_white,share_tail,share_base\n";
        char row[128];
        for (const NoiseLine& line : noise.lines) {
            std::snprintf(row, sizeof row, "%.6e,%.4f,%.6f,%.6f,%.6f\n", line.offset, line.level, line.white,
                          line.tail, line.base);
            output << row;
        }
        if (!output.flush())
            throw Failure("cannot write " + options.text("table"));
        lines.push_back(figure(name + "_fast_rate", noise.fast_rate));
        for (const NoiseLine& line : noise.lines) {
            lines.push_back(figure(name + "_offset_hz", line.offset));
            lines.push_back(figure(name + "_l_dbc_hz", line.level));
            lines.push_back(figure(name + "_share_white", line.white));
            lines.push_back(figure(name + "_share_tail", line.tail));
            lines.push_back(figure(name + "_share_base", line.base));
        }
        return lines;
    }

    Table table = read_table(options.files.front());
    const Series& time = table.time();

    if (command == "kicks") {
        Signal input = signal(table, options, "pos", "neg", "level", true);
        Window whole{time.front(), time.back()};
        std::vector<double> rising = crossings(time, input.value, input.level, Edge::rise, whole);
        long count = options.integer("count");
        double first = options.number("first");
        double spacing = options.number("spacing");
        if (count < 1 || !(spacing > 0))
            throw Failure("kicks needs a positive --count and --spacing");
        std::vector<double> kick_times;
        for (long k = 0; k < count; ++k)
            kick_times.push_back(first + k * spacing);
        KickResponse response = kick_response(rising, kick_times, time.back(), options.integer("window"),
                                              options.number("settle"), options.number("width"));
        std::vector<IsfPoint> isf = isf_table(response, options.number("charge"));

        std::ofstream output(options.text("table"));
        output << "phase_rad,h_rad_per_c\n";
        char row[96];
        double squares = 0;
        double sum = 0;
        double peak = 0;
        for (const IsfPoint& point : isf) {
            std::snprintf(row, sizeof row, "%.6f,%.6e\n", point.phase, point.sensitivity);
            output << row;
            squares += point.sensitivity * point.sensitivity;
            sum += point.sensitivity;
            peak = std::max(peak, std::fabs(point.sensitivity));
        }
        if (!output.flush())
            throw Failure("cannot write " + options.text("table"));
        std::string name = options.text("name");
        lines.push_back(figure(name + "_kicks", static_cast<double>(isf.size())));
        lines.push_back(figure(name + "_period_ps", response.period * 1e12));
        lines.push_back(figure(name + "_floor_rad", response.floor));
        lines.push_back(figure(name + "_peak", peak));
        lines.push_back(figure(name + "_rms", std::sqrt(squares / isf.size())));
        lines.push_back(figure(name + "_mean", sum / isf.size()));
        return lines;
    }

    if (command == "cycle") {
        Signal input = signal(table, options, "pos", "neg", "level", true);
        Window window = resolve_window(time, options.number("from"), std::nullopt);
        std::vector<double> rising = crossings(time, input.value, input.level, Edge::rise, window);
        if (rising.size() < 2)
            throw Failure("cycle needs two rising crossings after --from");
        long points = options.integer("points");
        if (points < 4)
            throw Failure("cycle needs at least 4 --points");
        double start = rising[0];
        double period = rising[1] - rising[0];

        std::ofstream output(options.text("table"));
        output << "phase_rad";
        for (std::size_t c = 1; c < table.names.size(); ++c)
            output << "," << table.names[c];
        output << "\n";
        char cell[32];
        for (long k = 0; k < points; ++k) {
            double t = start + k * period / points;
            std::size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
            if (upper == 0 || upper == time.size())
                throw Failure("the cycle runs past the record");
            std::snprintf(cell, sizeof cell, "%.6f", 2 * 3.14159265358979323846 * k / points);
            output << cell;
            for (std::size_t c = 1; c < table.names.size(); ++c) {
                const Series& value = table.columns[c];
                double v = value[upper - 1] + (value[upper] - value[upper - 1]) * (t - time[upper - 1])
                                                  / (time[upper] - time[upper - 1]);
                std::snprintf(cell, sizeof cell, ",%.8g", v);
                output << cell;
            }
            output << "\n";
        }
        if (!output.flush())
            throw Failure("cannot write " + options.text("table"));
        lines.push_back(figure(options.text("name") + "_period_ps", period * 1e12));
        lines.push_back(figure(options.text("name") + "_start_ns", start * 1e9));
        return lines;
    }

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

    if (command == "sample") {
        if (!options.has("at"))
            throw Failure("sample needs --at");
        const Series& value = table.column(options.text("column"));
        std::string name = options.text("name");
        for (const std::string& at : options.values.at("at"))
            lines.push_back(figure(name, sample(time, value, parse_number(at, "--at "))));
        return lines;
    }

    Window window = resolve_window(time, options.optional_number("from"), options.optional_number("to"));

    if (command == "filter" || command == "shunt") {
        const Series& real = table.column(options.text("real"));
        const Series& imag = table.column(options.text("imag"));
        double tolerance = options.number("tolerance");
        std::string name = options.text("name");
        double error = 0;
        if (command == "filter") {
            FilterFit fit = fit_filter(time, real, imag, window);
            lines.push_back(figure(name + "_r1", fit.r1));
            lines.push_back(figure(name + "_c1", fit.c1));
            lines.push_back(figure(name + "_c2", fit.c2));
            error = fit.error;
        } else {
            ShuntFit fit = fit_shunt(time, real, imag, window);
            lines.push_back(figure(name + "_g", fit.conductance));
            lines.push_back(figure(name + "_c", fit.capacitance));
            lines.push_back(figure(name + "_c_lagging", fit.lagging));
            lines.push_back(figure(name + "_lag", fit.lag));
            error = fit.error;
        }
        if (!(error <= tolerance)) {
            char text[120];
            std::snprintf(text, sizeof text, "%s fit misses by %.3g rms, over the tolerance %.3g", command.c_str(),
                          error, tolerance);
            throw Failure(text);
        }
        lines.push_back(figure(name + "_error", error));
        return lines;
    }

    if (command == "overlap") {
        Pulses pulses = overlaps(time, table.column(options.text("first")), table.column(options.text("second")),
                                 options.number("level"), window);
        std::string name = options.text("name");
        lines.push_back(figure(name + "_count", pulses.count));
        lines.push_back(figure(name + "_mean", pulses.mean));
        lines.push_back(figure(name + "_min", pulses.least));
        lines.push_back(figure(name + "_max", pulses.most));
        return lines;
    }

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

    if (command == "duty") {
        std::vector<double> rising = crossings(time, input.value, input.level, Edge::rise, window);
        std::vector<double> falling = crossings(time, input.value, input.level, Edge::fall, window);
        lines.push_back(figure(options.text("name"), 100 * duty_cycle(rising, falling)));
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
