// ngspice runs of a command bench: decks built from the corner's header, the cells and a body file
#pragma once

#include <map>
#include <string>
#include <vector>

namespace maadll {

// What signoff gives a command bench, read from SIGNOFF_* in the environment. root is the project's root,
// the working directory at start.
struct BenchEnv {
    std::string root;
    std::string dir;
    std::string header;
    std::string netlist;
    std::string corner;
    double vdd = 0;
    double temp = 0;

    // Throws MeasError when a variable is missing or a number can't be read.
    static BenchEnv from_environment();
};

struct SpiceResult {
    std::string deck;                       // path of the deck that ran
    std::vector<std::string> output;        // ngspice's standard output, line by line
    std::map<std::string, double> figures;  // every "name = number" line of the output, the last one kept
};

// Writes DIR/NAME.sp from a title, .param lines, the corner's header, the cells, the top netlist when
// with_core is set, and the body file (a path below root), then runs ngspice -b on it in DIR. Throws
// MeasError when ngspice exits non-zero or prints an error line.
SpiceResult run_deck(const BenchEnv& env, const std::string& name, const std::string& body_file,
                     const std::map<std::string, std::string>& params, bool with_core);

// As run_deck, for the characterisation decks that several benches run at the same corner: a run whose
// header, netlist, core, parameters and body equal those of an earlier run in ROOT/build/deck_cache takes its
// log from there instead of running ngspice again, and a bench that asks for a run another bench has started
// waits for it. The deck and its log still land in DIR. A failed run is not kept.
SpiceResult run_shared_deck(const BenchEnv& env, const std::string& name, const std::string& body_file,
                            const std::map<std::string, std::string>& params, bool with_core);

// The folder under ROOT/build/deck_cache that holds such a run, and the text it is keyed by
struct SharedEntry {
    std::string folder;
    std::string key;
};
SharedEntry shared_deck_entry(const BenchEnv& env, const std::string& body_file,
                              const std::map<std::string, std::string>& params, bool with_core);

// One run of a set of decks run side by side. Each job gets the folder DIR/NAME of its own, so files that
// its deck writes or includes by a bare name stay apart from the other jobs'.
struct DeckJob {
    std::string name;
    std::string body_file;                      // path below root
    std::map<std::string, std::string> params;
    bool with_core = false;
    std::map<std::string, std::string> files;   // written into the job's folder before the run
    bool shared = false;                        // through run_shared_deck (no files allowed)
};

// Runs the jobs on at most `workers` ngspice processes at once (one thread each), in the order given, and
// returns their results in that order. Throws MeasError for the first job that failed, after every started
// job has ended.
std::vector<SpiceResult> run_decks(const BenchEnv& env, const std::vector<DeckJob>& jobs, int workers);

// Worker count for run_decks: MAADLL_WORKERS when set, otherwise four or the machine's hardware threads if
// fewer, and never more than the jobs. Throws MeasError for a count that is not a positive integer.
int deck_workers(std::size_t jobs);

// CPU seconds of every ngspice run this process has waited for so far.
double child_cpu_seconds();

// The operating point that ngspice printed before a transient (its "Initial Transient Solution" table) as a
// .nodeset of every node voltage, branch currents left out. A later run of the same circuit that includes it
// starts its operating point search there. Throws MeasError when the output holds no such table or the
// table no node.
std::string operating_point_nodeset(const std::vector<std::string>& output);

// The figure, or MeasError naming the deck when the run did not print it.
double figure(const SpiceResult& result, const std::string& name);

}  // namespace maadll
