// Block measurements at the bench's corner, for the loop model
#pragma once

#include "blocks.hpp"
#include "spice.hpp"

namespace maadll {

// Which blocks to measure; a part left out keeps its fields at zero (or empty).
struct Parts {
    bool line = true;     // line_delay, bias_current, vctrl grid
    bool loss = true;     // with line: the pulse-loss runs at 640 MHz (most of the line decks' time)
    bool pump = true;     // pump_up, pump_down
    bool bias_step = true;
    bool filter = true;
    bool pfd = true;
    bool sampler = true;
    bool init = true;
};

// The band search and a bench's start point need the line table and vcal only: no pulse-loss runs, since the
// line is started within a tenth of a period of its lock.
inline Parts line_and_presets()
{
    Parts parts;
    parts.loss = false;
    parts.pump = false;
    parts.bias_step = false;
    parts.filter = false;
    parts.pfd = false;
    parts.sampler = false;
    return parts;
}

// Runs the characterisation decks (benches/blocks/) in env.dir and fills the parameters. Throws MeasError
// when a deck fails or a figure is missing.
BlockParams characterise(const BenchEnv& env, const Parts& parts = {});

}  // namespace maadll
