#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace liftick {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Series = std::vector<double>;

struct Table {
    std::vector<std::string> names;
    std::vector<Series> columns;

    const Series& time() const { return columns.front(); }
    const Series& column(const std::string& name) const;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
Table read_table(const std::string& path);
void read_csv(const std::string& path, const std::string& header,
              const std::function<void(const std::vector<std::string>&, const std::string&)>& row);

struct Window {
    double from;
    double to;
};

Window resolve_window(const Series& time, std::optional<double> from, std::optional<double> to);

enum class Edge { rise, fall };

std::vector<double> crossings(const Series& time, const Series& value, double level, Edge edge,
                              Window window);
double frequency(const std::vector<double>& rising);
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

struct Swing {
    double max;
    double min;
};

Swing swing(const Series& time, const Series& value, Window window);
double mean(const Series& time, const Series& value, Window window);
double time_above(const Series& time, const Series& value, double level, Window window);
double charge(const Series& time, const Series& current, Window window, Window baseline);
double fundamental(const Series& time, const Series& value, double frequency, Window window);

struct Cycle {
    double edge;
    double difference;
};

struct PfdCycle {
    double edge;
    double difference;
    long fb_edges;
    bool up_pulse;
    bool dn_pulse;
};

struct Clean {
    int cycles;
    double first;
    double last;
    double worst;
};

std::vector<PfdCycle> cycle_differences(const Series& time, const Series& reference, const Series& feedback,
                                        const Series& up, const Series& down, double level);
Clean clean_run(const std::vector<PfdCycle>& cycles, double limit);

struct Settle {
    double spread;
    double mean;
    long cycles;
};

struct Correction {
    double first;
    double last;
    double shrink;
};

std::vector<Cycle> read_cycles(const std::string& path);
Settle settle(const std::vector<Cycle>& cycles, double last);
Correction correction(const std::vector<Cycle>& plus, const std::vector<Cycle>& minus, long count);

struct Agreement {
    double gap;
    double gap_edge;
    long cycles;
};

Agreement agreement(const std::vector<Cycle>& measured, const std::vector<Cycle>& model, double offset);

struct BandPoint {
    long band;
    double vctl;
    double frequency;
};

struct BandFigures {
    double f_low;
    double f_high;
    double reach_low;
    double reach_high;
    double overlap_pct;
    long overlap_pair;
    double kvco_min;
    double kvco_max;
};

std::vector<BandPoint> read_bands(const std::string& path);

double division_ratio(const std::vector<double>& input_rising, const std::vector<double>& output_rising);

struct Counts {
    long least;
    long most;
    long periods;
};

Counts period_counts(const std::vector<double>& input_rising, const std::vector<double>& output_rising);
BandFigures band_figures(const std::vector<BandPoint>& points, double lo, double hi, double mid);

struct FilterFit {
    double r1;
    double c1;
    double c2;
    double error;
};

struct ShuntFit {
    double conductance;
    double capacitance;
    double lagging;
    double lag;
    double error;
};

struct Pulses {
    long count;
    double mean;
    double least;
    double most;
};

FilterFit fit_filter(const Series& frequency, const Series& conductance, const Series& susceptance, Window window);
ShuntFit fit_shunt(const Series& frequency, const Series& conductance, const Series& susceptance, Window window);
Pulses overlaps(const Series& time, const Series& first, const Series& second, double level, Window window);
double sample(const Series& scale, const Series& value, double at);
struct Kick {
    double time;
    double phase;
    double shift;
};

struct KickResponse {
    std::vector<Kick> kicks;
    double period;
    double floor;
};

KickResponse kick_response(const std::vector<double>& rising, const std::vector<double>& kick_times, double end,
                           long window, double settle, double width);

struct IsfPoint {
    double phase;
    double sensitivity;
};

std::vector<IsfPoint> isf_table(const KickResponse& response, double charge);
std::vector<IsfPoint> read_isf(const std::string& path);
double isf_at(const std::vector<IsfPoint>& isf, double phase);

struct SourceRow {
    double phase;
    double frequency;
    double pp;
    double nn;
    double dd;
    double ff;
};

// the level in dBc/Hz and each path's share of it
struct NoiseLine {
    double offset;
    double level;
    double white;
    double tail;
    double base;
};

struct PhaseNoise {
    double fast_rate;
    std::vector<NoiseLine> lines;
};

std::vector<SourceRow> read_sources(const std::string& path);
PhaseNoise phase_noise(const std::vector<IsfPoint>& isf, const std::vector<SourceRow>& sources, double carrier,
                       double tail_pushing, const std::vector<double>& offsets);

}
