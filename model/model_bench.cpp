#include "benches.hpp"

#include "waveform.hpp"

namespace maadll {

int model_bench(const BenchEnv&)
{
    throw MeasError("model bench: not written yet");
}

int logic_bench(const BenchEnv&)
{
    throw MeasError("logic bench: not written yet");
}

}  // namespace maadll
