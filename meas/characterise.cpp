#include "characterise.hpp"

#include "waveform.hpp"

namespace maadll {

BlockParams characterise(const BenchEnv&, const Parts&)
{
    throw MeasError("characterise: not written yet");
}

}  // namespace maadll
