// Command benches: maadll_bench model | loop | loop_half | loop_gap | noise | fine | fine_half | fine_core | logic | line | trial | trial_fast
// Design study: maadll_bench model|logic --params BLOCK_FILE reruns the bench on a block file already written
#include <cstdio>
#include <exception>
#include <string>

#include "benches.hpp"
#include "waveform.hpp"

int main(int argc, char** argv)
{
    const bool study = argc == 4 && (std::string(argv[1]) == "model" || std::string(argv[1]) == "logic") &&
                       std::string(argv[2]) == "--params";
    if (argc != 2 && !study) {
        std::fprintf(stderr, "usage: maadll_bench model|loop|loop_half|loop_gap|noise|fine|fine_half|fine_core|logic|line|trial|trial_fast\n"
                             "       maadll_bench model|logic --params BLOCK_FILE\n");
        return 2;
    }
    const std::string mode = argv[1];
    try {
        if (study) return mode == "model" ? maadll::model_report(argv[3]) : maadll::logic_report(argv[3]);
        const auto env = maadll::BenchEnv::from_environment();
        if (mode == "model") return maadll::model_bench(env);
        if (mode == "loop") return maadll::loop_bench(env, false);
        if (mode == "loop_half") return maadll::loop_bench(env, true);
        if (mode == "loop_gap") return maadll::loop_gap_bench(env);
        if (mode == "noise") return maadll::noise_bench(env);
        if (mode == "fine") return maadll::fine_bench(env, false);
        if (mode == "fine_half") return maadll::fine_bench(env, true);
        if (mode == "fine_core") return maadll::fine_core_bench(env);
        if (mode == "logic") return maadll::logic_bench(env);
        if (mode == "line") return maadll::line_bench(env);
        if (mode == "trial") return maadll::trial_bench(env, false);
        if (mode == "trial_fast") return maadll::trial_bench(env, true);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "maadll_bench %s: %s\n", mode.c_str(), error.what());
        return 1;
    }
    std::fprintf(stderr, "maadll_bench: unknown bench %s\n", mode.c_str());
    return 2;
}
