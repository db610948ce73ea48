#include "settling.hpp"

#include "waveform.hpp"

namespace maadll {

double settling_time_constant(const std::vector<double>&, std::size_t, std::size_t)
{
    throw MeasError("settling_time_constant: not written yet");
}

}  // namespace maadll
