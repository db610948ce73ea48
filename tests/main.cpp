// Test runner: every registered case, in name order, then the tally
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <string>

#include "check.hpp"

namespace maadll::test {

Tally& tally()
{
    static Tally counts;
    return counts;
}

namespace {

std::map<std::string, Body>& cases()
{
    static std::map<std::string, Body> registered;
    return registered;
}

}  // namespace

Case::Case(const char* name, Body body)
{
    cases()[name] = body;
}

}  // namespace maadll::test

int main(int argc, char** argv)
{
    using namespace maadll::test;
    const std::string folder = argc > 1 ? argv[1] : "build/tests";
    for (const auto& [name, body] : cases()) {
        const std::string scratch = folder + "/" + name;
        const std::string command = "mkdir -p '" + scratch + "'";
        if (std::system(command.c_str()) != 0) {
            std::printf("FAIL %s: can't make %s\n", name.c_str(), scratch.c_str());
            return 1;
        }
        try {
            body(scratch);
        } catch (const std::exception& error) {
            check(false, name + ": stopped by " + error.what());
        }
    }
    std::printf("%d passed, %d failed\n", tally().passed, tally().failed);
    return tally().failed == 0 ? 0 : 1;
}
