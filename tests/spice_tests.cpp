// Deck runner on plain decks without the kit: parameters in, figures out, failures refused
#include <cstdlib>
#include <fstream>
#include <string>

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

const test::Case runner_case("spice_runner", runner);

}  // namespace
