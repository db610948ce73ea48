// Deck runner on plain decks without the kit: parameters in, figures out, failures refused
#include <cstdio>
#include <cstdlib>
#include <iterator>
#include <map>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "spice.hpp"

using namespace maadll;
using test::check;
using test::near;
using test::throws;

namespace {

BenchEnv scratch_env(const std::string& folder)
{
    BenchEnv env;
    const char* here = std::getenv("PWD");
    env.root = here != nullptr ? here : ".";
    env.dir = folder.front() == '/' ? folder : env.root + "/" + folder;
    env.header = env.dir + "/header.spice";
    env.netlist = env.dir + "/cells.spice";
    env.corner = "tt";
    env.vdd = 1.8;
    env.temp = 27;
    std::ofstream(env.header) << "* empty header\n";
    std::ofstream(env.netlist) << "* no cells\n";
    return env;
}

void runner(const std::string& folder)
{
    const BenchEnv env = scratch_env(folder);
    const auto result = run_deck(env, "divider", "tests/cases/divider_body.sp", {{"ratio", "0.25"}}, false);
    near(figure(result, "v_mid"), 0.45, 1e-6, "run_deck: divider midpoint read back");
    near(figure(result, "scale"), 0.25, 1e-12, "run_deck: parameter reaches the deck");
    throws([&] { figure(result, "v_top"); }, "run_deck: a figure the deck never printed is refused");
    throws([&] { run_deck(env, "broken", "tests/cases/broken_body.sp", {}, false); },
           "run_deck: a deck with an error is refused");
    throws([&] { run_deck(env, "absent", "tests/cases/no_such_body.sp", {}, false); },
           "run_deck: a missing body file is refused");
}

// Side by side: each job in its own folder, its included file read from there, results in job order
void parallel_runner(const std::string& folder)
{
    const BenchEnv env = scratch_env(folder);
    std::vector<DeckJob> jobs;
    for (const char* ratio : {"0.25", "0.5", "0.75"})
        jobs.push_back({std::string("divider_") + ratio, "tests/cases/divider_body.sp", {{"ratio", ratio}}, false,
                        {{"note.txt", ratio}}});
    const auto results = run_decks(env, jobs, 2);
    check(results.size() == 3, "run_decks: one result a job");
    near(figure(results[0], "scale"), 0.25, 1e-12, "run_decks: first job's parameter");
    near(figure(results[2], "scale"), 0.75, 1e-12, "run_decks: last job's parameter, order kept");
    std::ifstream note(env.dir + "/divider_0.5/note.txt");
    std::string text;
    note >> text;
    check(text == "0.5", "run_decks: a job's file lands in its own folder");

    jobs.push_back({"broken", "tests/cases/broken_body.sp", {}, false, {}});
    throws([&] { run_decks(env, jobs, 3); }, "run_decks: one failed job fails the set");
    throws([&] { run_decks(env, jobs, 0); }, "run_decks: no workers is refused");

    setenv("MAADLL_WORKERS", "3", 1);
    check(deck_workers(10) == 3, "deck_workers: MAADLL_WORKERS sets the count");
    check(deck_workers(2) == 2, "deck_workers: never more than the jobs");
    setenv("MAADLL_WORKERS", "three", 1);
    throws([&] { deck_workers(4); }, "deck_workers: a count that is not a number is refused");
    setenv("MAADLL_WORKERS", "0", 1);
    throws([&] { deck_workers(4); }, "deck_workers: a zero count is refused");
    unsetenv("MAADLL_WORKERS");
}

// A shared run is taken from the cache on its second call, a changed parameter runs again, and a failed run
// is not kept
void shared_runner(const std::string& folder)
{
    BenchEnv env = scratch_env(folder);
    std::ofstream(env.header) << "* shared deck test\n";
    const std::map<std::string, std::string> params{{"ratio", "0.25"}};
    const auto entry = shared_deck_entry(env, "tests/cases/divider_body.sp", params, false);
    std::remove((entry.folder + "/done").c_str());

    const auto first = run_shared_deck(env, "divider", "tests/cases/divider_body.sp", params, false);
    near(figure(first, "v_mid"), 0.45, 1e-6, "run_shared_deck: first run's figure");
    std::ifstream key(entry.folder + "/key.txt");
    std::string kept((std::istreambuf_iterator<char>(key)), std::istreambuf_iterator<char>());
    check(kept == entry.key, "run_shared_deck: the run is kept under its key");

    // a kept log that says otherwise shows that the second call read it
    std::ofstream(entry.folder + "/run.log", std::ios::app) << "scale = 9\n";
    const auto second = run_shared_deck(env, "divider_again", "tests/cases/divider_body.sp", params, false);
    near(figure(second, "scale"), 9, 1e-12, "run_shared_deck: the second call reads the kept log");
    std::ifstream copied(env.dir + "/divider_again.log");
    check(static_cast<bool>(copied), "run_shared_deck: the kept log lands in the run folder");
    const auto other = run_shared_deck(env, "divider", "tests/cases/divider_body.sp", {{"ratio", "0.75"}}, false);
    near(figure(other, "scale"), 0.75, 1e-12, "run_shared_deck: another parameter runs again");
    std::remove((entry.folder + "/done").c_str());

    const auto broken = shared_deck_entry(env, "tests/cases/broken_body.sp", {}, false);
    throws([&] { run_shared_deck(env, "broken", "tests/cases/broken_body.sp", {}, false); },
           "run_shared_deck: a deck with an error is refused");
    check(!std::ifstream(broken.folder + "/done"), "run_shared_deck: a failed run is not kept");
}

// The operating point of a transient run read back as a nodeset; a run without one is refused
void nodeset_from_run(const std::string& folder)
{
    const BenchEnv env = scratch_env(folder);
    const auto result = run_deck(env, "divider_tran", "tests/cases/divider_tran_body.sp", {}, false);
    const std::string nodeset = operating_point_nodeset(result.output);
    check(nodeset.find(".nodeset v(mid)=0.45\n") != std::string::npos, "operating_point_nodeset: the midpoint is set");
    check(nodeset.find(".nodeset v(top)=1.8\n") != std::string::npos, "operating_point_nodeset: the supply node is set");
    check(nodeset.find("branch") == std::string::npos, "operating_point_nodeset: branch currents are left out");
    const auto op = run_deck(env, "divider", "tests/cases/divider_body.sp", {{"ratio", "0.25"}}, false);
    throws([&] { operating_point_nodeset(op.output); }, "operating_point_nodeset: a run without a transient is refused");
    throws([&] { operating_point_nodeset({"Initial Transient Solution", "Node  Voltage", "----  -------", "mid  0.4x"}); },
           "operating_point_nodeset: an unreadable value is refused");
}

const test::Case runner_case("spice_runner", runner);
const test::Case parallel_case("spice_parallel_runner", parallel_runner);
const test::Case nodeset_case("spice_nodeset", nodeset_from_run);
const test::Case shared_case("spice_shared_runner", shared_runner);

}  // namespace
