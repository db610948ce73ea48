// Command benches of signoff/maadll.toml, one function a bench; each prints "name = number" lines and
// returns the process's exit status
#pragma once

#include <string>

#include "spice.hpp"

namespace maadll {

int model_bench(const BenchEnv& env);                  // block fits, bandwidth rows, cold start
int loop_bench(const BenchEnv& env, bool half_rate);   // whole transistor core against the model
int loop_gap_bench(const BenchEnv& env);               // whole transistor core through a pause of clk_in
int noise_bench(const BenchEnv& env);                  // random jitter estimate at every fine code
int fine_bench(const BenchEnv& env, bool half);        // line and interpolator at their own lock point, codes and steps
int fine_core_bench(const BenchEnv& env);              // whole transistor core walked through the fine codes
int logic_bench(const BenchEnv& env);                  // maadll_ctrl closed around the model
int line_bench(const BenchEnv& env);                   // line delay over bands and vctrl, lock points, tap spacing
int trial_bench(const BenchEnv& env, bool fast);       // band search on the whole transistor core, one run a stretch;
                                                       // fast: an input above every band, through to acquisition

// The model's figures from a block file that an earlier model bench wrote, with no simulation: for design
// studies only, since a bench's figures must come from its own characterisation.
int model_report(const std::string& params_file);
int logic_report(const std::string& params_file);

}  // namespace maadll
