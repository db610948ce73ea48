// Readers and fits of the characterisation decks, apart so that tests reach them without ngspice
#pragma once

#include <array>
#include <functional>
#include <vector>

#include "blocks.hpp"
#include "spice.hpp"

namespace maadll::characterise_detail {

std::vector<double> vctrl_grid();
void read_line(const SpiceResult& run, const std::vector<double>& grid, double loss_period, bool loss,
               BlockParams& params);
double fit_loss_length(const std::vector<double>& lengths, const std::vector<int>& reach, int tap);
double fit_loss_floor(double lost_at, const std::vector<double>& below, const std::vector<int>& reach, int tap);
void read_pump(const SpiceResult& run, const std::vector<double>& grid, BlockParams& params, bool bias, bool pump);
void read_hold(const SpiceResult& run, BlockParams& params);
void read_filter(const SpiceResult& run, BlockParams& params);
double step_tau(double start, double final, double check, double area, double window);
void read_init(const SpiceResult& run, BlockParams& params);
double read_bias_step(const SpiceResult& run);
std::array<double, 3> read_pfd_run(const SpiceResult& run, int first_cycle, int last_cycle);
double pfd_gain(const std::array<double, 2>& early, const std::array<double, 2>& late);
bool pfd_proportional(const std::array<double, 2>& zero, const std::array<double, 2>& probe, double gain);
void search_pfd(const std::function<std::array<double, 3>(double)>& run, const std::vector<double>& probes,
                double large, BlockParams& params);
void read_window(const SpiceResult& run, BlockParams& params);
void read_thresholds(const SpiceResult& run, BlockParams& params);

}  // namespace maadll::characterise_detail
