// Settling measure shared by the transistor loop and the model
#pragma once

#include <cstddef>
#include <vector>

namespace maadll {

// Time constant, in reference cycles, of the step response errors[from, from + count): least-squares fit of
// a * exp(-n / tau) + c. Throws MeasError when the window is short or holds no decaying step.
double settling_time_constant(const std::vector<double>& errors, std::size_t from, std::size_t count);

}  // namespace maadll
