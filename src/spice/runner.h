#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::spice {

struct RunError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// What ngspice needs of a kit: the .spiceinit copied beside each deck, the variables that file
// expands, and the OSDI files it loads
struct SimulatorSetup {
  std::filesystem::path spiceinit;
  std::map<std::string, std::string> variables;
  std::vector<std::filesystem::path> osdi_files;
};

struct RunResult {
  std::string key;         // SHA-256 of the deck text
  std::string output;      // standard output and error, in the order ngspice wrote them
  bool from_cache = false;
  double cpu_seconds = 0;  // from the cache: the run that made it, or zero where that was not kept
};

struct RunJob {
  std::string deck_text;
  std::filesystem::path run_dir;
};

// Runs ngspice decks in their own folders, with the setup's .spiceinit beside each deck. Results of
// runs that exit with status 0 are kept in cache_dir under the SHA-256 of the deck text.
class Runner {
 public:
  Runner(SimulatorSetup setup, std::filesystem::path cache_dir, bool use_cache = true,
         std::string ngspice = "ngspice");

  RunResult run(const std::string& deck_text, const std::filesystem::path& run_dir) const;
  // At most jobs ngspice processes alive at once; results come back in the order given
  std::vector<RunResult> run_all(const std::vector<RunJob>& jobs, int parallel) const;

  static std::string key_of(const std::string& deck_text);
  std::filesystem::path cache_file(const std::string& key) const;
  std::filesystem::path cpu_file(const std::string& key) const;
  double cached_cpu(const std::string& key) const;

 private:
  struct Started {
    int pid = -1;
    std::filesystem::path run_dir;
    std::string key;
  };
  Started start(const std::string& deck_text, const std::filesystem::path& run_dir) const;
  RunResult finish(const Started& started, int status, double cpu_seconds) const;

  SimulatorSetup setup_;
  std::filesystem::path cache_dir_;
  bool use_cache_;
  std::string ngspice_;
};

// First line that "ngspice -v" prints, for the deck's stamp
std::string ngspice_version(const std::string& ngspice = "ngspice");

}  // namespace circuitsettle::spice
