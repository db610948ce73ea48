#include "loop_model.hpp"

#include "waveform.hpp"

namespace maadll {

std::vector<double> run_model_steps(const BlockParams&, const LoopStimulus&)
{
    throw MeasError("loop model: not written yet");
}

int calibrated_band(const BlockParams&, double)
{
    throw MeasError("loop model: not written yet");
}

double vctrl_for_delay(const BlockParams&, int, double)
{
    throw MeasError("loop model: not written yet");
}

}  // namespace maadll
