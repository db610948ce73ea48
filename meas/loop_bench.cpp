#include "benches.hpp"

#include "waveform.hpp"

namespace maadll {

int loop_bench(const BenchEnv&, bool)
{
    throw MeasError("loop bench: not written yet");
}

int loop_gap_bench(const BenchEnv&)
{
    throw MeasError("loop gap bench: not written yet");
}

}  // namespace maadll
