#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace liftick {

namespace {

const double pi = 3.14159265358979323846;

struct Line {
    double slope;
    double intercept;
    double squares;

    double at(double index) const { return intercept + slope * index; }
};

// least squares of crossing time against crossing index over [first, first + count)
Line fit(const std::vector<double>& rising, std::size_t first, std::size_t count)
{
    double mean_index = 0;
    double mean_time = 0;
    for (std::size_t i = first; i < first + count; ++i) {
        mean_index += i;
        mean_time += rising[i];
    }
    mean_index /= count;
    mean_time /= count;
    double sxx = 0;
    double sxy = 0;
    for (std::size_t i = first; i < first + count; ++i) {
        sxx += (i - mean_index) * (i - mean_index);
        sxy += (i - mean_index) * (rising[i] - mean_time);
    }
    Line line{sxy / sxx, 0, 0};
    line.intercept = mean_time - line.slope * mean_index;
    for (std::size_t i = first; i < first + count; ++i)
        line.squares += std::pow(rising[i] - line.at(i), 2);
    return line;
}

// index of the first crossing at or after t
std::size_t first_after(const std::vector<double>& rising, double t)
{
    return std::lower_bound(rising.begin(), rising.end(), t) - rising.begin();
}

double wrap(double phase)
{
    phase = std::fmod(phase, 2 * pi);
    return phase < 0 ? phase + 2 * pi : phase;
}

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}

KickResponse kick_response(const std::vector<double>& rising, const std::vector<double>& kick_times, double end,
                           long window, double settle, double width)
{
    if (window < 3)
        throw Failure("kicks need windows of at least 3 cycles");
    if (kick_times.size() < 8)
        throw Failure(std::to_string(kick_times.size()) + " kicks, at least 8 needed");
    for (std::size_t k = 1; k < kick_times.size(); ++k)
        if (kick_times[k] <= kick_times[k - 1])
            throw Failure("kick times must increase");
    if (kick_times.back() >= end)
        throw Failure("kick at " + text(kick_times.back()) + " s is past the record's end");

    std::size_t count = window;
    std::vector<Line> lines;
    std::vector<std::size_t> starts;
    // the window before kick k ends before its pulse, and after kick k before the next pulse
    for (std::size_t k = 0; k <= kick_times.size(); ++k) {
        double stop = k < kick_times.size() ? kick_times[k] - width / 2 : end;
        std::size_t last = first_after(rising, stop);
        if (last < count)
            throw Failure("fewer than " + std::to_string(count) + " crossings before the kick at "
                          + text(kick_times[std::min(k, kick_times.size() - 1)]) + " s");
        std::size_t first = last - count;
        if (k > 0 && rising[first] < kick_times[k - 1] + settle)
            throw Failure("the window after the kick at " + text(kick_times[k - 1])
                          + " s starts before its phase settles");
        lines.push_back(fit(rising, first, count));
        starts.push_back(first);
    }

    KickResponse response{{}, 0, 0};
    double squares = 0;
    double periods = 0;
    for (const Line& line : lines) {
        squares += line.squares;
        periods += line.slope;
    }
    response.period = periods / lines.size();
    if (!(response.period > 0))
        throw Failure("no period in the crossings");
    double residual = std::sqrt(squares / (lines.size() * (count - 2)));
    response.floor = 2 * pi * residual / response.period;

    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        const Line& before = lines[k];
        const Line& after = lines[k + 1];
        double next = first_after(rising, kick_times[k]);
        double period = (before.slope + after.slope) / 2;
        // an earlier crossing after the kick is a phase advance
        double shift = 2 * pi * (before.at(next) - after.at(next)) / period;
        double phase = wrap(2 * pi * (kick_times[k] - before.at(next - 1)) / period);
        response.kicks.push_back({kick_times[k], phase, shift});
    }

    double largest = 0;
    for (const Kick& kick : response.kicks)
        largest = std::max(largest, std::fabs(kick.shift));
    if (!(largest > 0) || largest < 20 * response.floor)
        throw Failure("the kicks moved the phase by at most " + text(largest) + " rad, under 20 times the "
                      + text(response.floor) + " rad that the crossings scatter by");

    std::vector<double> phases;
    for (const Kick& kick : response.kicks)
        phases.push_back(kick.phase);
    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + 2 * pi - phases.back();
    for (std::size_t i = 1; i < phases.size(); ++i)
        gap = std::max(gap, phases[i] - phases[i - 1]);
    if (gap > pi / 2)
        throw Failure("the kicks leave " + text(gap) + " rad of the cycle unsampled");
    return response;
}

std::vector<IsfPoint> isf_table(const KickResponse& response, double charge)
{
    if (!(std::fabs(charge) > 0))
        throw Failure("the kick charge must not be zero");
    std::vector<IsfPoint> isf;
    for (const Kick& kick : response.kicks)
        isf.push_back({kick.phase, kick.shift / charge});
    std::sort(isf.begin(), isf.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    return isf;
}

std::vector<IsfPoint> read_isf(const std::string& path)
{
    std::vector<IsfPoint> isf;
    read_csv(path, "phase_rad,h_rad_per_c", [&](const std::vector<std::string>& fields, const std::string& place) {
        double phase = parse_number(fields[0], place);
        if (phase < 0 || phase >= 2 * pi)
            throw Failure(place + "phase outside 0 to 2 pi");
        if (!isf.empty() && phase < isf.back().phase)
            throw Failure(place + "phase does not increase");
        isf.push_back({phase, parse_number(fields[1], place)});
    });
    if (isf.size() < 8)
        throw Failure(path + ": " + std::to_string(isf.size()) + " rows, at least 8 needed");
    return isf;
}

// periodic linear interpolation; points at one phase are averaged
double isf_at(const std::vector<IsfPoint>& isf, double phase)
{
    std::map<double, std::pair<double, int>> merged;
    for (const IsfPoint& point : isf) {
        auto& [sum, count] = merged[point.phase];
        sum += point.sensitivity;
        ++count;
    }
    std::vector<IsfPoint> points;
    for (const auto& [at, entry] : merged)
        points.push_back({at, entry.first / entry.second});

    phase = wrap(phase);
    std::size_t upper = 0;
    while (upper < points.size() && points[upper].phase <= phase)
        ++upper;
    IsfPoint low = upper == 0 ? IsfPoint{points.back().phase - 2 * pi, points.back().sensitivity} : points[upper - 1];
    IsfPoint high = upper == points.size() ? IsfPoint{points.front().phase + 2 * pi, points.front().sensitivity}
                                           : points[upper];
    return low.sensitivity + (high.sensitivity - low.sensitivity) * (phase - low.phase) / (high.phase - low.phase);
}

std::vector<SourceRow> read_sources(const std::string& path)
{
    std::vector<SourceRow> rows;
    read_csv(path, "phase_rad,freq_hz,s_pp,s_nn,s_dd,s_ff", [&](const std::vector<std::string>& fields,
                                                              const std::string& place) {
        SourceRow row{};
        row.phase = parse_number(fields[0], place);
        row.frequency = parse_number(fields[1], place);
        row.pp = parse_number(fields[2], place);
        row.nn = parse_number(fields[3], place);
        row.dd = parse_number(fields[4], place);
        row.ff = parse_number(fields[5], place);
        if (row.phase < 0 || row.phase >= 2 * pi)
            throw Failure(place + "phase outside 0 to 2 pi");
        if (!(row.frequency > 0))
            throw Failure(place + "frequency must be positive");
        // a negative density is a model fault (a switch's thermal noise), never a source
        if (row.pp < 0 || row.nn < 0 || row.dd < 0 || row.ff < 0)
            throw Failure(place + "negative noise density");
        rows.push_back(row);
    });
    return rows;
}

PhaseNoise phase_noise(const std::vector<IsfPoint>& isf, const std::vector<SourceRow>& sources, double carrier,
                       double tail_pushing, const std::vector<double>& offsets)
{
    if (isf.size() < 8)
        throw Failure("the sensitivity needs at least 8 points");

    // rows by bias point and frequency
    std::map<double, std::map<double, SourceRow>> points;
    std::set<double> low_frequencies;
    for (const SourceRow& row : sources) {
        bool at_carrier = std::fabs(row.frequency / carrier - 1) < 1e-6;
        if (!at_carrier && row.frequency > carrier / 10)
            throw Failure("a source row at " + text(row.frequency) + " Hz is neither the carrier nor under a tenth of it");
        double key = at_carrier ? carrier : row.frequency;
        if (points[row.phase].count(key))
            throw Failure("two source rows at phase " + text(row.phase) + " and " + text(key) + " Hz");
        points[row.phase][key] = row;
        if (!at_carrier)
            low_frequencies.insert(row.frequency);
    }
    if (points.size() < 4)
        throw Failure(std::to_string(points.size()) + " bias points, at least 4 needed");
    if (low_frequencies.size() < 2)
        throw Failure("the sources need at least 2 low frequencies");
    for (const auto& [phase, rows] : points) {
        if (!rows.count(carrier))
            throw Failure("no carrier row at phase " + text(phase));
        for (double frequency : low_frequencies)
            if (!rows.count(frequency))
                throw Failure("no row at " + text(frequency) + " Hz for phase " + text(phase));
    }

    // the n = 0 term of the white noise with the tank nodes' sensitivity: slow noise holds its value
    // over a cycle, so each node's share adds coherently, with the two nodes' correlation
    auto coherent = [&](double frequency) {
        double ap = 0;
        double an = 0;
        double correlation = 0;
        for (const auto& [phase, rows] : points) {
            const SourceRow& row = rows.at(frequency);
            ap += isf_at(isf, phase) * std::sqrt(row.pp);
            an += isf_at(isf, phase + pi) * std::sqrt(row.nn);
            double product = std::sqrt(row.pp * row.nn);
            if (product > 0)
                correlation += std::clamp((row.pp + row.nn - row.dd) / (2 * product), -1.0, 1.0);
        }
        ap /= points.size();
        an /= points.size();
        correlation /= points.size();
        return std::max(0.0, ap * ap + an * an + 2 * correlation * ap * an);
    };

    // slow common-mode current is the tail's, and moves the frequency by the tail's measured pushing
    auto tail_rate = [&](double frequency) {
        double common = 0;
        for (const auto& [phase, rows] : points) {
            const SourceRow& row = rows.at(frequency);
            double density = 2 * row.pp + 2 * row.nn - row.dd;
            if (density < -1e-9 * (row.pp + row.nn))
                throw Failure("the densities at phase " + text(phase) + " and " + text(frequency)
                              + " Hz are not those of two currents");
            common += std::max(0.0, density);
        }
        return std::pow(2 * pi * tail_pushing, 2) * common / points.size();
    };

    // the varactor's bias noise as the frequency noise density in Hz^2/Hz
    auto base_rate = [&](double frequency) {
        double density = 0;
        for (const auto& [phase, rows] : points)
            density += rows.at(frequency).ff;
        return std::pow(2 * pi, 2) * density / points.size();
    };

    // white noise at the carrier over the whole cycle, each node with its sensitivity
    double white = 0;
    double uncorrelated = 0;
    for (const auto& [phase, rows] : points) {
        const SourceRow& row = rows.at(carrier);
        double hp = isf_at(isf, phase);
        double hn = isf_at(isf, phase + pi);
        white += hp * hp * row.pp + hn * hn * row.nn + hp * hn * (row.pp + row.nn - row.dd);
        uncorrelated += hp * hp * row.pp + hn * hn * row.nn;
    }
    white /= points.size();
    uncorrelated /= points.size();
    // common-mode noise cancels; what is left of it in rounding is no phase noise
    if (!(white > 1e-9 * uncorrelated))
        throw Failure("the white noise gives no phase noise");

    // the carrier's density stands for the noise near every harmonic but zero, where a steady current
    // into the tank flows through the coil and the tail's pushing takes over
    double fast = std::max(0.0, white - coherent(carrier));
    std::vector<double> frequencies(low_frequencies.begin(), low_frequencies.end());
    std::vector<double> tail_rates;
    std::vector<double> base_rates;
    for (double frequency : frequencies) {
        tail_rates.push_back(tail_rate(frequency));
        base_rates.push_back(base_rate(frequency));
    }
    double top = frequencies.back();

    PhaseNoise result{fast, {}};
    for (double offset : offsets) {
        if (offset < frequencies.front() * (1 - 1e-9) || offset > top * (1 + 1e-9))
            throw Failure("offset " + text(offset) + " Hz outside the sources' " + text(frequencies.front()) + " to "
                          + text(top) + " Hz");
        std::size_t upper = 1;
        while (upper + 1 < frequencies.size() && frequencies[upper] < offset)
            ++upper;
        double weight = std::log(offset / frequencies[upper - 1]) / std::log(frequencies[upper] / frequencies[upper - 1]);
        weight = std::clamp(weight, 0.0, 1.0);
        double tail = tail_rates[upper - 1] + (tail_rates[upper] - tail_rates[upper - 1]) * weight;
        double base = base_rates[upper - 1] + (base_rates[upper] - base_rates[upper - 1]) * weight;
        double total = fast + tail + base;
        // L = S_phi / 2, with S_phi the rate's density over (2 pi f)^2
        double scale = 2 * std::pow(2 * pi * offset, 2);
        if (!(total > 0))
            throw Failure("no phase noise at " + text(offset) + " Hz");
        result.lines.push_back({offset, 10 * std::log10(total / scale), fast / total, tail / total, base / total});
    }
    return result;
}

}
