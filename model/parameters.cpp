#include "model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace liftick {

void Table::add(double x, double y)
{
    auto place = std::lower_bound(points_.begin(), points_.end(), std::array<double, 2>{x, y},
                                  [](const auto& a, const auto& b) { return a[0] < b[0]; });
    if (place != points_.end() && (*place)[0] == x)
        throw Error("two rows at " + std::to_string(x));
    points_.insert(place, {x, y});
}

namespace {

std::size_t segment(const std::vector<std::array<double, 2>>& points, double x)
{
    if (points.size() < 2)
        throw Error("a table of fewer than 2 rows");
    auto above = std::upper_bound(points.begin(), points.end(), x,
                                  [](double value, const auto& point) { return value < point[0]; });
    std::size_t index = static_cast<std::size_t>(above - points.begin());
    if (index == 0)
        return 0;
    return std::min(index - 1, points.size() - 2);
}

}

double Table::operator()(double x) const
{
    std::size_t i = segment(points_, x);
    const auto& a = points_[i];
    const auto& b = points_[i + 1];
    return a[1] + (x - a[0]) * (b[1] - a[1]) / (b[0] - a[0]);
}

double Table::slope(double x) const
{
    std::size_t i = segment(points_, x);
    const auto& a = points_[i];
    const auto& b = points_[i + 1];
    return (b[1] - a[1]) / (b[0] - a[0]);
}

// The slopes at x of the parabolas through the three rows on each side of x's segment, blended
// across the segment. It is continuous at the rows and exact on a parabola, where the segment's
// secant reads the slope at the segment's middle; a table of two rows gives its secant.
double Table::local_slope(double x) const
{
    std::size_t i = segment(points_, x);
    if (points_.size() < 3)
        return slope(x);
    auto parabola = [&](std::size_t first) {
        const auto& a = points_[first];
        const auto& b = points_[first + 1];
        const auto& c = points_[first + 2];
        double ab = (b[1] - a[1]) / (b[0] - a[0]);
        double bc = (c[1] - b[1]) / (c[0] - b[0]);
        return ab + (bc - ab) / (c[0] - a[0]) * ((x - a[0]) + (x - b[0]));
    };
    bool left = i >= 1;
    bool right = i + 2 < points_.size();
    if (left && right) {
        double t = std::clamp((x - points_[i][0]) / (points_[i + 1][0] - points_[i][0]), 0.0, 1.0);
        return (1 - t) * parabola(i - 1) + t * parabola(i);
    }
    return parabola(left ? i - 1 : i);
}

namespace {

double number(const std::string& word, const std::string& place)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(place + "not a number: " + word);
    return value;
}

int code_of(const std::string& word, const std::string& place)
{
    double value = number(word, place);
    if (value != std::floor(value) || value < 0 || value >= band_count)
        throw Error(place + "band code must be 0 to 15: " + word);
    return static_cast<int>(value);
}

void check_bands(const Bands& bands, const std::string& name, Contents contents, bool every)
{
    std::size_t least = contents == Contents::whole ? 3 : 2;
    int given = 0;
    for (int code = 0; code < band_count; ++code) {
        std::size_t rows = bands[code].size();
        if (rows == 0 && (!every || contents != Contents::whole))
            continue;
        ++given;
        if (rows < least)
            throw Error(name + ": band " + std::to_string(code) + " has " + std::to_string(rows) + " rows, at least "
                        + std::to_string(least) + " needed");
    }
    if (given == 0)
        throw Error(name + ": no band has rows");
}

}

Parameters parse_parameters(const std::string& text, const std::string& name, Contents contents)
{
    Parameters p;
    std::set<std::string> seen;
    std::map<double, std::set<int>> seen_at;
    std::istringstream input(text);
    std::string line;
    int number_of_line = 0;

    const std::set<std::string> scalars = {"temperature", "vdda", "divide", "reference", "r1", "c1", "c2",
                                           "vmid", "reset_pulse", "latency", "pfd_gain", "window"};
    while (std::getline(input, line)) {
        ++number_of_line;
        std::string place = name + ":" + std::to_string(number_of_line) + ": ";
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string& key = fields[0];
        try {
            auto want = [&](std::size_t count) {
                if (fields.size() != count + 1)
                    throw Error(place + key + " takes " + std::to_string(count) + " values, got "
                                + std::to_string(fields.size() - 1));
            };
            auto value = [&](std::size_t i) { return number(fields[i], place); };

            if (key == "corner") {
                want(1);
                if (!seen.insert(key).second)
                    throw Error(place + "corner given twice");
                p.corner = fields[1];
            } else if (scalars.count(key)) {
                want(1);
                if (!seen.insert(key).second)
                    throw Error(place + key + " given twice");
                double v = value(1);
                if (key == "temperature")
                    p.temperature = v;
                else if (key == "vdda")
                    p.vdda = v;
                else if (key == "divide") {
                    if (v != std::floor(v) || v < 1)
                        throw Error(place + "divide must be a positive integer");
                    p.divide = static_cast<int>(v);
                } else if (key == "reference")
                    p.reference = v;
                else if (key == "r1")
                    p.r1 = v;
                else if (key == "c1")
                    p.c1 = v;
                else if (key == "c2")
                    p.c2 = v;
                else if (key == "vmid")
                    p.vmid = v;
                else if (key == "reset_pulse")
                    p.reset_pulse = v;
                else if (key == "latency")
                    p.latency = v;
                else if (key == "pfd_gain")
                    p.pfd_gain = v;
                else {
                    p.window = v;
                    p.has_window = true;
                }
            } else if (key == "pump") {
                want(3);
                p.i_up.add(value(1), value(2));
                p.i_down.add(value(1), value(3));
            } else if (key == "leak") {
                want(2);
                p.leak.add(value(1), value(2));
            } else if (key == "band") {
                want(3);
                p.band[code_of(fields[1], place)].add(value(2), value(3));
            } else if (key == "band_at") {
                want(4);
                p.band_at[value(1)][code_of(fields[2], place)].add(value(3), value(4));
            } else if (key == "vmid_at") {
                want(2);
                if (!p.vmid_at.emplace(value(1), value(2)).second)
                    throw Error(place + "vmid_at given twice for one temperature");
            } else if (key == "osc_noise") {
                want(2);
                p.osc_noise.add(value(1), value(2));
            } else if (key == "pump_noise") {
                want(2);
                p.pump_noise.add(value(1), value(2));
            } else if (key == "divider_noise") {
                want(2);
                p.divider_noise.add(value(1), value(2));
            } else {
                throw Error(place + "unknown key " + key);
            }
        } catch (const Error& error) {
            std::string text = error.what();
            throw Error(text.rfind(name, 0) == 0 ? text : place + text);
        }
    }

    bool whole = contents == Contents::whole;
    for (const char* key : {"corner", "temperature", "vdda", "divide", "reference", "r1", "c1", "c2", "vmid",
                            "reset_pulse", "latency"})
        if (!seen.count(key) && (whole || (key != std::string("latency")
                                           && (key != std::string("vmid") || contents == Contents::noise))))
            throw Error(name + ": missing " + key);
    struct Rows {
        const char* key;
        const Table& table;
        bool required;
    };
    for (const Rows& rows : {Rows{"pump", p.i_up, true}, Rows{"leak", p.leak, true},
                             Rows{"osc_noise", p.osc_noise, false}, Rows{"pump_noise", p.pump_noise, false},
                             Rows{"divider_noise", p.divider_noise, false}})
        if ((rows.required || rows.table.size() > 0) && rows.table.size() < 2)
            throw Error(name + ": " + rows.key + " needs at least 2 rows, has " + std::to_string(rows.table.size()));
    // the noise rows come together, or not at all where the noise is measured on its own
    bool noise = p.osc_noise.size() > 0;
    if (noise != (p.pump_noise.size() > 0) || (!noise && p.divider_noise.size() > 0))
        throw Error(name + ": osc_noise and pump_noise rows come together, and divider_noise only with them");
    check_bands(p.band, name, contents, true);
    for (const auto& [celsius, bands] : p.band_at)
        check_bands(bands, name + " at " + std::to_string(celsius) + " C", contents, false);
    for (const auto& [celsius, bands] : p.band_at)
        if (!p.vmid_at.count(celsius))
            throw Error(name + ": band_at " + std::to_string(celsius) + " C has no vmid_at");

    for (const auto& [key, v] : {std::pair<const char*, double>{"r1", p.r1}, {"c1", p.c1}, {"c2", p.c2},
                                 {"reference", p.reference}, {"vdda", p.vdda}, {"reset_pulse", p.reset_pulse},
                                 {"latency", p.latency}, {"pfd_gain", p.pfd_gain}})
        if (!(v > 0) && (whole || seen.count(key)))
            throw Error(name + ": " + key + " must be positive");
    if (p.has_window && !(p.window > 0))
        throw Error(name + ": window must be positive");
    for (const auto& row : p.osc_noise.points())
        if (!(row[0] > 0))
            throw Error(name + ": osc_noise offsets must be positive");
    for (const auto& row : p.pump_noise.points())
        if (!(row[0] > 0) || row[1] < 0)
            throw Error(name + ": pump_noise needs positive offsets and a PSD of at least 0");
    for (const auto& row : p.divider_noise.points())
        if (!(row[0] > 0))
            throw Error(name + ": divider_noise offsets must be positive");
    return p;
}

Parameters load_parameters(const std::string& path, Contents contents)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    std::stringstream text;
    text << input.rdbuf();
    return parse_parameters(text.str(), path, contents);
}

Parameters Parameters::at_temperature(double celsius) const
{
    auto bands = band_at.find(celsius);
    if (bands == band_at.end())
        throw Error("no band_at rows at " + std::to_string(celsius) + " C");
    Parameters moved = *this;
    moved.band = bands->second;
    for (int code = 0; code < band_count; ++code) {
        if (moved.band[code].size() > 0)
            continue;
        int nearest = -1;
        for (int other = 0; other < band_count; ++other)
            if (bands->second[other].size() > 0 && (nearest < 0 || std::abs(other - code) < std::abs(nearest - code)))
                nearest = other;
        for (const auto& row : band[code].points())
            moved.band[code].add(row[0], row[1] * bands->second[nearest](row[0]) / band[nearest](row[0]));
    }
    moved.vmid = vmid_at.at(celsius);
    moved.temperature = celsius;
    return moved;
}

std::array<double, 2> extremes(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no values to pick from");
    std::array<double, 2> result{values.front(), values.front()};
    for (double v : values) {
        if (!std::isfinite(v))
            throw Error("a value to pick from is not a number");
        result[0] = std::min(result[0], v);
        result[1] = std::max(result[1], v);
    }
    return result;
}

}
