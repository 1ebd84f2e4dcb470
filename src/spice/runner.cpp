#include "spice/runner.h"

#include "spice/deck_template.h"
#include "spice/hash.h"

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <deque>
#include <map>

namespace circuitsettle::spice {

namespace fs = std::filesystem;

Runner::Runner(SimulatorSetup setup, fs::path cache_dir, bool use_cache, std::string ngspice)
    : setup_(std::move(setup)), cache_dir_(std::move(cache_dir)), use_cache_(use_cache), ngspice_(std::move(ngspice)) {}

std::string Runner::key_of(const std::string& deck_text) { return sha256_hex(deck_text); }

fs::path Runner::cache_file(const std::string& key) const { return cache_dir_ / (key + ".out"); }
fs::path Runner::cpu_file(const std::string& key) const { return cache_dir_ / (key + ".cpu"); }

double Runner::cached_cpu(const std::string& key) const {
  if (!fs::exists(cpu_file(key))) return 0;
  std::string text = read_text(cpu_file(key));
  std::size_t used = 0;
  double seconds = 0;
  try {
    seconds = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || text.find_first_not_of(" \n", used) != std::string::npos)
    throw RunError(cpu_file(key).string() + " does not hold a number of seconds");
  return seconds;
}

Runner::Started Runner::start(const std::string& deck_text, const fs::path& run_dir) const {
  Started started;
  started.run_dir = run_dir;
  started.key = key_of(deck_text);
  fs::create_directories(run_dir);
  fs::remove(run_dir / "run.log");
  write_text_atomic(run_dir / "deck.sp", deck_text);
  // the kit's files may be read-only, and a copy keeps that mode
  fs::remove(run_dir / ".spiceinit");
  fs::copy_file(setup_.spiceinit, run_dir / ".spiceinit");

  const auto& environment = setup_.variables;
  int pid = ::fork();
  if (pid < 0) throw RunError("fork failed: " + std::string(std::strerror(errno)));
  if (pid == 0) {
    if (::chdir(run_dir.c_str()) != 0) ::_exit(126);
    for (const auto& [name, value] : environment) ::setenv(name.c_str(), value.c_str(), 1);
    int log = ::open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log < 0) ::_exit(126);
    ::dup2(log, 1);
    ::dup2(log, 2);
    ::close(log);
    // Unbuffered standard output keeps echo lines in order with the error lines on standard error
    ::execlp("stdbuf", "stdbuf", "-o0", ngspice_.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
    ::_exit(127);
  }
  started.pid = pid;
  return started;
}

RunResult Runner::finish(const Started& started, int status, double cpu_seconds) const {
  RunResult result;
  result.key = started.key;
  result.cpu_seconds = cpu_seconds;
  fs::path log = started.run_dir / "run.log";
  result.output = fs::exists(log) ? read_text(log) : "";
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    std::string tail = result.output.size() > 2000 ? result.output.substr(result.output.size() - 2000) : result.output;
    std::string how = WIFEXITED(status) ? "exited with status " + std::to_string(WEXITSTATUS(status))
                                        : "was killed by signal " + std::to_string(WTERMSIG(status));
    throw RunError("ngspice " + how + " in " + started.run_dir.string() + "\n" + tail);
  }
  if (use_cache_) {
    write_text_atomic(cpu_file(started.key), exact(cpu_seconds) + "\n");
    write_text_atomic(cache_file(started.key), result.output);
  }
  return result;
}

RunResult Runner::run(const std::string& deck_text, const fs::path& run_dir) const {
  return run_all({RunJob{deck_text, run_dir}}, 1).front();
}

std::vector<RunResult> Runner::run_all(const std::vector<RunJob>& jobs, int parallel) const {
  if (parallel < 1) parallel = 1;
  std::vector<RunResult> results(jobs.size());
  std::deque<std::size_t> waiting;
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    std::string key = key_of(jobs[i].deck_text);
    if (use_cache_ && fs::exists(cache_file(key))) {
      results[i].key = key;
      results[i].output = read_text(cache_file(key));
      results[i].from_cache = true;
      results[i].cpu_seconds = cached_cpu(key);
    } else {
      waiting.push_back(i);
    }
  }

  std::map<int, std::pair<std::size_t, Started>> running;
  std::string first_error;
  while (!waiting.empty() || !running.empty()) {
    while (!waiting.empty() && static_cast<int>(running.size()) < parallel && first_error.empty()) {
      std::size_t index = waiting.front();
      waiting.pop_front();
      Started started = start(jobs[index].deck_text, jobs[index].run_dir);
      running.emplace(started.pid, std::make_pair(index, started));
    }
    if (running.empty()) break;
    int status = 0;
    struct rusage usage {};
    int pid = ::wait4(-1, &status, 0, &usage);
    if (pid < 0) throw RunError("wait failed: " + std::string(std::strerror(errno)));
    auto found = running.find(pid);
    if (found == running.end()) continue;
    double cpu = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    auto [index, started] = found->second;
    running.erase(found);
    try {
      results[index] = finish(started, status, cpu);
    } catch (const RunError& error) {
      if (first_error.empty()) first_error = error.what();
    }
  }
  if (!first_error.empty()) throw RunError(first_error);
  return results;
}

std::string ngspice_version(const std::string& ngspice) {
  std::string command = ngspice + " -v 2>&1";
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) throw RunError("cannot run " + ngspice);
  std::string text;
  char buffer[512];
  while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
  int status = ::pclose(pipe);
  std::size_t at = text.find("ngspice-");
  if (status != 0 || at == std::string::npos) throw RunError(ngspice + " -v printed no version");
  std::size_t end = text.find_first_of(" \n", at);
  return text.substr(at, end - at);
}

}  // namespace circuitsettle::spice
