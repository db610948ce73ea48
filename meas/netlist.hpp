// Reading blocks out of the flattened cell netlist that signoff hands a command bench
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace maadll {

std::string slurp_file(const std::string& path);

// Ports of subcircuit `name` and the lines of its body, with continuation lines joined
struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<std::vector<std::string>> lines;
};

Subcircuit subcircuit(const std::string& netlist, const std::string& name);

// Steady levels of the tap_mux select flops with mux A on tap sa and mux B on tap sb (1 to 8). A flop's q
// settles to its d, which is either a Gray select port or an active-low one-hot decode (dsa4, dsb5) of it.
std::vector<std::pair<std::string, double>> mux_flop_levels(const std::string& netlist, const Subcircuit& mux,
                                                            int sa, int sb, double vdd);

}  // namespace maadll
