#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>

namespace liftick {

namespace {

std::vector<std::string> split_blank(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t position = 0;
    while (true) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string::npos)
            break;
        std::size_t end = line.find_first_of(" \t\r", position);
        fields.push_back(line.substr(position, end - position));
        position = end;
    }
    return fields;
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_comma(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t position = 0;
    while (true) {
        std::size_t comma = line.find(',', position);
        fields.push_back(trim(line.substr(position, comma - position)));
        if (comma == std::string::npos)
            break;
        position = comma + 1;
    }
    return fields;
}

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

double level_time(double t0, double v0, double t1, double v1, double level)
{
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
}

// the clean table writes its times to a femtosecond
const double table_slack = 0.5e-15;

// first segment that can reach the window start
std::size_t first_segment(const Series& time, double from)
{
    auto after = std::upper_bound(time.begin(), time.end(), from);
    std::size_t index = after - time.begin();
    return index > 0 ? index - 1 : 0;
}

}

const Series& Table::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Failure("no column '" + name + "'");
}

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    // ngspice writes denormals such as 6.4e-311, which strtod flags as an underflow
    bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
    if (text.empty() || end != begin + text.size() || overflow || !std::isfinite(value))
        throw Failure(what + "'" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE)
        throw Failure(what + "'" + text + "' is not an integer");
    return value;
}

Table read_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Failure("cannot open " + path);

    Table table;
    std::string line;
    int number = 0;
    while (table.names.empty() && std::getline(input, line)) {
        ++number;
        table.names = split_blank(line);
    }
    if (table.names.size() < 2)
        throw Failure(path + ": no header with a scale and a column");
    table.columns.resize(table.names.size());

    while (std::getline(input, line)) {
        ++number;
        std::vector<std::string> fields = split_blank(line);
        if (fields.empty())
            continue;
        if (fields.size() != table.names.size())
            throw Failure(where(path, number) + std::to_string(fields.size()) + " fields, expected "
                          + std::to_string(table.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(parse_number(fields[i], where(path, number)));
        const Series& time = table.columns.front();
        if (time.size() > 1 && time.back() <= time[time.size() - 2])
            throw Failure(where(path, number) + "time does not increase");
    }

    if (table.time().size() < 2)
        throw Failure(path + ": fewer than two samples");
    return table;
}

Window resolve_window(const Series& time, std::optional<double> from, std::optional<double> to)
{
    double first = time.front();
    double last = time.back();
    Window window{from.value_or(first), to.value_or(last)};

    // allow for the rounding of a bound copied from the deck
    double slack = 1e-9 * (last - first);
    if (window.from < first - slack || window.to > last + slack || window.from >= window.to) {
        char text[160];
        std::snprintf(text, sizeof text, "window [%.9g, %.9g] outside the data [%.9g, %.9g]",
                      window.from, window.to, first, last);
        throw Failure(text);
    }
    window.from = std::max(window.from, first);
    window.to = std::min(window.to, last);
    return window;
}

std::vector<double> crossings(const Series& time, const Series& value, double level, Edge edge,
                              Window window)
{
    std::vector<double> found;
    for (std::size_t i = first_segment(time, window.from); i + 1 < time.size(); ++i) {
        if (time[i] > window.to)
            break;
        double v0 = value[i];
        double v1 = value[i + 1];
        bool rising = v0 < level && v1 >= level;
        bool falling = v0 >= level && v1 < level;
        if ((edge == Edge::rise && !rising) || (edge == Edge::fall && !falling))
            continue;
        double t = level_time(time[i], v0, time[i + 1], v1, level);
        if (t >= window.from && t <= window.to)
            found.push_back(t);
    }
    return found;
}

double frequency(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw Failure(std::to_string(rising.size()) + " rising edges, at least 3 needed");
    return (rising.size() - 1) / (rising.back() - rising.front());
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling)
{
    double mean = 1 / frequency(rising);
    double high = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        // a runt pulse or a lost edge shows as a period far from the mean
        double period = rising[k + 1] - rising[k];
        if (std::fabs(period - mean) > 0.2 * mean) {
            char text[120];
            std::snprintf(text, sizeof text, "a period of %.4g s against a mean of %.4g s", period, mean);
            throw Failure(text);
        }
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        if (fall == falling.end() || *fall >= rising[k + 1])
            throw Failure("a period without a falling edge");
        high += *fall - rising[k];
    }
    return high / (rising.back() - rising.front());
}

Swing swing(const Series& time, const Series& value, Window window)
{
    Swing result{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
    bool any = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < window.from || time[i] > window.to)
            continue;
        result.max = std::max(result.max, value[i]);
        result.min = std::min(result.min, value[i]);
        any = true;
    }
    if (!any)
        throw Failure("no sample in the window");
    return result;
}

double mean(const Series& time, const Series& value, Window window)
{
    double area = 0;
    for (std::size_t i = first_segment(time, window.from); i + 1 < time.size(); ++i) {
        double start = std::max(time[i], window.from);
        double end = std::min(time[i + 1], window.to);
        if (start >= window.to)
            break;
        if (end <= start)
            continue;
        double v0 = interpolate(time[i], value[i], time[i + 1], value[i + 1], start);
        double v1 = interpolate(time[i], value[i], time[i + 1], value[i + 1], end);
        area += 0.5 * (v0 + v1) * (end - start);
    }
    return area / (window.to - window.from);
}

double time_above(const Series& time, const Series& value, double level, Window window)
{
    double total = 0;
    for (std::size_t i = first_segment(time, window.from); i + 1 < time.size(); ++i) {
        double t0 = time[i];
        double t1 = time[i + 1];
        if (t0 >= window.to)
            break;
        double v0 = value[i];
        double v1 = value[i + 1];

        // part of the segment above the level
        double start = t0;
        double end = t1;
        if (v0 <= level && v1 <= level)
            continue;
        if (v0 <= level)
            start = level_time(t0, v0, t1, v1, level);
        else if (v1 <= level)
            end = level_time(t0, v0, t1, v1, level);

        start = std::max(start, window.from);
        end = std::min(end, window.to);
        if (end > start)
            total += end - start;
    }
    return total;
}

double charge(const Series& time, const Series& current, Window window, Window baseline)
{
    double width = window.to - window.from;
    return (mean(time, current, window) - mean(time, current, baseline)) * width;
}

double fundamental(const Series& time, const Series& value, double frequency, Window window)
{
    if (!(frequency > 0))
        throw Failure("the frequency must be positive");
    double periods = (window.to - window.from) * frequency;
    if (periods < 0.999 || std::fabs(periods - std::round(periods)) > 1e-3) {
        char text[120];
        std::snprintf(text, sizeof text, "the window holds %.6g periods, not a whole number", periods);
        throw Failure(text);
    }

    // a least-squares line through the window is taken out first, so that neither the mean nor a
    // slow drift leaks into the fundamental
    double width = window.to - window.from;
    double centre = 0.5 * (window.from + window.to);
    Series offset(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        offset[i] = (time[i] - centre) * value[i];
    double level = mean(time, value, window);
    double slope = mean(time, offset, window) * 12 / (width * width);

    // each segment is linear, so its product with the complex exponential integrates exactly
    double omega = 2 * 3.14159265358979323846 * frequency;
    double real = 0;
    double imaginary = 0;
    auto detrended = [&](std::size_t i, double t) {
        double v = interpolate(time[i], value[i], time[i + 1], value[i + 1], t);
        return v - level - slope * (t - centre);
    };
    for (std::size_t i = first_segment(time, window.from); i + 1 < time.size(); ++i) {
        double t0 = std::max(time[i], window.from);
        double t1 = std::min(time[i + 1], window.to);
        if (t0 >= window.to)
            break;
        if (t1 <= t0)
            continue;
        double v0 = detrended(i, t0);
        double v1 = detrended(i, t1);
        double b = (v1 - v0) / (t1 - t0);
        // integral of (v0 + b (t - t0)) exp(-j omega t) from t0 to t1
        double c0 = std::cos(omega * t0), s0 = std::sin(omega * t0);
        double c1 = std::cos(omega * t1), s1 = std::sin(omega * t1);
        // F(t) = exp(-j w t) (b / w^2 + j v(t) / w), with exp(-j w t) = c - j s
        auto add = [&](double c, double s, double v, double sign) {
            double in_phase = b / (omega * omega);
            double quadrature = v / omega;
            real += sign * (c * in_phase + s * quadrature);
            imaginary += sign * (c * quadrature - s * in_phase);
        };
        add(c1, s1, v1, 1);
        add(c0, s0, v0, -1);
    }
    return 2 * std::hypot(real, imaginary) / width;
}

std::vector<PfdCycle> cycle_differences(const Series& time, const Series& reference, const Series& feedback,
                                        const Series& up, const Series& down, double level)
{
    Window record{time.front(), time.back()};
    std::vector<double> edges = crossings(time, reference, level, Edge::rise, record);
    if (edges.size() < 2)
        throw Failure(std::to_string(edges.size()) + " reference edges, at least 2 needed");
    std::vector<double> fb_rises = crossings(time, feedback, level, Edge::rise, record);
    std::vector<double> up_rises = crossings(time, up, level, Edge::rise, record);
    std::vector<double> dn_rises = crossings(time, down, level, Edge::rise, record);

    // the windows are half-open, so an edge on the boundary of two belongs to the later one only
    auto inside = [](const std::vector<double>& rises, Window window) {
        auto first = std::lower_bound(rises.begin(), rises.end(), window.from);
        return static_cast<long>(std::lower_bound(first, rises.end(), window.to) - first);
    };

    // each cycle runs from half a period before its reference edge to half a period after
    std::vector<PfdCycle> cycles;
    std::size_t count = edges.size();
    for (std::size_t k = 0; k < count; ++k) {
        double start = k > 0 ? 0.5 * (edges[k - 1] + edges[k]) : edges[0] - 0.5 * (edges[1] - edges[0]);
        double end = k + 1 < count ? 0.5 * (edges[k] + edges[k + 1])
                                   : edges[k] + 0.5 * (edges[k] - edges[k - 1]);
        if (start < record.from || end > record.to)
            continue;
        Window window{start, end};

        // a pulse rises in the window; a signal high all window long has no rise and is not one
        double up_high = time_above(time, up, level, window);
        double dn_high = time_above(time, down, level, window);
        bool up_pulse = up_high > 0 && inside(up_rises, window) > 0;
        bool dn_pulse = dn_high > 0 && inside(dn_rises, window) > 0;
        cycles.push_back({edges[k], up_high - dn_high, inside(fb_rises, window), up_pulse, dn_pulse});
    }
    if (cycles.empty())
        throw Failure("no complete reference cycle");
    return cycles;
}

Clean clean_run(const std::vector<PfdCycle>& cycles, double limit)
{
    if (!(limit > 0))
        throw Failure("the limit must be positive");

    // the worst figure stays 0 when the last cycle is already not clean
    Clean result{0, cycles.front().difference, cycles.back().difference, 0};
    for (auto cycle = cycles.rbegin(); cycle != cycles.rend(); ++cycle) {
        double size = std::fabs(cycle->difference);
        bool clean = cycle->fb_edges == 1 && cycle->up_pulse && cycle->dn_pulse && size < limit;
        if (!clean)
            break;
        ++result.cycles;
        result.worst = std::max(result.worst, size);
    }
    return result;
}

// rows of a comma-separated file under a fixed header, each with its place for messages
void read_csv(const std::string& path, const std::string& header,
              const std::function<void(const std::vector<std::string>&, const std::string&)>& row)
{
    std::ifstream input(path);
    if (!input)
        throw Failure("cannot open " + path);

    std::string line;
    int number = 1;
    if (!std::getline(input, line) || trim(line) != header)
        throw Failure(where(path, number) + "header must be " + header);

    std::size_t count = split_comma(header).size();
    while (std::getline(input, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        std::vector<std::string> fields = split_comma(line);
        if (fields.size() != count)
            throw Failure(where(path, number) + std::to_string(fields.size()) + " fields, expected "
                          + std::to_string(count));
        row(fields, where(path, number));
    }
}

std::vector<Cycle> read_cycles(const std::string& path)
{
    std::vector<Cycle> cycles;
    read_csv(path, "time_ns,difference_ps", [&](const std::vector<std::string>& fields, const std::string& place) {
        double edge = parse_number(fields[0], place) * 1e-9;
        double difference = parse_number(fields[1], place) * 1e-12;
        if (!cycles.empty() && edge <= cycles.back().edge)
            throw Failure(place + "time does not increase");
        cycles.push_back({edge, difference});
    });
    if (cycles.empty())
        throw Failure(path + ": no cycles");
    return cycles;
}

Settle settle(const std::vector<Cycle>& cycles, double last)
{
    if (!(last > 0))
        throw Failure("--last must be positive");
    double span = cycles.back().edge - cycles.front().edge;
    if (span < last - table_slack) {
        char text[120];
        std::snprintf(text, sizeof text, "the table spans %.6g ns, less than %.6g ns", span * 1e9, last * 1e9);
        throw Failure(text);
    }

    double start = cycles.back().edge - last - table_slack;
    Settle result{0, 0, 0};
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    double sum = 0;
    for (const Cycle& cycle : cycles) {
        if (cycle.edge < start)
            continue;
        low = std::min(low, cycle.difference);
        high = std::max(high, cycle.difference);
        sum += cycle.difference;
        ++result.cycles;
    }
    result.spread = high - low;
    result.mean = sum / result.cycles;
    return result;
}

Correction correction(const std::vector<Cycle>& plus, const std::vector<Cycle>& minus, long count)
{
    if (count < 2)
        throw Failure("--cycles must be at least 2");
    std::size_t rows = static_cast<std::size_t>(count);
    if (plus.size() < rows || minus.size() < rows)
        throw Failure("tables of " + std::to_string(plus.size()) + " and " + std::to_string(minus.size())
                      + " cycles, " + std::to_string(count) + " needed");

    // the runs' edges differ by the phase step; a cycle lost from one table shifts them by a 3.2 ns period
    for (std::size_t k = 0; k < rows; ++k)
        if (std::fabs(plus[k].edge - minus[k].edge) > 1e-9)
            throw Failure("cycle " + std::to_string(k) + " is more than 1 ns apart in the two tables");

    double first = plus.front().difference - minus.front().difference;
    double last = plus[rows - 1].difference - minus[rows - 1].difference;
    if (std::fabs(first) < 1e-12)
        throw Failure("the first cycles differ by less than 1 ps, no step to correct");
    return {first, last, first > 0 ? first - last : last - first};
}

Agreement agreement(const std::vector<Cycle>& measured, const std::vector<Cycle>& model, double offset)
{
    if (measured.size() < 2 || model.size() < 2)
        throw Failure("agreement needs at least 2 cycles in each table");

    // each measured cycle takes the model's cycle whose edge, moved by offset, is within a quarter period
    double period = (measured.back().edge - measured.front().edge) / static_cast<double>(measured.size() - 1);
    Agreement result{0, measured.front().edge, 0};
    std::size_t next = 0;
    for (const Cycle& cycle : measured) {
        while (next < model.size() && model[next].edge + offset < cycle.edge - 0.25 * period)
            ++next;
        if (next == model.size() || std::fabs(model[next].edge + offset - cycle.edge) > 0.25 * period) {
            char text[120];
            std::snprintf(text, sizeof text, "no model cycle within a quarter period of the cycle at %.6g ns",
                          cycle.edge * 1e9);
            throw Failure(text);
        }
        double gap = std::fabs(cycle.difference - model[next].difference);
        if (gap > result.gap) {
            result.gap = gap;
            result.gap_edge = cycle.edge;
        }
        ++result.cycles;
    }
    return result;
}

std::vector<BandPoint> read_bands(const std::string& path)
{
    std::vector<BandPoint> points;
    read_csv(path, "band,vctl,f_hz", [&](const std::vector<std::string>& fields, const std::string& place) {
        long band = parse_integer(fields[0], place + "band ");
        points.push_back({band, parse_number(fields[1], place), parse_number(fields[2], place)});
    });
    if (points.empty())
        throw Failure(path + ": no bands");
    return points;
}

BandFigures band_figures(const std::vector<BandPoint>& points, double lo, double hi, double mid)
{
    if (!(lo < hi) || mid < lo || mid > hi)
        throw Failure("control window needs lo < hi and mid between them");

    // control voltages are matched to within a microvolt
    const double tolerance = 1e-6;

    std::map<long, std::vector<BandPoint>> bands;
    for (const BandPoint& point : points)
        bands[point.band].push_back(point);

    auto at = [&](long band, double vctl) {
        const BandPoint* found = nullptr;
        for (const BandPoint& point : bands[band]) {
            if (std::fabs(point.vctl - vctl) > tolerance)
                continue;
            if (found)
                throw Failure("band " + std::to_string(band) + " has two points at vctl = "
                              + std::to_string(vctl));
            found = &point;
        }
        if (!found)
            throw Failure("band " + std::to_string(band) + " has no point at vctl = "
                          + std::to_string(vctl));
        return found->frequency;
    };

    const double infinity = std::numeric_limits<double>::infinity();
    BandFigures figures{infinity, -infinity, infinity, -infinity, infinity, 0, infinity, -infinity};

    // range over the control window
    std::map<long, std::pair<double, double>> range;
    for (const auto& [band, list] : bands) {
        double low = infinity;
        double high = -infinity;
        for (const BandPoint& point : list) {
            figures.reach_low = std::min(figures.reach_low, point.frequency);
            figures.reach_high = std::max(figures.reach_high, point.frequency);
            if (point.vctl < lo - tolerance || point.vctl > hi + tolerance)
                continue;
            low = std::min(low, point.frequency);
            high = std::max(high, point.frequency);
        }
        double f_lo = at(band, lo);
        double f_hi = at(band, hi);
        at(band, mid);
        range[band] = {low, high};
        figures.f_low = std::min(figures.f_low, low);
        figures.f_high = std::max(figures.f_high, high);

        double kvco = std::fabs(f_hi - f_lo) / (hi - lo) / 1e6;
        figures.kvco_min = std::min(figures.kvco_min, kvco);
        figures.kvco_max = std::max(figures.kvco_max, kvco);
    }

    // overlap of adjacent codes
    bool paired = false;
    for (const auto& [band, limits] : range) {
        auto next = range.find(band + 1);
        if (next == range.end())
            continue;
        double step = std::fabs(at(band, mid) - at(band + 1, mid));
        if (step == 0)
            throw Failure("bands " + std::to_string(band) + " and " + std::to_string(band + 1)
                          + " have the same frequency at mid");
        double shared = std::min(limits.second, next->second.second)
                        - std::max(limits.first, next->second.first);
        double overlap = 100 * shared / step;
        if (!paired || overlap < figures.overlap_pct) {
            figures.overlap_pct = overlap;
            figures.overlap_pair = band;
        }
        paired = true;
    }
    if (!paired)
        throw Failure("no two adjacent band codes");

    figures.f_low /= 1e9;
    figures.f_high /= 1e9;
    figures.reach_low /= 1e9;
    figures.reach_high /= 1e9;
    return figures;
}


double division_ratio(const std::vector<double>& input_rising, const std::vector<double>& output_rising)
{
    // output edges inside the span of the input edges, whole output periods only
    std::vector<double> output;
    for (double t : output_rising)
        if (!input_rising.empty() && t >= input_rising.front() && t <= input_rising.back())
            output.push_back(t);
    if (output.size() < 2)
        throw Failure("ratio needs at least 2 output rising edges inside the input's edges, found "
                      + std::to_string(output.size()));

    std::size_t inside = 0;
    for (double t : input_rising)
        if (t >= output.front() && t < output.back())
            ++inside;
    return static_cast<double>(inside) / static_cast<double>(output.size() - 1);
}

Counts period_counts(const std::vector<double>& input_rising, const std::vector<double>& output_rising)
{
    if (output_rising.size() < 2)
        throw Failure("counts needs at least 2 output rising edges, found " + std::to_string(output_rising.size()));

    Counts counts{std::numeric_limits<long>::max(), 0, static_cast<long>(output_rising.size() - 1)};
    for (std::size_t k = 0; k + 1 < output_rising.size(); ++k) {
        auto start = std::lower_bound(input_rising.begin(), input_rising.end(), output_rising[k]);
        auto end = std::lower_bound(start, input_rising.end(), output_rising[k + 1]);
        long inside = end - start;
        counts.least = std::min(counts.least, inside);
        counts.most = std::max(counts.most, inside);
    }
    return counts;
}

namespace {

const double two_pi = 6.28318530717958647692;

struct Admittance {
    double omega;
    double conductance;
    double susceptance;
};

std::vector<Admittance> admittances(const Series& frequency, const Series& conductance, const Series& susceptance,
                                    Window window, std::size_t least)
{
    std::vector<Admittance> points;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < window.from || frequency[i] > window.to)
            continue;
        if (!(frequency[i] > 0))
            throw Failure("frequency must be positive");
        if (conductance[i] == 0 && susceptance[i] == 0)
            throw Failure("zero admittance at " + std::to_string(frequency[i]) + " Hz");
        points.push_back({two_pi * frequency[i], conductance[i], susceptance[i]});
    }
    if (points.size() < least)
        throw Failure(std::to_string(points.size()) + " frequencies in the window, at least "
                      + std::to_string(least) + " needed");
    return points;
}

// least squares of rows x = rhs, three unknowns, columns scaled to unit norm first
std::vector<double> solve_three(const std::vector<std::vector<double>>& rows, const std::vector<double>& rhs)
{
    double scale[3] = {0, 0, 0};
    for (const std::vector<double>& row : rows)
        for (int j = 0; j < 3; ++j)
            scale[j] += row[j] * row[j];
    for (double& value : scale) {
        if (!(value > 0))
            throw Failure("fit has an unknown that no point sets");
        value = std::sqrt(value);
    }

    double normal[3][4] = {};
    for (std::size_t k = 0; k < rows.size(); ++k)
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                normal[i][j] += rows[k][i] / scale[i] * rows[k][j] / scale[j];
            normal[i][3] += rows[k][i] / scale[i] * rhs[k];
        }

    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int i = column + 1; i < 3; ++i)
            if (std::fabs(normal[i][column]) > std::fabs(normal[pivot][column]))
                pivot = i;
        if (std::fabs(normal[pivot][column]) < 1e-12)
            throw Failure("fit is singular");
        std::swap(normal[pivot], normal[column]);
        for (int i = 0; i < 3; ++i) {
            if (i == column)
                continue;
            double factor = normal[i][column] / normal[column][column];
            for (int j = column; j < 4; ++j)
                normal[i][j] -= factor * normal[column][j];
        }
    }
    std::vector<double> result(3);
    for (int i = 0; i < 3; ++i)
        result[i] = normal[i][3] / normal[i][i] / scale[i];
    return result;
}

}

FilterFit fit_filter(const Series& frequency, const Series& conductance, const Series& susceptance, Window window)
{
    std::vector<Admittance> points = admittances(frequency, conductance, susceptance, window, 6);

    // Y (1 + j w tau) = j w (c1 + c2) - w^2 tau c2 is linear in c1 + c2, tau c2 and tau. Each pass
    // weighs a point by its size and by the last pass's denominator, so the residual is relative.
    double tau = 0;
    double total = 0;
    double product = 0;
    bool converged = false;
    for (int pass = 0; pass < 100 && !converged; ++pass) {
        std::vector<std::vector<double>> rows;
        std::vector<double> rhs;
        for (const Admittance& point : points) {
            double w = point.omega;
            double size = std::hypot(point.conductance, point.susceptance) * std::hypot(1.0, w * tau);
            rows.push_back({0, -w * w / size, w * point.susceptance / size});
            rhs.push_back(point.conductance / size);
            rows.push_back({w / size, 0, -w * point.conductance / size});
            rhs.push_back(point.susceptance / size);
        }
        std::vector<double> x = solve_three(rows, rhs);
        converged = pass > 0 && std::fabs(x[2] - tau) <= 1e-9 * std::fabs(x[2]);
        total = x[0];
        product = x[1];
        tau = x[2];
    }
    if (!converged)
        throw Failure("filter fit does not converge");
    if (!(tau > 0) || !(product > 0))
        throw Failure("filter fit has no series time constant or no shunt capacitance");

    FilterFit fit{0, 0, product / tau, 0};
    fit.c1 = total - fit.c2;
    if (!(fit.c1 > 0))
        throw Failure("filter fit has no series capacitance");
    fit.r1 = tau / fit.c1;

    double sum = 0;
    for (const Admittance& point : points) {
        double w = point.omega;
        // c2 in parallel with r1 and c1 in series
        double series_real = fit.r1;
        double series_imag = -1 / (w * fit.c1);
        double magnitude = series_real * series_real + series_imag * series_imag;
        double real = series_real / magnitude;
        double imag = -series_imag / magnitude + w * fit.c2;
        double miss = std::hypot(real - point.conductance, imag - point.susceptance);
        double size = std::hypot(point.conductance, point.susceptance);
        sum += miss * miss / (size * size);
    }
    fit.error = std::sqrt(sum / points.size());
    return fit;
}

namespace {

// y = g + j w c + j w cb (j w tau) / (1 + j w tau) at a fixed tau: linear in g, c and cb
ShuntFit fit_shunt_at(const std::vector<Admittance>& points, double tau)
{
    std::vector<std::vector<double>> rows;
    std::vector<double> rhs;
    for (const Admittance& point : points) {
        double w = point.omega;
        double size = std::hypot(point.conductance, point.susceptance);
        double lag = 1 + w * w * tau * tau;
        rows.push_back({1 / size, 0, -w * w * tau / lag / size});
        rhs.push_back(point.conductance / size);
        rows.push_back({0, w / size, w * w * w * tau * tau / lag / size});
        rhs.push_back(point.susceptance / size);
    }
    std::vector<double> x = solve_three(rows, rhs);
    ShuntFit fit{x[0], x[1], x[2], tau, 0};

    double sum = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        double real = rows[2 * i][0] * x[0] + rows[2 * i][2] * x[2] - rhs[2 * i];
        double imag = rows[2 * i + 1][1] * x[1] + rows[2 * i + 1][2] * x[2] - rhs[2 * i + 1];
        sum += real * real + imag * imag;
    }
    fit.error = std::sqrt(sum / points.size());
    return fit;
}

}

ShuntFit fit_shunt(const Series& frequency, const Series& conductance, const Series& susceptance, Window window)
{
    std::vector<Admittance> points = admittances(frequency, conductance, susceptance, window, 4);

    // a node that follows the port through a lag turns part of the capacitance into a conductance
    // falling as -w^2 (a pump whose dump node tracks vctl through its buffer), so the lag is
    // searched on a grid of eight a decade and refined by golden section
    const double lowest = 1e-13;
    const double highest = 1e-5;
    const int steps = 8 * 8;
    auto at = [&](int step) { return lowest * std::pow(highest / lowest, double(step) / steps); };
    int best = 0;
    for (int step = 1; step <= steps; ++step)
        if (fit_shunt_at(points, at(step)).error < fit_shunt_at(points, at(best)).error)
            best = step;
    double low = std::log(at(std::max(best - 1, 0)));
    double high = std::log(at(std::min(best + 1, steps)));
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int pass = 0; pass < 60; ++pass) {
        double left = high - golden * (high - low);
        double right = low + golden * (high - low);
        if (fit_shunt_at(points, std::exp(left)).error < fit_shunt_at(points, std::exp(right)).error)
            high = right;
        else
            low = left;
    }
    ShuntFit fit = fit_shunt_at(points, std::exp((low + high) / 2));
    ShuntFit grid = fit_shunt_at(points, at(best));
    if (grid.error < fit.error)
        fit = grid;

    if (!(fit.capacitance > 0))
        throw Failure("shunt fit has no positive capacitance");
    // a negative lagging part is a capacitance behind a series resistance, as in a loop filter
    if (!(fit.lagging >= -0.01 * fit.capacitance))
        throw Failure("shunt fit has a conductance that rises with frequency: a series network, not a shunt");
    return fit;
}

Pulses overlaps(const Series& time, const Series& first, const Series& second, double level, Window window)
{
    Series both(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        both[i] = std::min(first[i], second[i]);
    std::vector<double> rises = crossings(time, both, level, Edge::rise, window);
    std::vector<double> falls = crossings(time, both, level, Edge::fall, window);

    // a pulse cut by either end of the window is left out
    Pulses pulses{0, 0, std::numeric_limits<double>::infinity(), 0};
    double sum = 0;
    auto fall = falls.begin();
    for (double rise : rises) {
        fall = std::upper_bound(fall, falls.end(), rise);
        if (fall == falls.end())
            break;
        double width = *fall - rise;
        ++pulses.count;
        sum += width;
        pulses.least = std::min(pulses.least, width);
        pulses.most = std::max(pulses.most, width);
    }
    if (pulses.count == 0)
        throw Failure("no pulse in which both columns are above the level");
    pulses.mean = sum / pulses.count;
    return pulses;
}

double sample(const Series& scale, const Series& value, double at)
{
    // the scale rises, as read_table checks
    if (at < scale.front() || at > scale.back()) {
        char text[120];
        std::snprintf(text, sizeof text, "%.9g is outside the data [%.9g, %.9g]", at, scale.front(), scale.back());
        throw Failure(text);
    }
    std::size_t i = std::upper_bound(scale.begin(), scale.end(), at) - scale.begin();
    if (i == scale.size())
        return value.back();
    return interpolate(scale[i - 1], value[i - 1], scale[i], value[i], at);
}

}

