// =============================================================================
// logic_bench.cpp  self-checking logic bench closed around the model
// =============================================================================

#include <cstdio>
#include <string>
#include <vector>

#include "bench_cases.h"

namespace gisdq_bench {

void Checks::expect(bool condition, const std::string& what) {
  if (!condition) {
    ++failures_;
    std::fprintf(stderr, "case %s: failed: %s\n", name_.c_str(), what.c_str());
  }
}

bool train_case(Checks& checks, const std::string& parameter_file, int seed,
                const Knobs& knobs, TrainingResult& result, int timeout) {
  if (!open_model(parameter_file, seed, knobs)) {
    checks.expect(false, "the model did not open with " + parameter_file);
    return false;
  }
  LogicRig rig;
  rig.run_words(16);
  if (timeout > 0) {
    rig.write_register(kAddressTimeout, timeout);
  }
  result = rig.train(4 * 16384);
  checks.expect(result.ended, "training ended within 65,536 word clocks");
  return result.ended;
}

int plateau_middle(const std::vector<int>& errors, int& run_length, int& lowest) {
  lowest = errors.empty() ? 0 : errors[0];
  for (int count : errors) {
    lowest = count < lowest ? count : lowest;
  }
  int best_start = 0;
  run_length = 0;
  for (std::size_t start = 0; start < errors.size();) {
    if (errors[start] != lowest) {
      ++start;
      continue;
    }
    std::size_t end = start;
    while (end < errors.size() && errors[end] == lowest) {
      ++end;
    }
    if (static_cast<int>(end - start) > run_length) {
      run_length = static_cast<int>(end - start);
      best_start = static_cast<int>(start);
    }
    start = end;
  }
  return best_start + (run_length - 1) / 2;
}

}  // namespace gisdq_bench

namespace {

int usage(const std::string& why) {
  std::fprintf(stderr,
               "logic_bench: %s\n"
               "usage: logic_bench +typical=FILE +slow=FILE +limit=FILE\n",
               why.c_str());
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  gisdq_bench::CaseFiles files;
  for (int a = 1; a < argc; ++a) {
    const std::string argument = argv[a];
    if (argument.rfind("+typical=", 0) == 0) {
      files.typical = argument.substr(9);
    } else if (argument.rfind("+slow=", 0) == 0) {
      files.slow = argument.substr(6);
    } else if (argument.rfind("+limit=", 0) == 0) {
      files.limit = argument.substr(7);
    } else {
      return usage("unknown argument '" + argument + "'");
    }
  }
  if (files.typical.empty() || files.slow.empty() || files.limit.empty()) {
    return usage("all three parameter files are needed");
  }

  std::vector<gisdq_bench::Checks> cases;
  for (auto* group : {gisdq_bench::register_cases, gisdq_bench::checker_cases,
                      gisdq_bench::calibration_cases,
                      gisdq_bench::training_cases, gisdq_bench::transmit_cases}) {
    for (auto& checks : group(files)) {
      cases.push_back(checks);
    }
  }

  int failures = 0;
  for (const auto& checks : cases) {
    std::printf("case_%s_failures = %d\n", checks.name().c_str(), checks.failures());
    failures += checks.failures();
  }
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  return 0;
}
