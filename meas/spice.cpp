#include "spice.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>

#include <atomic>
#include <exception>
#include <mutex>
#include <thread>

#include <algorithm>
#include <cerrno>
#include <cinttypes>
#include <cstdio>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "waveform.hpp"

namespace maadll {

namespace {

std::string variable(const char* name)
{
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0') throw MeasError(std::string("bench: ") + name + " is not set");
    return value;
}

double number(const char* name)
{
    const std::string text = variable(name);
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw MeasError(std::string("bench: bad number in ") + name);
    return value;
}

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw MeasError("bench: can't read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

bool failure_line(const std::string& line)
{
    static const std::regex error(R"(^\s*error\b)", std::regex::icase);
    if (std::regex_search(line, error) && line.find("measure") == std::string::npos) return true;
    for (const char* sign : {"Timestep too small", "simulation(s) aborted", "no such command", "no such vector",
                             "no such variable", "fatal error"})
        if (line.find(sign) != std::string::npos) return true;
    return false;
}

}  // namespace

BenchEnv BenchEnv::from_environment()
{
    BenchEnv env;
    char* here = std::getenv("PWD");
    env.root = here != nullptr ? here : ".";
    env.dir = variable("SIGNOFF_DIR");
    env.header = variable("SIGNOFF_HEADER");
    env.netlist = variable("SIGNOFF_NETLIST");
    env.corner = variable("SIGNOFF_CORNER");
    env.vdd = number("SIGNOFF_VDD");
    env.temp = number("SIGNOFF_TEMP");
    return env;
}

namespace {

std::string run_folder(const BenchEnv& env)
{
    return env.dir.front() == '/' ? env.dir : env.root + "/" + env.dir;
}

std::string write_deck(const BenchEnv& env, const std::string& name, const std::string& body_file,
                       const std::map<std::string, std::string>& params, bool with_core)
{
    const std::string path = run_folder(env) + "/" + name + ".sp";
    std::ofstream deck(path);
    if (!deck) throw MeasError("bench: can't write " + path);
    deck << "* " << name << " at " << env.corner << "\n";
    deck << ".include " << env.header << "\n";
    deck << ".include " << env.netlist << "\n";
    if (with_core) deck << ".include " << env.root << "/circuits/maadll_core.spice\n";
    for (const auto& [key, value] : params) deck << ".param " << key << "=" << value << "\n";
    deck << slurp(env.root + "/" + body_file);
    if (!deck) throw MeasError("bench: can't write " + path);
    return path;
}

// Figures and failures of one ngspice log; exited is false when ngspice itself failed
SpiceResult read_run(const std::string& deck, const std::string& log, const std::string& text, bool exited)
{
    SpiceResult result;
    result.deck = deck;
    static const std::regex figure_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::istringstream lines(text);
    bool failed = !exited;
    for (std::string line; std::getline(lines, line);) {
        result.output.push_back(line);
        if (failure_line(line)) failed = true;
        std::smatch match;
        if (std::regex_match(line, match, figure_line)) {
            char* end = nullptr;
            const double value = std::strtod(match[2].str().c_str(), &end);
            if (end != nullptr && *end == '\0' && std::isfinite(value)) result.figures[match[1]] = value;
        }
    }
    if (failed) throw MeasError("bench: ngspice failed on " + result.deck + ", see " + log);
    return result;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out) throw MeasError("bench: can't write " + path);
}

// Comment lines left out, since signoff titles each bench's netlist with the bench's name
std::string without_comments(const std::string& text)
{
    std::istringstream lines(text);
    std::ostringstream kept;
    for (std::string line; std::getline(lines, line);)
        if (line.empty() || line.front() != '*') kept << line << "\n";
    return kept.str();
}

std::uint64_t fnv1a(const std::string& text)
{
    std::uint64_t hash = 14695981039346656037ull;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

// Holds an exclusive flock on a file for its lifetime
class FileLock {
public:
    explicit FileLock(const std::string& path) : fd_(open(path.c_str(), O_RDWR | O_CREAT, 0644))
    {
        if (fd_ < 0) throw MeasError("bench: can't open the lock " + path);
        while (flock(fd_, LOCK_EX) != 0)
            if (errno != EINTR) {
                close(fd_);
                throw MeasError("bench: can't lock " + path);
            }
    }
    ~FileLock()
    {
        flock(fd_, LOCK_UN);
        close(fd_);
    }
    FileLock(const FileLock&) = delete;
    FileLock& operator=(const FileLock&) = delete;

private:
    int fd_;
};

void make_folder(const std::string& path)
{
    if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST) throw MeasError("bench: can't make the folder " + path);
}

}  // namespace

SpiceResult run_deck(const BenchEnv& env, const std::string& name, const std::string& body_file,
                     const std::map<std::string, std::string>& params, bool with_core)
{
    const std::string dir = run_folder(env);
    const std::string deck = write_deck(env, name, body_file, params, with_core);
    const std::string log = dir + "/" + name + ".log";
    const std::string command = "cd '" + dir + "' && ngspice -b '" + deck + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());
    return read_run(deck, log, slurp(log), status != -1 && WIFEXITED(status) && WEXITSTATUS(status) == 0);
}

SharedEntry shared_deck_entry(const BenchEnv& env, const std::string& body_file,
                              const std::map<std::string, std::string>& params, bool with_core)
{
    // what the run depends on, by content, so that a fault's copy of the project and every bench folder agree
    std::ostringstream key;
    key << "header\n" << without_comments(slurp(env.header)) << "netlist\n" << without_comments(slurp(env.netlist));
    if (with_core) key << "core\n" << without_comments(slurp(env.root + "/circuits/maadll_core.spice"));
    for (const auto& [param, value] : params) key << "param " << param << "=" << value << "\n";
    key << "body\n" << slurp(env.root + "/" + body_file);
    char hex[17];
    std::snprintf(hex, sizeof hex, "%016" PRIx64, fnv1a(key.str()));
    return {env.root + "/build/deck_cache/" + hex, key.str()};
}

SpiceResult run_shared_deck(const BenchEnv& env, const std::string& name, const std::string& body_file,
                            const std::map<std::string, std::string>& params, bool with_core)
{
    const auto [entry, key_text] = shared_deck_entry(env, body_file, params, with_core);
    make_folder(env.root + "/build");
    make_folder(env.root + "/build/deck_cache");
    const FileLock lock(entry + ".lock");

    const std::string dir = run_folder(env);
    const std::string log = dir + "/" + name + ".log";
    std::ifstream kept_key(entry + "/key.txt");
    std::ifstream done(entry + "/done");
    if (kept_key && done) {
        std::ostringstream kept;
        kept << kept_key.rdbuf();
        if (kept.str() == key_text) {
            const std::string deck = write_deck(env, name, body_file, params, with_core);
            const std::string text = slurp(entry + "/run.log");
            write_file(log, text);
            return read_run(deck, log, text, true);
        }
    }

    const SpiceResult result = run_deck(env, name, body_file, params, with_core);
    make_folder(entry);
    std::remove((entry + "/done").c_str());
    write_file(entry + "/key.txt", key_text);
    write_file(entry + "/run.log", slurp(log));
    write_file(entry + "/done", name + "\n");
    return result;
}

std::string operating_point_nodeset(const std::vector<std::string>& output)
{
    auto line = std::find_if(output.begin(), output.end(),
                             [](const std::string& text) { return text.find("Initial Transient Solution") != std::string::npos; });
    if (line == output.end()) throw MeasError("bench: no operating point table in the run's output");
    line = std::find_if(line, output.end(), [](const std::string& text) { return text.rfind("Node", 0) == 0; });
    if (line == output.end() || ++line == output.end()) throw MeasError("bench: the operating point table has no header");
    std::ostringstream out;
    out << "* operating point of an earlier run of this circuit, as a nodeset\n";
    int count = 0;
    for (++line; line != output.end(); ++line) {
        std::istringstream fields(*line);
        std::string name;
        std::string value;
        std::string extra;
        if (!(fields >> name >> value) || (fields >> extra)) break;
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number))
            throw MeasError("bench: operating point line not read: " + *line);
        if (name.find("#branch") != std::string::npos) continue;
        out << ".nodeset v(" << name << ")=" << value << "\n";
        ++count;
    }
    if (count == 0) throw MeasError("bench: the operating point table holds no node");
    return out.str();
}

std::vector<SpiceResult> run_decks(const BenchEnv& env, const std::vector<DeckJob>& jobs, int workers)
{
    if (workers < 1) throw MeasError("bench: run_decks needs at least one worker");
    const std::string top = run_folder(env);
    std::vector<SpiceResult> results(jobs.size());
    std::vector<std::string> errors(jobs.size());
    std::atomic<std::size_t> next{0};

    const auto work = [&] {
        for (std::size_t n = next++; n < jobs.size(); n = next++) {
            const DeckJob& job = jobs[n];
            try {
                BenchEnv own = env;
                own.dir = top + "/" + job.name;
                make_folder(own.dir);
                for (const auto& [file, text] : job.files) {
                    std::ofstream out(own.dir + "/" + file);
                    out << text;
                    if (!out) throw MeasError("bench: can't write " + own.dir + "/" + file);
                }
                if (job.shared && !job.files.empty()) throw MeasError("bench: a shared deck can't take files");
                results[n] = job.shared ? run_shared_deck(own, job.name, job.body_file, job.params, job.with_core)
                                        : run_deck(own, job.name, job.body_file, job.params, job.with_core);
            } catch (const std::exception& error) {
                errors[n] = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(workers), jobs.size());
    for (std::size_t t = 0; t < count; ++t) threads.emplace_back(work);
    for (auto& thread : threads) thread.join();

    for (std::size_t n = 0; n < jobs.size(); ++n)
        if (!errors[n].empty()) throw MeasError(errors[n]);
    return results;
}

int deck_workers(std::size_t jobs)
{
    // signoff already runs benches and corners side by side, one core each, so a bench takes only a few
    // more unless told otherwise; many more ngspice processes would crowd the memory, not the CPU.
    int workers = std::min(4, static_cast<int>(std::thread::hardware_concurrency()));
    const char* text = std::getenv("MAADLL_WORKERS");
    if (text != nullptr && *text != '\0') {
        char* end = nullptr;
        const long value = std::strtol(text, &end, 10);
        if (*end != '\0' || value < 1 || value > 1024) throw MeasError("bench: MAADLL_WORKERS is not a positive count");
        workers = static_cast<int>(value);
    }
    if (workers < 1) workers = 1;
    return static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(workers), std::max<std::size_t>(jobs, 1)));
}

double child_cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

double figure(const SpiceResult& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) throw MeasError("bench: " + result.deck + " printed no " + name);
    return found->second;
}

}  // namespace maadll
