// =============================================================================
// bench_cases.h  case groups of the logic bench and their checks
// =============================================================================

#pragma once

#include <string>
#include <vector>

#include "logic_rig.h"

namespace gisdq_bench {

// Parameter sets of the model: the typical and slow corners, and a channel
// whose read eye sits at the specification's limit
struct CaseFiles {
  std::string typical;
  std::string slow;
  std::string limit;
};

// Failed checks of one case, each reported on stderr
class Checks {
 public:
  explicit Checks(std::string name) : name_(std::move(name)) {}
  void expect(bool condition, const std::string& what);
  const std::string& name() const { return name_; }
  int failures() const { return failures_; }

 private:
  std::string name_;
  int         failures_ = 0;
};

// Opens the model and trains on it; a model that does not open or a run
// that does not end counts as a failed check and returns false.
bool train_case(Checks& checks, const std::string& parameter_file, int seed,
                const Knobs& knobs, TrainingResult& result, int timeout = 0);

// Middle of the longest run of steps sharing the lowest count, as the h1
// search chooses it: returns the step index.
int plateau_middle(const std::vector<int>& errors, int& run_length, int& lowest);

std::vector<Checks> calibration_cases(const CaseFiles& files);
std::vector<Checks> training_cases(const CaseFiles& files);
std::vector<Checks> transmit_cases(const CaseFiles& files);
std::vector<Checks> register_cases(const CaseFiles& files);
std::vector<Checks> checker_cases(const CaseFiles& files);

}  // namespace gisdq_bench
