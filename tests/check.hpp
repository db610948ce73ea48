// Checks shared by the test files; each file registers its cases with a static Case
#pragma once

#include <cmath>
#include <cstdio>
#include <string>

#include "waveform.hpp"

namespace maadll::test {

struct Tally {
    int passed = 0;
    int failed = 0;
};

Tally& tally();

inline void check(bool ok, const std::string& what)
{
    if (ok) {
        ++tally().passed;
    } else {
        ++tally().failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double got, double want, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(got - want) <= tolerance;
    if (!ok) std::printf("     %s: got %.6g, want %.6g\n", what.c_str(), got, want);
    check(ok, what);
}

template <typename F>
void throws(F&& body, const std::string& what)
{
    bool thrown = false;
    try {
        body();
    } catch (const MeasError&) {
        thrown = true;
    }
    check(thrown, what);
}

// A test case runs with a scratch folder of its own under the runner's folder.
using Body = void (*)(const std::string& folder);

struct Case {
    Case(const char* name, Body body);
};

}  // namespace maadll::test
