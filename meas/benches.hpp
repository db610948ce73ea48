// Command benches of signoff/maadll.toml, one function a bench; each prints "name = number" lines and
// returns the process's exit status
#pragma once

#include "spice.hpp"

namespace maadll {

int model_bench(const BenchEnv& env);                  // block fits, bandwidth rows, cold start
int loop_bench(const BenchEnv& env, bool half_rate);   // whole transistor core against the model
int loop_gap_bench(const BenchEnv& env);               // whole transistor core through a pause of clk_in
int logic_bench(const BenchEnv& env);                  // maadll_ctrl closed around the model

}  // namespace maadll
