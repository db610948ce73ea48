// Random jitter estimate at every fine code, at the held lock point
#include "benches.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "edges.hpp"
#include "loop_model.hpp"
#include "netlist.hpp"
#include "noise.hpp"
#include "waveform.hpp"

namespace maadll {

namespace {

constexpr double ps = 1e-12;
constexpr double fs = 1e-15;
constexpr double period = 1562.5 * ps;
constexpr double clock_edge = 40 * ps;
constexpr double first_edge = period / 2;
constexpr double band_low = 10e3;
constexpr double band_high = 320e6;
constexpr double pi = 3.14159265358979323846;
constexpr double pump_window_low = 0.5;
constexpr double pump_window_high = 1.3;
constexpr double vctrl_wire = 10 * fs;
constexpr std::size_t loop_cycles = 2000;

// Kick plan. A kick is a 10 ps pulse with 2 ps ramps. The fine path does not settle within a period, so a
// kick ahead of clk_fine also moves the clk_fine edges of the next few flights. Each fine-path kick therefore
// gets a flight of its own followed by an unkicked readout flight, and each node's block ends with settling
// flights and a quiet one. One kick on mix with four unkicked flights behind it gives the decay per flight.
// The reference and cell kicks share flights afterwards (read at the taps, where none moves the edge that
// another reads), and the bias nodes and vctrl come last, read at tap 8, since a bias kick spreads over a few
// flights and a kick on vctrl stays there.
constexpr int warm_cycles = 8;
// The fine path settles more slowly than the line after the mux's reset, so the kicks wait longer.
constexpr int kick_warm_cycles = 20;
constexpr int path_kicks = 9;
constexpr int line_kicks = 10;
constexpr int cell_kicks = 20;
constexpr int settle_cycles = 4;
constexpr int memory_cycles = 5;
constexpr double kick_charge = 2 * fs;

// Fine-path kicks are kept to a few ps at clk_fine, because its response bends early. A 2 fC kick on tap4a
// moved clk_fine by 23 ps and its next edge by 15 ps, 12% below and 20% above four times the 0.5 fC
// response.
double path_charge(const std::string& net)
{
    if (net == "drv_mid") return 1 * fs;
    if (net == "clk_fine") return 5 * fs;
    return 0.5 * fs;
}
constexpr double kick_length = 10 * ps;
constexpr double kick_ramp = 2 * ps;
constexpr int quiet_every = 10;
constexpr int bias_cycles = 5;
constexpr int vctrl_cycles = 10;
constexpr int vctrl_settled = 5;
constexpr double window_margin = 30 * ps;
constexpr int points_per_cycle = 50;
const int kicked_cells[] = {3, 5, 7};
const int linearity_kicks[] = {7, 9, 11, 13};
const int path_linearity_kicks[] = {1, 2};

// codes of the two transients: tap 4 alone, and tap 4 mixed with tap 5
constexpr int code_even = 8;
constexpr int code_odd = 9;

struct Signal {
    const char* net;
    Edge edge;          // its transition in the flight of a rising clk_fine edge
    const char* after;  // the signal whose edge causes it, so a flight follows one edge through the path
};

const Signal signals[] = {
    {"clk_in", Edge::rising, ""},         {"mid_p", Edge::falling, "clk_in"},  {"mid_n", Edge::rising, "clk_in"},
    {"ref_p", Edge::rising, "mid_p"},     {"ref_n", Edge::falling, "mid_n"},   {"tap0c", Edge::rising, "ref_p"},
    {"op3", Edge::rising, "tap0c"},       {"on3", Edge::falling, "tap0c"},     {"tap2c", Edge::rising, "tap0c"},
    {"op4", Edge::rising, "op3"},         {"on4", Edge::falling, "op3"},       {"tap4c", Edge::rising, "tap2c"},
    {"op5", Edge::rising, "op4"},         {"on5", Edge::falling, "op4"},       {"tap5c", Edge::rising, "tap4c"},
    {"op7", Edge::rising, "op5"},         {"on7", Edge::falling, "op5"},       {"tap6c", Edge::rising, "tap5c"},
    {"tap8c", Edge::rising, "tap6c"},     {"tap4a", Edge::rising, "tap2c"},    {"out_a", Edge::rising, "tap4a"},
    {"out_b", Edge::rising, "tap4a"},     {"mix", Edge::falling, "out_a"},     {"fine", Edge::rising, "mix"},
    {"drv_mid", Edge::falling, "fine"},   {"clk_fine", Edge::rising, "drv_mid"},
};

// Fine-path nodes kicked at each code. At code 8 both mux inputs carry tap 4, so out_b takes out_a's
// sensitivity. The edge after the mix node and the tap buffer's edge are the same at every code, so the
// odd code reuses them.
const char* const path_even[] = {"tap4a", "out_a", "mix", "fine", "drv_mid", "clk_fine"};
const char* const path_odd[] = {"out_a", "out_b", "mix"};
const char* const ref_nodes[] = {"ref_p", "ref_n", "mid_p", "mid_n"};

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw MeasError("noise bench: can't read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// ---- probed copies of netlist blocks

// A copy of subcircuit `name` from the netlist under a new name, with inner nodes added to its ports.
std::string probed_copy(const std::string& netlist, const std::string& name, const std::string& extra)
{
    std::istringstream lines(netlist);
    std::ostringstream out;
    bool inside = false;
    bool header = false;
    bool found = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        std::string lower = first;
        std::transform(lower.begin(), lower.end(), lower.begin(), ::tolower);
        if (!inside && lower == ".subckt" && second == name) {
            inside = true;
            header = true;
            found = true;
            out << ".subckt " << name << "_probed" << line.substr(line.find(second) + second.size());
            continue;
        }
        if (!inside) continue;
        if (header && !first.empty() && first[0] == '+') {
            out << "\n" << line;
            continue;
        }
        if (header) {
            out << " " << extra << "\n";
            header = false;
        }
        out << line << "\n";
        if (lower == ".ends") inside = false;
    }
    if (!found || inside) throw MeasError("noise bench: the netlist has no complete subcircuit " + name);
    return out.str();
}

void write_probed(const BenchEnv& env)
{
    const std::string netlist = slurp(env.netlist);
    std::ofstream out(env.dir + "/noise_probed.inc");
    out << "* blocks of the netlist with inner nodes brought out\n";
    out << probed_copy(netlist, "ref_buffer", "mid_p mid_n");
    out << probed_copy(netlist, "dll_line", "op3 on3 op4 on4 op5 on5 op7 on7");
    out << probed_copy(netlist, "interpolator", "mix");
    out << probed_copy(netlist, "output_driver", "mid");
    if (!out) throw MeasError("noise bench: can't write noise_probed.inc");
}

// tap_mux instance built from the block's own port list, so the bench follows a change of its ports.
// Ports in `special` go to the given nets, the others to prefix + port.
std::string mux_instance(const Subcircuit& mux, const std::string& instance,
                         const std::map<std::string, std::string>& special, const std::string& prefix,
                         const std::string& extra = "", const std::string& model = "tap_mux")
{
    std::string line = instance;
    for (const auto& port : mux.ports) {
        const auto found = special.find(port);
        if (found != special.end()) {
            line += ' ' + found->second;
            continue;
        }
        const bool tap = port.rfind("tap", 0) == 0;
        const bool select = port.rfind("sela", 0) == 0 || port.rfind("selb", 0) == 0;
        const bool known = tap || select || port == "load" || port == "vbn" || port == "vbp" || port.rfind("band", 0) == 0 || port == "out_a" ||
                           port == "out_b" || port == "half_rate" || port == "reset_n";
        if (!known) throw MeasError("noise bench: tap_mux has a port the bench doesn't know: " + port);
        line += ' ' + prefix + port;
    }
    return line + extra + ' ' + model;
}

// A tap_mux with its select flops' outputs brought out, for the held points, where a bistable flop would
// otherwise settle wherever the operating point search leaves it
std::vector<std::string> write_probed_mux(const BenchEnv& env)
{
    const std::string netlist = slurp(env.netlist);
    const Subcircuit mux = subcircuit(netlist, "tap_mux");
    std::vector<std::string> nets;
    std::string extra;
    for (const auto& [net, level] : mux_flop_levels(netlist, mux, 4, 4, env.vdd)) {
        (void)level;
        nets.push_back(net);
        extra += (extra.empty() ? "" : " ") + net;
    }
    std::ofstream out(env.dir + "/noise_probed.inc", std::ios::app);
    out << probed_copy(netlist, "tap_mux", extra);
    if (!out) throw MeasError("noise bench: can't write noise_probed.inc");
    return nets;
}

// ---- transient with kicks

struct Kick {
    std::string net;
    int cycle = 0;
    double at = 0;  // s, pulse centre
    double charge = 0;
};

struct Code {
    int code = 0;
    int tap_a() const { return code / 2; }
    int tap_b() const { return code / 2 + code % 2; }
    int select(int bit, bool b) const
    {
        const int tap = (b ? tap_b() : tap_a()) % 8;
        const int gray = tap ^ (tap >> 1);
        return (gray >> bit) & 1;
    }
};

struct Setup {
    int band = 0;
    double vctrl = 0;
    Code code;
};

std::map<std::string, std::string> kick_params(const Setup& setup, int cycles)
{
    std::map<std::string, std::string> params = {
        {"vpre", number(setup.vctrl)},
        {"bit0", number(setup.band & 1)},
        {"bit1", number((setup.band >> 1) & 1)},
        {"bit2", number((setup.band >> 2) & 1)},
        {"period", number(period)},
        {"t_first", number(first_edge)},
        {"t_step", "10p"},
        {"t_stop", number(first_edge + (cycles + 1) * period)},
        {"t_max", number(std::floor(period / points_per_cycle / ps * 10) / 10 * ps)},
    };
    for (int bit = 0; bit < 3; ++bit) {
        params["sa" + std::to_string(bit)] = number(setup.code.select(bit, false));
        params["sb" + std::to_string(bit)] = number(setup.code.select(bit, true));
    }
    return params;
}

void write_kicks(const std::string& path, const std::vector<Kick>& kicks)
{
    std::map<std::string, std::vector<const Kick*>> by_net;
    for (const auto& kick : kicks) by_net[kick.net].push_back(&kick);
    std::ofstream out(path);
    out.precision(12);
    out << "* charge kicks\n";
    for (auto& [net, list] : by_net) {
        std::sort(list.begin(), list.end(), [](const Kick* a, const Kick* b) { return a->at < b->at; });
        out << "ikick_" << net << " 0 " << net << " pwl(0 0\n";
        for (const Kick* kick : list) {
            const double current = kick->charge / (kick_length - kick_ramp);
            const double start = kick->at - kick_length / 2;
            out << "+ " << start << " 0 " << start + kick_ramp << ' ' << current << ' '
                << start + kick_length - kick_ramp << ' ' << current << ' ' << start + kick_length << " 0\n";
        }
        out << "+ )\n";
    }
    if (!out) throw MeasError("noise bench: can't write " + path);
}

void write_mux(const BenchEnv& env, const Setup& setup)
{
    const std::string netlist = slurp(env.netlist);
    const Subcircuit mux = subcircuit(netlist, "tap_mux");
    const bool reset = std::find(mux.ports.begin(), mux.ports.end(), "reset_n") != mux.ports.end();
    std::ofstream out(env.dir + "/noise_mux.inc");
    out << "* tap_mux loading the code\n";
    out << mux_instance(mux, "xmux", {{"fine_fb", "fine"}, {"vdd", "p_path"}, {"vss", "0"}}, "") << "\n";
    if (reset) {
        // Reset puts code 0 in, and the first loads with load held high then take the static selects.
        out << "vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd})\nrreset reset_source reset_n 1k\n";
    } else {
        for (const auto& [net, level] : mux_flop_levels(netlist, mux, setup.code.tap_a(), setup.code.tap_b(), env.vdd))
            out << ".ic v(xmux." << net << ")=" << number(level) << "\n";
    }
    if (!out) throw MeasError("noise bench: can't write noise_mux.inc");
}

Table run_kicks(const BenchEnv& env, const std::string& name, const Setup& setup, int cycles,
                const std::vector<Kick>& kicks)
{
    write_mux(env, setup);
    write_kicks(env.dir + "/noise_kicks.inc", kicks);
    std::remove((env.dir + "/kick_run.dat").c_str());
    run_deck(env, name, "benches/core/noise_kick.sp", kick_params(setup, cycles), false);
    return read_table_file(env.dir + "/kick_run.dat");
}

double supply_level(const Table& table)
{
    return table.column("v(supply)").front();
}

// Edge times of every signal, flight by flight, against the clk_in edge of the flight.
struct Flights {
    std::vector<double> reference;                         // clk_in crossings
    std::map<std::string, std::vector<double>> delay;      // per signal, per flight (NaN when missing)
    std::map<std::string, double> nominal;                 // delay in the planning flight
};

Flights read_flights(const Table& table, const std::map<std::string, double>& nominal)
{
    const auto& time = table.column("time");
    const double half = supply_level(table) / 2;
    Flights flights;
    flights.reference = crossings(time, table.column("v(clk_in)"), half, Edge::rising);
    if (flights.reference.size() < warm_cycles) throw MeasError("noise bench: too few clk_in edges in the run");
    flights.nominal = nominal;
    for (const Signal& signal : signals) {
        const auto edges = crossings(time, table.column(std::string("v(") + signal.net + ")"), half, signal.edge);
        auto& delays = flights.delay[signal.net];
        const double expected = nominal.at(signal.net);
        for (double reference : flights.reference) {
            const double want = reference + expected;
            double best = NAN;
            for (double t : edges)
                if (std::fabs(t - want) < period / 4 && (std::isnan(best) || std::fabs(t - want) < std::fabs(best - want)))
                    best = t;
            delays.push_back(best - reference);
        }
    }
    return flights;
}

// Nominal delays in one flight of the planning run, each edge the first after the edge that causes it
std::map<std::string, double> nominal_delays(const Table& table, int flight)
{
    const auto& time = table.column("time");
    const double half = supply_level(table) / 2;
    const auto reference = crossings(time, table.column("v(clk_in)"), half, Edge::rising);
    if (static_cast<int>(reference.size()) <= flight) throw MeasError("noise bench: planning run too short");
    const double start = reference[flight];
    std::map<std::string, double> nominal;
    nominal["clk_in"] = 0;
    for (const Signal& signal : signals) {
        if (*signal.after == '\0') continue;
        // Edges of a pair that switch together (out_a and out_b, op and on) may cross a little either way.
        const double from = start + nominal.at(signal.after) - 30 * ps;
        const auto edges = crossings(time, table.column(std::string("v(") + signal.net + ")"), half, signal.edge);
        const auto next = std::lower_bound(edges.begin(), edges.end(), from);
        if (next == edges.end() || *next - from > period)
            throw MeasError(std::string("noise bench: no ") + signal.net + " edge within a period of its " + signal.after + " edge");
        nominal[signal.net] = *next - start;
    }
    return nominal;
}

// Start and end of a node's transition (10% and 90% of its own swing around the crossing) against its
// mid crossing. Heavily loaded nodes such as out_a may not reach either rail within half a period.
std::pair<double, double> transition(const Table& table, const std::string& net, Edge edge, double mid)
{
    const auto& time = table.column("time");
    const auto& v = table.column("v(" + net + ")");
    double low = INFINITY;
    double high = -INFINITY;
    for (std::size_t k = 0; k < time.size(); ++k)
        if (std::fabs(time[k] - mid) < period / 2) {
            low = std::min(low, v[k]);
            high = std::max(high, v[k]);
        }
    if (!(high - low > 0.3 * supply_level(table))) throw MeasError("noise bench: " + net + " hardly switches");
    const double early = edge == Edge::rising ? low + 0.1 * (high - low) : high - 0.1 * (high - low);
    const double late = edge == Edge::rising ? low + 0.9 * (high - low) : high - 0.9 * (high - low);
    const auto starts = crossings(time, v, early, edge);
    const auto ends = crossings(time, v, late, edge);
    double start = NAN;
    double end = NAN;
    for (double t : starts)
        if (t <= mid && t > mid - period / 2) start = t;
    for (double t : ends)
        if (t >= mid && t < mid + period / 2 && std::isnan(end)) end = t;
    if (std::isnan(start) || std::isnan(end)) throw MeasError("noise bench: no whole transition on " + net);
    return {start - mid, end - mid};
}

Edge edge_of(const std::string& net)
{
    for (const Signal& signal : signals)
        if (net == signal.net) return signal.edge;
    throw MeasError("noise bench: no signal " + net);
}

// Baseline of one signal by linear interpolation over the unkicked flights
double baseline(const Flights& flights, const std::string& net, const std::vector<int>& quiet, int flight)
{
    std::vector<double> x;
    std::vector<double> y;
    for (int q : quiet) {
        const double d = flights.delay.at(net).at(q);
        if (std::isnan(d)) throw MeasError("noise bench: an unkicked flight has no " + net + " edge");
        x.push_back(q);
        y.push_back(d);
    }
    return interpolate(x, y, flight);
}

double shift(const Flights& flights, const std::string& net, const std::vector<int>& quiet, int flight)
{
    if (flight >= static_cast<int>(flights.reference.size())) throw MeasError("noise bench: flight past the run");
    const double d = flights.delay.at(net).at(flight);
    if (std::isnan(d)) throw MeasError("noise bench: a kicked flight lost its " + net + " edge");
    return d - baseline(flights, net, quiet, flight);
}

// How a kick's effect is read
enum class Reading {
    path,  // clk_fine in the kick's flight and in the readout flight after it
    tap2,  // tap 2, past the replica cell and cell 1
    cell   // tap cell + 1 against tap cell - 1
};

struct Sample {
    std::string key;  // sensitivity it belongs to: a net, or "op" and "on" for the line cells
    std::string net;
    Reading reading = Reading::path;
    int cell = 0;
    int flight = 0;
    double offset = 0;  // kick centre against the net's own mid crossing
    double charge = 0;
    bool linearity = false;
};

struct Plan {
    int cycles = 0;
    std::vector<Kick> kicks;
    std::vector<Sample> samples;
    std::vector<int> quiet;
    std::vector<int> settled;                      // quiet flights where clk_fine has settled too
    std::map<std::string, std::vector<int>> bias;  // kick flights of vbn and vbp
    int vctrl_flight = -1;
    int memory_flight = -1;                        // the mix kick that gives the fine path's decay
};

class Planner {
public:
    Planner(const Table& planning, const std::map<std::string, double>& nominal, double edge0)
        : planning_(planning), nominal_(nominal), edge0_(edge0)
    {
        plan_.cycles = kick_warm_cycles;
        for (int n = kick_warm_cycles - 3; n < kick_warm_cycles; ++n) {
            plan_.quiet.push_back(n);
            plan_.settled.push_back(n);
        }
    }

    // next flight that may carry kicks, with a quiet one put in when due
    int next()
    {
        if (since_quiet_ >= quiet_every) {
            plan_.quiet.push_back(plan_.cycles++);
            since_quiet_ = 0;
        }
        ++since_quiet_;
        return plan_.cycles++;
    }

    // unkicked flights for the fine path's memory to die out, then a quiet one
    void settle(int cycles)
    {
        plan_.cycles += cycles;
        plan_.quiet.push_back(plan_.cycles);
        plan_.settled.push_back(plan_.cycles++);
    }

    // Kick offsets spread evenly over the net's transition with a margin either side
    std::vector<double> offsets(const std::string& net, int count) const
    {
        const double mid = edge(warm_cycles - 1) + nominal_.at(net);
        const auto [start, end] = transition(planning_, net, edge_of(net), mid);
        std::vector<double> result;
        for (int k = 0; k < count; ++k)
            result.push_back(start - window_margin + (end - start + 2 * window_margin) * k / (count - 1));
        return result;
    }

    void kick(const Sample& sample)
    {
        plan_.samples.push_back(sample);
        plan_.kicks.push_back({sample.net, sample.flight, edge(sample.flight) + nominal_.at(sample.net) + sample.offset,
                               sample.charge});
    }

    void kick_at(const std::string& net, int flight, double after_tap0)
    {
        plan_.kicks.push_back({net, flight, edge(flight) + nominal_.at("tap0c") + after_tap0, kick_charge});
    }

    // The fine-path blocks come first, each kick with its readout flight, then the reference and cell kicks,
    // then the bias and vctrl kicks, whose large shifts of the whole line would leave a residue in a path
    // reading.
    Plan build(const std::vector<std::string>& path_nodes, bool line_part)
    {
        // Decay of the fine path's memory, from one tap4a kick early in its transition. A kick on mix itself
        // moves the next flight in the other direction at some offsets, which hides the decay.
        plan_.memory_flight = plan_.cycles;
        const double memory_offset = offsets("tap4a", path_kicks).at(1);
        plan_.kicks.push_back({"tap4a", plan_.memory_flight, edge(plan_.memory_flight) + nominal_.at("tap4a") + memory_offset,
                               2 * path_charge("tap4a")});
        plan_.cycles += 1 + memory_cycles;
        settle(0);

        for (const auto& net : path_nodes) {
            const auto spread = offsets(net, path_kicks);
            for (double offset : spread) {
                kick({net, net, Reading::path, 0, plan_.cycles, offset, path_charge(net), false});
                plan_.cycles += 2;
            }
            if (line_part && net == "tap4a")
                for (int k : path_linearity_kicks) {
                    kick({net, net, Reading::path, 0, plan_.cycles, spread.at(k), 2 * path_charge(net), true});
                    plan_.cycles += 2;
                }
            settle(settle_cycles - 1);
        }

        if (line_part) {
            // line cells, three to a flight, then the reference buffer
            std::vector<Sample> cells;
            for (const char* side : {"op", "on"}) {
                const auto spread = offsets(std::string(side) + "4", cell_kicks);
                for (int k = 0; k < cell_kicks; ++k) {
                    const int cell = kicked_cells[k % 3];
                    cells.push_back({side, side + std::to_string(cell), Reading::cell, cell, 0, spread[k], kick_charge, false});
                }
                // a flight's cell kicks stay on one side, so the last flight of a side may be short
                while (cells.size() % 3 != 0) cells.push_back({"", "", Reading::cell, 0, 0, 0, 0, false});
            }
            const auto op_spread = offsets("op4", cell_kicks);
            for (std::size_t k = 0; k < std::size(linearity_kicks); ++k) {
                const int cell = kicked_cells[k % 3];
                cells.push_back({"op", "op" + std::to_string(cell), Reading::cell, cell, 0, op_spread[linearity_kicks[k]],
                                 2 * kick_charge, true});
            }

            std::vector<Sample> reference;
            for (const char* net : ref_nodes) {
                const auto spread = offsets(net, line_kicks);
                for (double offset : spread) reference.push_back({net, net, Reading::tap2, 0, 0, offset, kick_charge, false});
            }

            // A reference kick shifts tap 8 a little less than tap 6, which reads as a cell residue of a few
            // tenths of a ps, so the cells get flights of their own.
            for (std::size_t next_cell = 0; next_cell < cells.size();) {
                const int flight = next();
                for (int c = 0; c < 3 && next_cell < cells.size(); ++c, ++next_cell) {
                    Sample sample = cells[next_cell];
                    if (sample.net.empty()) continue;
                    sample.flight = flight;
                    kick(sample);
                }
            }
            for (Sample sample : reference) {
                sample.flight = next();
                kick(sample);
            }

            // bias nodes, a third and two thirds of the way along the line, each read over a few flights
            for (const char* net : {"vbn", "vbp"})
                for (double share : {0.3, 0.7}) {
                    const int flight = next();
                    plan_.bias[net].push_back(flight);
                    kick_at(net, flight, share * period);
                    plan_.cycles += bias_cycles - 1;
                    since_quiet_ = quiet_every;
                }

            // two quiet flights, then vctrl
            plan_.quiet.push_back(plan_.cycles++);
            plan_.quiet.push_back(plan_.cycles++);
            plan_.vctrl_flight = plan_.cycles;
            kick_at("vctrl", plan_.cycles, 0.5 * period);
            plan_.cycles += vctrl_cycles;
        }
        plan_.cycles += 2;
        return plan_;
    }

private:
    double edge(int cycle) const { return edge0_ + cycle * period; }

    const Table& planning_;
    const std::map<std::string, double>& nominal_;
    double edge0_;
    Plan plan_;
    int since_quiet_ = 0;
};

// ---- noise at the crossing instants

// Net values at the instant a net crosses mid-swing in the planning flight
class Instants {
public:
    Instants(const Table& table, const std::map<std::string, double>& nominal, double edge)
        : table_(table), nominal_(nominal), edge_(edge)
    {
    }

    double at(const std::string& target, const std::string& net, double earlier = 0) const
    {
        const double t = edge_ + nominal_.at(target) - earlier;
        const std::string column = "v(" + net + ")";
        if (!table_.has(column)) throw MeasError("noise bench: the run saved no " + column);
        return interpolate(table_.column("time"), table_.column(column), t);
    }

private:
    const Table& table_;
    const std::map<std::string, double>& nominal_;
    double edge_;
};

// One small circuit with every signal net held by a DC source, and the net under test held through a 0 V
// source whose current a CCVS turns into the noise output. The circuits of one run share a deck, each with
// its own names.
class PointDeck {
public:
    explicit PointDeck(std::string name, bool noise = true) : name_(std::move(name)), noise_(noise)
    {
        body_ << "* " << name_ << "\nvdd_" << name_ << ' ' << net("vdd") << " 0 {vdd}\n";
    }

    const std::string& name() const { return name_; }
    bool noise() const { return noise_; }
    std::string net(const std::string& n) const { return name_ + "_" + n; }
    std::string instance(const std::string& n) const { return "x" + name_ + "_" + n; }

    void hold(const std::string& n, double value) { body_ << "vh_" << net(n) << ' ' << net(n) << " 0 " << number(value) << "\n"; }

    void sense(const std::string& n, double value)
    {
        body_ << "vh_" << net(n) << " held_" << net(n) << " 0 " << number(value) << "\n";
        body_ << "vsense_" << name_ << " held_" << net(n) << ' ' << net(n) << " 0\n";
        body_ << "hsense_" << name_ << " sense_" << name_ << " 0 vsense_" << name_ << " 1\n";
    }

    void line(const std::string& text) { body_ << text << "\n"; }
    std::string body() const { return body_.str(); }

private:
    std::string name_;
    bool noise_ = true;
    std::ostringstream body_;
};

struct Point {
    NoiseDensity density;
    double dc_current = 0;
};

// Every circuit's operating point, then one .noise run each, in a single ngspice run
std::map<std::string, Point> run_points(const BenchEnv& env, const std::vector<PointDeck>& decks, const std::string& tag)
{
    std::ofstream out(env.dir + "/noise_point.inc");
    out << "* noise points " << tag << "\n.include noise_probed.inc\nvac acin 0 dc 0 ac 1\nrac acin 0 1k\n";
    for (const auto& deck : decks) out << deck.body();
    out << ".control\nset filetype=ascii\nop\n";
    for (const auto& deck : decks) {
        const std::string& n = deck.name();
        out << "let ua_" << n << " = i(vsense_" << n << ")*1e6\necho \"sense_ua_" << n << " = $&ua_" << n << "\"\n";
    }
    out << "destroy all\n";
    for (const auto& deck : decks) {
        if (!deck.noise()) continue;
        const std::string raw = "noise_" + deck.name() + "_" + tag + ".raw";
        std::remove((env.dir + "/" + raw).c_str());
        out << "noise v(sense_" << deck.name() << ") vac dec 5 1k 1g 1\nsetplot noise1\nwrite " << raw << " all\ndestroy all\n";
    }
    out << ".endc\n";
    out.close();
    if (!out) throw MeasError("noise bench: can't write noise_point.inc");

    const SpiceResult result = run_deck(env, "noise_points_" + tag, "benches/core/noise_point.sp", {}, false);
    std::map<std::string, Point> points;
    for (const auto& deck : decks) {
        Point point;
        point.dc_current = figure(result, "sense_ua_" + deck.name()) * 1e-6;
        if (deck.noise()) point.density = read_noise_raw_file(env.dir + "/noise_" + deck.name() + "_" + tag + ".raw");
        points[deck.name()] = std::move(point);
    }
    return points;
}

// Point circuits of the fine path, which depend on the code
std::vector<PointDeck> path_decks(const BenchEnv& env, const Instants& at, const Setup& setup)
{
    std::vector<PointDeck> decks;
    const double vdd = env.vdd;

    // tap buffer output tapa
    {
        PointDeck deck("tap4a");
        for (const char* n : {"on4", "op4"}) deck.hold(n, at.at("tap4a", n));
        deck.sense("tapa", at.at("tap4a", "tap4a"));
        deck.hold("tapb", at.at("tap4a", "tap4c"));
        deck.hold("tapc", at.at("tap4a", "tap4c"));
        deck.line(deck.instance("taps") + ' ' + deck.net("on4") + ' ' + deck.net("op4") + ' ' + deck.net("tapa") + ' ' +
                  deck.net("tapb") + ' ' + deck.net("tapc") + ' ' + deck.net("vdd") + " 0 dll_line_taps");
        decks.push_back(std::move(deck));
    }

    // tap muxes at out_a and at out_b
    const std::string netlist = slurp(env.netlist);
    const Subcircuit mux = subcircuit(netlist, "tap_mux");
    for (const std::string target : {"out_a", "out_b"}) {
        PointDeck deck(target);
        // Tap k is tap 4 shifted by k - 4 cells, which spares the run saving every tap.
        for (int k = 0; k <= 8; ++k) {
            const std::string tap = "tap" + std::to_string(k);
            const double level = at.at(target, "tap4c", (k - 4) * period / 8);
            deck.hold(tap + "a", level);
            deck.hold(tap + "b", level);
        }
        for (const char* n : {"fine", "vbn", "vbp"}) deck.hold(n, at.at(target, n));
        for (const std::string out : {"out_a", "out_b"}) {
            if (out == target)
                deck.sense(out, at.at(target, out));
            else
                deck.hold(out, at.at(target, out));
        }
        for (const bool b : {false, true})
            for (int bit = 0; bit < 3; ++bit)
                deck.hold(std::string(b ? "selb" : "sela") + std::to_string(bit), vdd * setup.code.select(bit, b));
        deck.hold("load", vdd);
        deck.hold("half_rate", 0);
        std::string extra;
        for (const auto& [net, level] : mux_flop_levels(netlist, mux, setup.code.tap_a(), setup.code.tap_b(), vdd)) {
            deck.hold("flop_" + net, level);
            extra += ' ' + deck.net("flop_" + net);
        }
        deck.line(mux_instance(mux, deck.instance("mux"),
                               {{"fine_fb", deck.net("fine")}, {"reset_n", deck.net("load")}, {"vdd", deck.net("vdd")}, {"vss", "0"}},
                               deck.net(""), extra, "tap_mux_probed"));
        decks.push_back(std::move(deck));
    }

    // interpolator at mix and at fine
    for (const std::string target : {"mix", "fine"}) {
        PointDeck deck(target);
        for (const std::string n : {"out_a", "out_b", "mix", "fine"}) {
            if (n == target)
                deck.sense(n, at.at(target, n));
            else
                deck.hold(n, at.at(target, n));
        }
        deck.hold("half", 0);
        deck.line(deck.instance("interp") + ' ' + deck.net("out_a") + ' ' + deck.net("out_b") + ' ' + deck.net("half") + ' ' +
                  deck.net("fine") + ' ' + deck.net("vdd") + " 0 " + deck.net("mix") + " interpolator_probed");
        decks.push_back(std::move(deck));
    }

    // output driver at mid and at clk_fine
    for (const std::string target : {"drv_mid", "clk_fine"}) {
        PointDeck deck(target);
        for (const std::string n : {"fine", "drv_mid", "clk_fine"}) {
            if (n == target)
                deck.sense(n, at.at(target, n));
            else
                deck.hold(n, at.at(target, n));
        }
        deck.line(deck.instance("drv") + ' ' + deck.net("fine") + ' ' + deck.net("clk_fine") + ' ' + deck.net("vdd") + " 0 " +
                  deck.net("drv_mid") + " output_driver_probed");
        decks.push_back(std::move(deck));
    }
    return decks;
}

// Point circuits of the reference, the line, the bias and the pump, the same for every code
std::vector<PointDeck> line_decks(const BenchEnv& env, const Instants& at, const Setup& setup)
{
    std::vector<PointDeck> decks;

    for (const std::string target : {"ref_p", "ref_n", "mid_p", "mid_n"}) {
        PointDeck deck(target);
        for (const std::string n : {"clk_in", "vbn", "vbp", "ref_p", "ref_n", "mid_p", "mid_n"}) {
            if (n == target)
                deck.sense(n, at.at(target, n));
            else
                deck.hold(n, at.at(target, n));
        }
        deck.line(deck.instance("ref") + ' ' + deck.net("clk_in") + ' ' + deck.net("vbn") + ' ' + deck.net("vbp") + ' ' + deck.net("ref_p") + ' ' + deck.net("ref_n") + ' ' +
                  deck.net("vdd") + " 0 " + deck.net("mid_p") + ' ' + deck.net("mid_n") + " ref_buffer_probed");
        decks.push_back(std::move(deck));
    }

    // line cell 4 at op and at on; its inputs are cell 3's outputs
    for (const std::string side : {"op", "on"}) {
        const std::string target = side + "4";
        PointDeck deck(side);
        for (const std::string n : {"op3", "on3", "op4", "on4", "vbn", "vbp"}) {
            if (n == target)
                deck.sense(n, at.at(target, n));
            else
                deck.hold(n, at.at(target, n));
        }
        for (int bit = 0; bit < 3; ++bit) deck.hold("band" + std::to_string(bit), env.vdd * ((setup.band >> bit) & 1));
        deck.line(deck.instance("cell") + ' ' + deck.net("op3") + ' ' + deck.net("on3") + ' ' + deck.net("op4") + ' ' +
                  deck.net("on4") + ' ' + deck.net("vbn") + ' ' + deck.net("vbp") + ' ' + deck.net("band0") + ' ' +
                  deck.net("band1") + ' ' + deck.net("band2") + ' ' + deck.net("vdd") + " 0 dll_line_cell");
        decks.push_back(std::move(deck));
    }

    // line_bias at vbn and at vbp, vctrl held
    for (const std::string target : {"vbn", "vbp"}) {
        PointDeck deck(target);
        for (const std::string n : {"vctrl", "vbn", "vbp", "ipump"}) {
            if (n == target)
                deck.sense(n, at.at("tap0c", n));
            else
                deck.hold(n, at.at("tap0c", n));
        }
        deck.line(deck.instance("bias") + ' ' + deck.net("vctrl") + ' ' + deck.net("vbn") + ' ' + deck.net("vbp") + ' ' +
                  deck.net("ipump") + ' ' + deck.net("vdd") + " 0 line_bias");
        decks.push_back(std::move(deck));
    }

    // pump with up and down both on, as through the PFD's reset overlap, fed by its own line_bias, and with
    // each on alone for its current
    for (const std::string name : {"pump", "pump_up", "pump_dn"}) {
        PointDeck deck(name, name == "pump");
        const bool up = name != "pump_dn";
        const bool dn = name != "pump_up";
        deck.hold("vctrl_bias", setup.vctrl);
        deck.sense("vctrl", setup.vctrl);
        deck.hold("up", up ? env.vdd : 0);
        deck.hold("upb", up ? 0 : env.vdd);
        deck.hold("dn", dn ? env.vdd : 0);
        deck.hold("dnb", dn ? 0 : env.vdd);
        deck.line(deck.instance("bias") + ' ' + deck.net("vctrl_bias") + ' ' + deck.net("vbn") + ' ' + deck.net("vbp") + ' ' +
                  deck.net("ipump") + ' ' + deck.net("vdd") + " 0 line_bias");
        deck.line(deck.instance("pump") + ' ' + deck.net("up") + ' ' + deck.net("upb") + ' ' + deck.net("dn") + ' ' +
                  deck.net("dnb") + ' ' + deck.net("ipump") + ' ' + deck.net("vctrl") + ' ' + deck.net("vdd") + " 0 charge_pump");
        decks.push_back(std::move(deck));
    }
    return decks;
}

// ---- results

struct Measured {
    std::map<std::string, Isf> isf;                        // per key
    std::map<std::string, std::vector<double>> bias_kick;  // per-flight response at tap 8 (s/C)
    std::map<std::string, double> bias_spread;             // %, the two kick phases apart
    double vctrl_step = 0;                                 // s/C at tap 8
    double linearity = 0;                                  // %, doubled cell kicks against twice the single ones
    double path_linearity = 0;                             // %, the same for tap4a, read at clk_fine
    double memory = 0;                                     // share of a clk_fine shift left in the next flight
    double edge_fraction = 0;                              // largest |shift| at a window end over the peak
    double held_error = 0;                                 // tap 8 - tap 0 - T in the quiet flights
    double scatter = 0;                                    // s, rms of quiet flights against their neighbours
    double ref_tap8_over_tap2 = 0;                         // reference kicks read at tap 8 over tap 2
    int sign_errors = 0;                                   // sensitivities of the wrong sign
    std::vector<std::string> unresolved;                   // integrals within the numerical floor
};

double reading(const Flights& flights, const std::vector<int>& quiet, const Sample& sample)
{
    switch (sample.reading) {
    case Reading::path:
        return shift(flights, "clk_fine", quiet, sample.flight);
    case Reading::tap2:
        return shift(flights, "tap2c", quiet, sample.flight);
    case Reading::cell:
        return shift(flights, "tap" + std::to_string(sample.cell + 1) + "c", quiet, sample.flight) -
               shift(flights, "tap" + std::to_string(sample.cell - 1) + "c", quiet, sample.flight);
    }
    throw MeasError("noise bench: unknown reading");
}

// rms of each inner quiet flight against the line through its neighbours
double scatter(const Flights& flights, const std::string& net, const std::vector<int>& quiet, double& square, int& terms)
{
    for (std::size_t k = 1; k + 1 < quiet.size(); ++k) {
        const int before = quiet[k - 1], here = quiet[k], after = quiet[k + 1];
        const auto& delay = flights.delay.at(net);
        const double line = delay.at(before) + (delay.at(after) - delay.at(before)) * (here - before) / (after - before);
        square += std::pow(delay.at(here) - line, 2);
        ++terms;
    }
    return terms > 0 ? std::sqrt(square / terms) : 0;
}

Measured measure(const Flights& flights, const Plan& plan)
{
    Measured m;

    // Numerical floor. clk_fine is taken only where the fine path has settled, since the line kicks move it
    // for several flights.
    double square = 0;
    int terms = 0;
    scatter(flights, "tap8c", plan.quiet, square, terms);
    m.scatter = scatter(flights, "clk_fine", plan.settled, square, terms);

    // Decay per flight of the fine path's memory, from the flights after the mix kick. A readout flight then
    // holds the kick's carry plus the decayed carry of the kick two flights before.
    const auto fine = [&](int flight) { return shift(flights, "clk_fine", plan.quiet, flight); };
    {
        const int kicked = plan.memory_flight;
        if (kicked < 0) throw MeasError("noise bench: the plan has no memory kick");
        double cross = 0;
        double own = 0;
        for (int n = 1; n < memory_cycles; ++n) {
            cross += fine(kicked + n) * fine(kicked + n + 1);
            own += fine(kicked + n) * fine(kicked + n);
        }
        if (!(own > 0)) throw MeasError("noise bench: the mix kick did not move clk_fine");
        m.memory = cross / own;
        if (!(m.memory >= 0 && m.memory < 0.8))
            throw MeasError("noise bench: the fine path keeps " + std::to_string(m.memory) + " of a shift per flight");
    }

    // sensitivities, sorted by offset
    struct Point {
        double offset, shift, carry;
        bool operator<(const Point& other) const { return offset < other.offset; }
    };
    std::map<std::string, std::vector<Point>> points;
    std::map<std::string, double> charges;
    std::map<std::string, std::map<double, double>> singles;
    std::vector<std::pair<const Sample*, double>> doubled;
    for (const auto& sample : plan.samples) {
        double value = 0;
        double carry = 0;
        if (sample.reading == Reading::path) {
            const double before = fine(sample.flight - 1);
            value = (fine(sample.flight) - m.memory * before) / sample.charge;
            carry = (fine(sample.flight + 1) - m.memory * m.memory * before) / sample.charge;
        } else {
            value = reading(flights, plan.quiet, sample) / sample.charge;
        }
        if (sample.linearity) {
            doubled.push_back({&sample, value});
            continue;
        }
        points[sample.key].push_back({sample.offset, value, carry});
        charges[sample.key] = sample.charge;
        singles[sample.key][sample.offset] = value;
        // a PFD input buffer is read at its own crossing
        if (sample.key == "tap4a") {
            points["tap4a_local"].push_back(
                {sample.offset,
                 (shift(flights, "tap4a", plan.quiet, sample.flight) - shift(flights, "tap4c", plan.quiet, sample.flight)) /
                     sample.charge,
                 0});
            charges["tap4a_local"] = sample.charge;
        }
    }

    // doubled kicks against the single ones at the same offsets, cells and fine path apart
    std::map<std::string, std::pair<double, double>> sums;
    for (const auto& [sample, value] : doubled) {
        const auto found = singles[sample->key].find(sample->offset);
        if (found == singles[sample->key].end()) throw MeasError("noise bench: a doubled kick has no single kick to compare");
        sums[sample->key].first += value;
        sums[sample->key].second += found->second;
    }
    for (const auto& [key, sum] : sums) {
        if (sum.second == 0) throw MeasError("noise bench: the single kicks of " + key + " read nothing");
        (key == "op" ? m.linearity : m.path_linearity) = 100 * (sum.first / sum.second - 1);
    }

    for (auto& [key, list] : points) {
        std::sort(list.begin(), list.end());
        Isf isf;
        const bool path = std::any_of(plan.samples.begin(), plan.samples.end(),
                                      [&](const Sample& s) { return s.key == key && s.reading == Reading::path; });
        double peak = 0;
        for (const auto& point : list) {
            isf.time.push_back(point.offset);
            isf.shift.push_back(point.shift);
            if (path) isf.carry.push_back(point.carry);
            const double total = point.shift + (path ? point.carry / (1 - m.memory) : 0);
            peak = std::max(peak, std::fabs(total));
        }
        if (path) isf.memory = m.memory;
        if (peak > 0) {
            const double first = isf.shift.front() + (path ? isf.carry.front() / (1 - m.memory) : 0);
            const double last = isf.shift.back() + (path ? isf.carry.back() / (1 - m.memory) : 0);
            m.edge_fraction = std::max(m.edge_fraction, std::max(std::fabs(first), std::fabs(last)) / peak);
        }

        // Charge into a rising node makes every later edge early, and into a falling node late.
        const std::string net = key == "op" ? "op4" : key == "on" ? "on4" : key == "tap4a_local" ? "tap4a" : key;
        const double expected = edge_of(net) == Edge::rising ? -1 : 1;
        // A sign counts as wrong only when it stands clear of the numerical floor, taken as twice the
        // baseline scatter on every sample, since a reading is a difference of two edges.
        const double spacing = (isf.time.back() - isf.time.front()) / (isf.time.size() - 1);
        const double floor = 2 * m.scatter / charges.at(key) * spacing * std::sqrt(static_cast<double>(isf.time.size()));
        if (isf.integral() * expected < -3 * floor) ++m.sign_errors;
        if (std::fabs(isf.integral()) < 3 * floor) m.unresolved.push_back(key);
        m.isf[key] = isf;
    }

    // reference kicks in flights without cell kicks, read at tap 8 as well
    {
        std::set<int> cell_flights;
        for (const auto& sample : plan.samples)
            if (sample.reading == Reading::cell) cell_flights.insert(sample.flight);
        double at2 = 0;
        double at8 = 0;
        for (const auto& sample : plan.samples)
            if (sample.reading == Reading::tap2 && !cell_flights.count(sample.flight)) {
                at2 += shift(flights, "tap2c", plan.quiet, sample.flight);
                at8 += shift(flights, "tap8c", plan.quiet, sample.flight);
            }
        if (at2 != 0) m.ref_tap8_over_tap2 = at8 / at2;
    }

    for (const auto& [net, kicks] : plan.bias) {
        std::vector<double> mean(bias_cycles, 0.0);
        std::vector<double> sums;
        for (int flight : kicks) {
            double sum = 0;
            for (int n = 0; n < bias_cycles; ++n) {
                const double value = shift(flights, "tap8c", plan.quiet, flight + n) / kick_charge;
                mean[n] += value / kicks.size();
                sum += value;
            }
            sums.push_back(sum);
        }
        m.bias_kick[net] = mean;
        m.bias_spread[net] = 100 * std::fabs(sums.front() - sums.back()) / std::max(std::fabs(sums.front()), std::fabs(sums.back()));
    }

    if (plan.vctrl_flight >= 0) {
        double step = 0;
        for (int n = vctrl_settled; n < vctrl_cycles; ++n) step += shift(flights, "tap8c", plan.quiet, plan.vctrl_flight + n);
        m.vctrl_step = step / (vctrl_cycles - vctrl_settled) / kick_charge;
    }

    double error = 0;
    int count = 0;
    for (int q : plan.quiet) {
        if (q + 1 >= static_cast<int>(flights.reference.size())) continue;
        const double tap8 = flights.reference[q] + flights.delay.at("tap8c").at(q);
        const double tap0 = flights.reference[q + 1] + flights.delay.at("tap0c").at(q + 1);
        if (std::isnan(tap8) || std::isnan(tap0)) continue;
        error += tap8 - tap0;
        ++count;
    }
    if (count == 0) throw MeasError("noise bench: no quiet flight to read the held line's error");
    m.held_error = error / count;

    return m;
}

// Line delay, tap 0 to tap 8, in the last flights of a run without kicks. Edges are traced through tap 4,
// so a line one period too long or short is still read right.
double held_line_delay(const Table& table)
{
    const auto& time = table.column("time");
    const double half = supply_level(table) / 2;
    const auto tap0 = crossings(time, table.column("v(tap0c)"), half, Edge::rising);
    const auto tap4 = crossings(time, table.column("v(tap4c)"), half, Edge::rising);
    const auto tap8 = crossings(time, table.column("v(tap8c)"), half, Edge::rising);
    std::vector<double> delays;
    for (double start : tap0) {
        const auto middle = std::upper_bound(tap4.begin(), tap4.end(), start);
        if (middle == tap4.end()) break;
        const auto end = std::upper_bound(tap8.begin(), tap8.end(), *middle);
        if (end == tap8.end()) break;
        delays.push_back(*end - start);
    }
    constexpr std::size_t used = 4;
    if (delays.size() < used + 2) throw MeasError("noise bench: the held line passed too few edges to tap 8");
    double sum = 0;
    for (std::size_t k = delays.size() - used; k < delays.size(); ++k) sum += delays[k];
    return sum / used;
}

struct Lock {
    double vctrl = 0;
    double kdl = 0;  // s/V, line delay per volt of vctrl
    Table planning;  // the run at the lock point
};

// vctrl at which the held line spans one period, by the secant method on short runs
Lock find_lock(const BenchEnv& env, Setup setup)
{
    constexpr int tries = 8;
    constexpr double tolerance = 1 * ps;
    double v0 = 0.9;
    double v1 = 0.95;
    Table table;
    const auto error = [&](double v, int run) {
        setup.vctrl = v;
        table = run_kicks(env, "noise_lock_" + std::to_string(run), setup, warm_cycles + 1, {});
        return held_line_delay(table) - period;
    };
    double e0 = error(v0, 0);
    double e1 = error(v1, 1);
    for (int run = 2; run < tries; ++run) {
        if (!(e1 != e0)) throw MeasError("noise bench: the line delay does not move with vctrl");
        const double v2 = std::clamp(v1 - e1 * (v1 - v0) / (e1 - e0), 0.45, 1.35);
        v0 = v1;
        e0 = e1;
        v1 = v2;
        e1 = error(v1, run);
        if (std::fabs(e1) < tolerance) return {v1, (e1 - e0) / (v1 - v0), table};
    }
    throw MeasError("noise bench: no lock point within " + std::to_string(tries) + " runs (error " +
                    std::to_string(e1 / ps) + " ps at vctrl " + std::to_string(v1) + " V)");
}

struct Transient {
    Setup setup;
    Table planning;
    std::map<std::string, double> nominal;
    double edge0 = 0;
    Plan plan;
    Measured measured;
};

// The fine path must carry the code's taps: out_b trails out_a by the taps' spacing, and out_a trails its
// tap by less than a quarter period.
void check_selection(const std::map<std::string, double>& nominal, const Code& code)
{
    const double spacing = nominal.at("out_b") - nominal.at("out_a") - (code.tap_b() - code.tap_a()) * period / 8;
    const double lag = nominal.at("out_a") - nominal.at("tap4c") - (code.tap_a() - 4) * period / 8;
    if (std::fabs(spacing) > period / 32 || lag < 0 || lag > period / 4)
        throw MeasError("noise bench: the muxes do not carry the taps of code " + std::to_string(code.code) + " (out_b " +
                        std::to_string(spacing / ps) + " ps off, out_a " + std::to_string(lag / ps) + " ps after its tap)");
}

Transient kick_transient(const BenchEnv& env, const Setup& setup, const Table* planning, bool line_part)
{
    Transient run;
    run.setup = setup;
    const std::string tag = "c" + std::to_string(setup.code.code);
    run.planning = planning != nullptr ? *planning : run_kicks(env, "noise_plan_" + tag, setup, warm_cycles + 1, {});
    run.nominal = nominal_delays(run.planning, warm_cycles - 1);
    check_selection(run.nominal, setup.code);
    const auto reference = crossings(run.planning.column("time"), run.planning.column("v(clk_in)"),
                                     supply_level(run.planning) / 2, Edge::rising);
    run.edge0 = reference.front();

    Planner planner(run.planning, run.nominal, run.edge0);
    const std::vector<std::string> path = line_part ? std::vector<std::string>(std::begin(path_even), std::end(path_even))
                                                    : std::vector<std::string>(std::begin(path_odd), std::end(path_odd));
    run.plan = planner.build(path, line_part);

    const Table table = run_kicks(env, "noise_kick_" + tag, setup, run.plan.cycles, run.plan.kicks);
    const Flights flights = read_flights(table, run.nominal);
    run.measured = measure(flights, run.plan);

    std::ofstream delays(env.dir + "/noise_flights_" + tag + ".dat");
    delays << "# flight quiet tap2c_ps tap8c_ps clk_fine_ps\n";
    for (std::size_t n = 0; n < flights.reference.size(); ++n) {
        const bool quiet = std::count(run.plan.quiet.begin(), run.plan.quiet.end(), static_cast<int>(n)) > 0;
        delays << n << ' ' << quiet;
        for (const char* net : {"tap2c", "tap8c", "clk_fine"}) delays << ' ' << flights.delay.at(net)[n] / ps;
        delays << '\n';
    }

    std::ofstream out(env.dir + "/noise_isf_" + tag + ".dat");
    out << "# key offset_ps shift_ps_per_fc carry_ps_per_fc, memory " << run.measured.memory << " per flight\n";
    for (const auto& [key, isf] : run.measured.isf) {
        for (std::size_t k = 0; k < isf.time.size(); ++k)
            out << key << ' ' << isf.time[k] / ps << ' ' << isf.shift[k] * fs / ps << ' '
                << (isf.carry.empty() ? 0.0 : isf.carry[k] * fs / ps) << '\n';
        out << "\n\n";
    }
    return run;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

}  // namespace

int noise_bench(const BenchEnv& env)
{
    std::printf("# every rj figure below is an estimate from kick sensitivities and .noise, not a noisy transient\n");

    // Filter and PFD only: the lock point, the pump current and the loop gain are read on the held circuit.
    Parts parts;
    parts.line = false;
    parts.pump = false;
    parts.bias_step = false;
    parts.sampler = false;
    parts.init = false;
    const BlockParams params = characterise(env, parts);

    write_probed(env);
    write_probed_mux(env);
    Setup setup;
    setup.band = 0;
    setup.code.code = code_even;
    const Lock lock = find_lock(env, setup);
    if (lock.vctrl < pump_window_low || lock.vctrl > pump_window_high)
        throw MeasError("noise bench: 640 MHz needs vctrl " + std::to_string(lock.vctrl) + " V in band 0, outside the pump window");
    setup.vctrl = lock.vctrl;
    print("band", setup.band);
    print("lock_vctrl", setup.vctrl);
    print("line_kdl_ps_per_v", lock.kdl / ps);

    // sensitivities
    const Transient even = kick_transient(env, setup, &lock.planning, true);
    setup.code.code = code_odd;
    const Transient odd = kick_transient(env, setup, nullptr, false);
    const Measured& m = even.measured;
    print("held_line_error_ps", m.held_error / ps);
    print("baseline_scatter_ps", std::max(m.scatter, odd.measured.scatter) / ps);
    print("isf_window_end_fraction", std::max(m.edge_fraction, odd.measured.edge_fraction));
    print("isf_sign_errors", m.sign_errors + odd.measured.sign_errors);
    for (const Measured* run : {&m, &odd.measured})
        for (const auto& key : run->unresolved) std::printf("# the integral of %s is within the numerical floor\n", key.c_str());
    print("kick_linearity_pct", m.linearity);
    print("path_kick_linearity_pct", m.path_linearity);
    print("fine_path_memory_code_8", m.memory);
    print("fine_path_memory_code_9", odd.measured.memory);
    print("ref_tap8_over_tap2", m.ref_tap8_over_tap2);
    for (const auto& [net, spread] : m.bias_spread) print("bias_phase_spread_pct_" + net, spread);
    const double vctrl_expected = std::fabs(lock.kdl) / (filter_capacitance(params, false) + vctrl_wire);
    print("vctrl_step_ps_per_fc", m.vctrl_step * fs / ps);
    print("vctrl_step_expected_ps_per_fc", vctrl_expected * fs / ps);
    for (const auto& [key, isf] : m.isf) print("isf_integral_ps_per_fc_ps_" + key, isf.integral() * fs / ps / ps);
    for (const auto& [key, isf] : odd.measured.isf) print("isf_integral_ps_per_fc_ps_code_9_" + key, isf.integral() * fs / ps / ps);

    // Checks that back the estimate. Every figure is printed first, and a check out of range then fails the run.
    std::vector<std::string> failed;
    const auto require = [&](bool good, const std::string& what) {
        if (!good) failed.push_back(what);
    };
    require(std::max(m.scatter, odd.measured.scatter) <= 0.5 * ps, "baseline scatter above 0.5 ps");
    require(m.sign_errors + odd.measured.sign_errors == 0, "a sensitivity has the wrong sign");
    require(std::fabs(m.linearity) <= 5, "cell kicks more than 5% from linear");
    require(std::fabs(m.path_linearity) <= 5, "fine-path kicks more than 5% from linear");
    require(m.ref_tap8_over_tap2 >= 0.75 && m.ref_tap8_over_tap2 <= 1.25, "reference kicks at tap 8 not within 25% of tap 2");
    require(std::fabs(std::fabs(m.vctrl_step) / vctrl_expected - 1) <= 0.3, "vctrl step more than 30% from Kdl over the capacitance");

    // noise densities at the crossing instants
    const Instants even_at(even.planning, even.nominal, even.edge0 + (warm_cycles - 1) * period);
    const Instants odd_at(odd.planning, odd.nominal, odd.edge0 + (warm_cycles - 1) * period);
    std::vector<PointDeck> decks = line_decks(env, even_at, setup);
    setup.code.code = code_even;
    for (auto& deck : path_decks(env, even_at, setup)) decks.push_back(std::move(deck));
    const auto points_even = run_points(env, decks, "c8");
    setup.code.code = code_odd;
    const auto points_odd = run_points(env, path_decks(env, odd_at, setup), "c9");
    for (const auto& [name, point] : points_even) print("sense_ua_" + name, point.dc_current * 1e6);
    print("pump_mismatch_pct", 100 * (std::fabs(points_even.at("pump_up").dc_current) / std::fabs(points_even.at("pump_dn").dc_current) - 1));

    // Loop gain per cycle from the pump current at lock and the measured step per unit charge
    const double pump = 0.5 * (std::fabs(points_even.at("pump_up").dc_current) + std::fabs(points_even.at("pump_dn").dc_current));
    const double alpha = pump * std::fabs(m.vctrl_step);
    if (!(alpha > 0.01 && alpha < 1)) throw MeasError("noise bench: loop gain " + std::to_string(alpha) + " per cycle is not credible");
    const LoopResponse loop(first_order_impulse(alpha, loop_cycles));
    const double corner = loop.corner();
    if (!(corner > 0)) throw MeasError("noise bench: the loop's response has no -3 dB point");
    print("pump_current_ua", pump * 1e6);
    print("loop_alpha", alpha);
    print("loop_bandwidth_mhz", corner / (2 * pi * period) / 1e6);

    // sources of one code
    const double duty = params.pfd_reset / period;
    print("pump_duty", duty);
    const auto sources = [&](int code) {
        const bool odd_code = code % 2 == 1;
        const auto& path = odd_code ? points_odd : points_even;
        const auto density = [&](const std::map<std::string, Point>& list, const std::string& name) -> const NoiseDensity& {
            const auto found = list.find(name);
            if (found == list.end()) throw MeasError("noise bench: no noise point " + name);
            return found->second.density;
        };
        const auto isf = [&](const Measured& measured, const std::string& key) -> const Isf& {
            const auto found = measured.isf.find(key);
            if (found == measured.isf.end()) throw MeasError("noise bench: no sensitivity " + key);
            return found->second;
        };
        const Measured& mixing = odd_code ? odd.measured : m;

        std::vector<Source> list;
        for (const char* net : ref_nodes)
            list.push_back(isf_source("ref_buffer", net, Path::common, 0, isf(m, net), density(points_even, net), period));
        for (const std::string side : {"op", "on"}) {
            // the replica cell behind tap 0 is seen like the reference
            list.push_back(isf_source("line", "cell0_" + side, Path::common, 0, isf(m, side), density(points_even, side), period));
            for (int cell = 1; cell <= 8; ++cell)
                list.push_back(isf_source("line", "cell" + std::to_string(cell) + "_" + side, Path::cell, cell, isf(m, side),
                                          density(points_even, side), period));
        }
        for (const char* copy : {"tap_a", "tap_b"})
            list.push_back(isf_source("tap_buffers", copy, Path::direct, 0, isf(m, "tap4a"), density(path, "tap4a"), period));
        for (const char* copy : {"tap0c", "tap8c"})
            list.push_back(isf_source("tap_buffers", copy, Path::loop_only, 0, isf(m, "tap4a_local"), density(points_even, "tap4a"), period));
        list.push_back(isf_source("mux", "out_a", Path::direct, 0, isf(mixing, "out_a"), density(path, "out_a"), period));
        list.push_back(isf_source("mux", "out_b", Path::direct, 0, isf(mixing, odd_code ? "out_b" : "out_a"), density(path, "out_b"), period));
        list.push_back(isf_source("interpolator", "mix", Path::direct, 0, isf(mixing, "mix"), density(path, "mix"), period));
        list.push_back(isf_source("interpolator", "fine", Path::direct, 0, isf(m, "fine"), density(path, "fine"), period));
        for (const char* net : {"drv_mid", "clk_fine"})
            list.push_back(isf_source("driver", net, Path::direct, 0, isf(m, net), density(path, net), period));
        for (const char* net : {"vbn", "vbp"}) {
            Source bias;
            bias.group = "line_bias";
            bias.name = net;
            bias.path = Path::all_cells;
            bias.density = &density(points_even, net);
            bias.white_scale = 1;
            bias.flicker_scale = 1;
            bias.kick = m.bias_kick.at(net);
            list.push_back(bias);
        }
        Source charge;
        charge.group = "charge_pump";
        charge.name = "vctrl";
        charge.path = Path::held_charge;
        charge.density = &density(points_even, "pump");
        charge.white_scale = duty;
        charge.flicker_scale = duty * duty;
        charge.kick.assign(1, m.vctrl_step);
        list.push_back(charge);
        return list;
    };

    int worst = -1;
    CodeJitter worst_jitter;
    for (int code = 0; code < 16; ++code) {
        const CodeJitter jitter = code_jitter(sources(code), code, loop, period, band_low, band_high);
        print("rj_ps_code_" + std::to_string(code), jitter.total.rms() / ps);
        if (worst < 0 || jitter.total.rms() > worst_jitter.total.rms()) {
            worst = code;
            worst_jitter = jitter;
        }
    }
    print("rj_worst_code", worst);
    print("rj_flicker_ps", std::sqrt(worst_jitter.total.flicker) / ps);
    print("rj_thermal_ps", std::sqrt(worst_jitter.total.thermal) / ps);
    for (const auto& [group, jitter] : worst_jitter.groups) {
        print("rj_" + group + "_ps", jitter.rms() / ps);
        print("rj_" + group + "_flicker_ps", std::sqrt(jitter.flicker) / ps);
    }

    // phase noise at 640 MHz by group at the worst code, for the plot
    {
        const auto list = sources(worst);
        std::ofstream out(env.dir + "/phase_noise.dat");
        out << "# estimate, worst code " << worst << ", phase noise at 640 MHz (dBc/Hz) by block\n# frequency_hz";
        for (const auto& [group, value] : group_density(list, worst, loop, period, band_low)) {
            (void)value;
            out << ' ' << group;
        }
        out << " total\n";
        const double carrier = 2 * pi / period;
        for (double f = band_low; f <= band_high * 1.0001; f *= std::pow(10.0, 0.05)) {
            out << f;
            double total = 0;
            for (const auto& [group, value] : group_density(list, worst, loop, period, std::min(f, band_high))) {
                out << ' ' << 10 * std::log10(std::max(1e-300, carrier * carrier * value / 2));
                total += value;
            }
            out << ' ' << 10 * std::log10(std::max(1e-300, carrier * carrier * total / 2)) << '\n';
        }
        if (!out) throw MeasError("noise bench: can't write phase_noise.dat");
    }

    print("rj_ps", worst_jitter.total.rms() / ps);
    if (!failed.empty()) {
        std::string list;
        for (const auto& what : failed) list += (list.empty() ? "" : "; ") + what;
        throw MeasError("noise bench: the estimate is not backed: " + list);
    }
    return 0;
}

}  // namespace maadll
