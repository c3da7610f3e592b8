// =============================================================================
// cases_training.cpp  h1 and Vref training cases on the model
// =============================================================================

#include <string>
#include <vector>

#include "bench_cases.h"

namespace gisdq_bench {

namespace {

std::vector<int> sweep_errors(const TrainingResult& result, const std::string& sweep,
                              int slicer, std::vector<int>* codes = nullptr) {
  std::vector<int> errors;
  for (const auto& step : result.steps) {
    if (step.sweep != sweep) {
      continue;
    }
    errors.push_back(slicer < 0 ? step.errors : step.slicer_errors[slicer]);
    if (codes) {
      codes->push_back(step.code);
    }
  }
  return errors;
}

void expect_clean_finish(Checks& checks, const TrainingResult& result) {
  checks.expect(result.done && !result.fail, "training ends done with no fail");
  checks.expect(!result.timeout, "no time-out");
  checks.expect(result.clip == 0, "no slicer clips");
  checks.expect(result.errors_at_trained == 0,
                "no errors at the trained codes (" + std::to_string(result.errors_at_trained) +
                " in " + std::to_string(kCheckWords) + " words)");
  checks.expect(result.word_clocks <= 16384,
                "training within 16,384 word clocks (" + std::to_string(result.word_clocks) + ")");
}

// Chosen code equal to the middle of the longest lowest-error run of a sweep
void expect_middle(Checks& checks, const TrainingResult& result, const std::string& sweep,
                   int slicer, int chosen, int minimum_run, const std::string& what) {
  std::vector<int> codes;
  const std::vector<int> errors = sweep_errors(result, sweep, slicer, &codes);
  if (errors.empty()) {
    checks.expect(false, what + ": the " + sweep + " sweep left no steps");
    return;
  }
  int run_length = 0;
  int lowest = 0;
  const int middle = plateau_middle(errors, run_length, lowest);
  checks.expect(run_length >= minimum_run,
                what + ": lowest-error run of " + std::to_string(run_length) +
                " steps, at least " + std::to_string(minimum_run) + " expected");
  checks.expect(chosen == codes[middle],
                what + ": chose " + std::to_string(chosen) + ", the middle of the run is " +
                std::to_string(codes[middle]));
}

}  // namespace

std::vector<Checks> training_cases(const CaseFiles& files) {
  std::vector<Checks> cases;

  // R3: slow corner, mid-level 13 mV off Vref, one slicer 8 mV off
  {
    Checks checks("r3_slow_vref_error");
    TrainingResult result;
    if (train_case(checks, files.slow, 31,
                   {{"vref_error_mv", 13.0}, {"slicer_offset_mv_3", 8.0}}, result)) {
      expect_clean_finish(checks, result);
    }
    cases.push_back(checks);
  }

  // R5: 100 mV offsets of both signs, 80 mV h1 and the worst Vref error in
  // both directions, on the slow corner's trim transfer
  for (int sign : {1, -1}) {
    Checks checks(sign > 0 ? "r5_trim_range_high" : "r5_trim_range_low");
    TrainingResult result;
    if (train_case(checks, files.slow, 32,
                   {{"slicer_offset_mv_0", 100.0 * sign},
                    {"slicer_offset_mv_3", -100.0 * sign},
                    {"slicer_offset_mv_5", 100.0 * sign},
                    {"slicer_offset_mv_6", -100.0 * sign},
                    {"h1_mv", 80.0},
                    {"vref_error_mv", 16.0 * sign}},
                   result)) {
      expect_clean_finish(checks, result);
    }
    cases.push_back(checks);
  }

  // R7: an inverted CTLE never lets the checker lock
  {
    Checks checks("r7_inverted_ctle");
    TrainingResult result;
    if (train_case(checks, files.typical, 33, {{"ctle_sign", -1.0}}, result)) {
      checks.expect(result.fail && !result.done, "training ends with the fail status");
      checks.expect(!result.locked, "the checker never locks");
    }
    cases.push_back(checks);
  }

  // S1: a wide error-free range, whose middle is chosen
  {
    Checks checks("s1_plateau_middle");
    TrainingResult result;
    if (train_case(checks, files.typical, 34, {}, result)) {
      expect_clean_finish(checks, result);
      expect_middle(checks, result, "vref", -1, result.vref, 5, "Vref");
      for (int i = 0; i < kSlicers; ++i) {
        expect_middle(checks, result, "fine", i, result.h1[i], 3, "H1_" + std::to_string(i));
      }
    }
    cases.push_back(checks);
  }

  // S1 at the end of a sweep: on the channel at the eye limit, a Vref error
  // of 25 mV puts the error-free Vref codes against code 31
  {
    Checks checks("s1_plateau_at_sweep_end");
    TrainingResult result;
    if (train_case(checks, files.limit, 37, {{"vref_error_mv", 25.0}}, result)) {
      expect_clean_finish(checks, result);
      std::vector<int> codes;
      const std::vector<int> errors = sweep_errors(result, "vref", -1, &codes);
      checks.expect(!errors.empty() && errors.back() == 0 && codes.back() == 31,
                    "Vref code 31 is error-free");
      expect_middle(checks, result, "vref", -1, result.vref, 5, "Vref");
    }
    cases.push_back(checks);
  }

  // S3: unequal trim transfers, one H1 each within its own plateau. On the
  // channel at the eye limit each slicer's error-free range is a few codes
  // wide, so the trim gain moves it.
  {
    Checks checks("s3_unequal_trim");
    const double gains[kSlicers] = {1.2, 0.85, 0.8, 1.15, 1.1, 0.9, 0.95, 1.05};
    Knobs knobs;
    for (int i = 0; i < kSlicers; ++i) {
      knobs.emplace_back("trim_gain_" + std::to_string(i), gains[i]);
    }
    TrainingResult result;
    if (train_case(checks, files.limit, 35, knobs, result)) {
      expect_clean_finish(checks, result);
      for (int i = 0; i < kSlicers; ++i) {
        expect_middle(checks, result, "fine", i, result.h1[i], 1, "H1_" + std::to_string(i));
      }
      // The steepest and the shallowest transfer need different codes
      checks.expect(result.h1[0] < result.h1[2],
                    "H1_0 (gain 1.2) below H1_2 (gain 0.8): " + std::to_string(result.h1[0]) +
                    " and " + std::to_string(result.h1[2]));
    }
    cases.push_back(checks);
  }

  // A time-out shorter than training ends it with the time-out status
  {
    Checks checks("timeout");
    TrainingResult result;
    if (train_case(checks, files.typical, 36, {}, result, 2000)) {
      checks.expect(result.fail && result.timeout && !result.done,
                    "training ends with the fail and time-out status");
      checks.expect(result.word_clocks >= 2000 && result.word_clocks <= 2001,
                    "training stops at the time-out (" + std::to_string(result.word_clocks) +
                    " word clocks)");
    }
    cases.push_back(checks);
  }
  return cases;
}

}  // namespace gisdq_bench
