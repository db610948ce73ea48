#include "netlist.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "waveform.hpp"

namespace maadll {

std::string slurp_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw MeasError("netlist: can't read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

Subcircuit subcircuit(const std::string& netlist, const std::string& name)
{
    std::vector<std::vector<std::string>> joined;
    std::istringstream lines(netlist);
    for (std::string line; std::getline(lines, line);) {
        const auto comment = line.find('$');
        if (comment != std::string::npos) line.erase(comment);
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty() || tokens.front()[0] == '*') continue;
        if (tokens.front() == "+" && !joined.empty())
            joined.back().insert(joined.back().end(), tokens.begin() + 1, tokens.end());
        else if (tokens.front()[0] == '+' && !joined.empty()) {
            tokens.front().erase(0, 1);
            joined.back().insert(joined.back().end(), tokens.begin(), tokens.end());
        } else
            joined.push_back(tokens);
    }

    const auto lower = [](std::string text) {
        std::transform(text.begin(), text.end(), text.begin(), ::tolower);
        return text;
    };
    Subcircuit result;
    bool inside = false;
    for (const auto& tokens : joined) {
        if (!inside && lower(tokens[0]) == ".subckt" && tokens.size() > 1 && tokens[1] == name) {
            inside = true;
            for (std::size_t k = 2; k < tokens.size() && tokens[k].find('=') == std::string::npos; ++k)
                result.ports.push_back(tokens[k]);
            continue;
        }
        if (!inside) continue;
        if (lower(tokens[0]) == ".ends") return result;
        result.lines.push_back(tokens);
    }
    throw MeasError("netlist: no complete subcircuit " + name);
}

namespace {

struct FlopLevel {
    std::string instance;
    std::string model;
    std::string q;
    std::string qb;
    double level;
};

std::vector<FlopLevel> flop_levels(const std::string& netlist, const Subcircuit& mux, int sa, int sb, double vdd)
{
    std::vector<FlopLevel> flops;
    for (const auto& tokens : mux.lines) {
        const std::string& model = tokens.back();
        if ((tokens[0][0] != 'X' && tokens[0][0] != 'x') || model.find("flop") == std::string::npos) continue;
        const Subcircuit flop = subcircuit(netlist, model);
        const auto position = [&](const std::string& port) {
            const auto found = std::find(flop.ports.begin(), flop.ports.end(), port);
            if (found == flop.ports.end()) throw MeasError("netlist: " + model + " has no port " + port);
            return static_cast<std::size_t>(found - flop.ports.begin()) + 1;
        };
        if (tokens.size() != flop.ports.size() + 2) throw MeasError("netlist: can't read the instance " + tokens[0]);
        const std::string d = tokens.at(position("d"));
        double level = 0;
        const int gray_a = sa ^ (sa >> 1);
        const int gray_b = (sb % 8) ^ ((sb % 8) >> 1);
        if (d.size() == 5 && d.rfind("sel", 0) == 0 && (d[3] == 'a' || d[3] == 'b') && d[4] >= '0' && d[4] <= '2')
            level = vdd * (((d[3] == 'a' ? gray_a : gray_b) >> (d[4] - '0')) & 1);
        else if (d.size() == 4 && d.rfind("ds", 0) == 0 && (d[2] == 'a' || d[2] == 'b') && d[3] >= '0' && d[3] <= '8')
            level = (d[3] - '0') == (d[2] == 'a' ? sa : (sb % 8 == 0 ? 8 : sb)) ? 0 : vdd;
        else
            throw MeasError("netlist: can't tell the steady level of tap_mux flop input " + d);
        flops.push_back({tokens[0], model, tokens.at(position("q")), tokens.at(position("qb")), level});
    }
    if (flops.empty()) throw MeasError("netlist: tap_mux has no select flops to preset");
    return flops;
}

}  // namespace

std::vector<std::pair<std::string, double>> mux_flop_levels(const std::string& netlist, const Subcircuit& mux,
                                                            int sa, int sb, double vdd)
{
    std::vector<std::pair<std::string, double>> levels;
    for (const auto& flop : flop_levels(netlist, mux, sa, sb, vdd)) {
        levels.push_back({flop.q, flop.level});
        levels.push_back({flop.qb, vdd - flop.level});
    }
    return levels;
}

}  // namespace maadll
