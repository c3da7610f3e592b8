// =============================================================================
// cases_calibration.cpp  offset calibration against the model's trip codes
// =============================================================================

#include <array>
#include <exception>
#include <memory>
#include <string>
#include <vector>

#include "bench_cases.h"
#include "parameters.h"
#include "receiver.h"

namespace gisdq_bench {

namespace {

// Receive calls a code is held before its decisions are read, beyond the
// model's pipeline latency of at most four
constexpr int kHoldCalls = 8;

// Ideal offset code of each slicer: the highest code whose threshold stays
// below the 0 mV calibration input, found by stepping every code on a
// noiseless copy of the model. The previous phase is forced to an end code,
// as in calibration, so that the slicer's own decision reaches the output.
void ideal_codes(Checks& checks, const std::string& parameter_file, const Knobs& knobs,
                 std::array<int, 8>& ideal) {
  ideal.fill(-1);
  std::unique_ptr<gisdq::Receiver> model;
  try {
    const gisdq::Parameters parameters = gisdq::Parameters::load(parameter_file);
    model = std::make_unique<gisdq::Receiver>(parameters, 1);
    for (const auto& knob : knobs) {
      model->override_parameter(knob.first, knob.second);
    }
    model->override_parameter("noise_mv_rms", 0.0);
  } catch (const std::exception& error) {
    checks.expect(false, std::string("the reference model did not open: ") + error.what());
    return;
  }

  for (int slicer = 0; slicer < kSlicers; ++slicer) {
    const int phase = slicer / 2;
    const int previous = (phase + 3) % 4;
    const bool select_low = slicer % 2;
    std::array<int, 8> codes;
    codes.fill(128);
    codes[2 * previous] = select_low ? 255 : 0;
    codes[2 * previous + 1] = select_low ? 255 : 0;

    bool monotonic = true;
    bool seen_zero = false;
    for (int code = 0; code < 256; ++code) {
      codes[slicer] = code;
      std::uint8_t decisions = 0;
      for (int call = 0; call < kHoldCalls; ++call) {
        decisions = model->receive(true, 16, codes);
      }
      const int first = (decisions >> phase) & 1;
      const int second = (decisions >> (phase + 4)) & 1;
      if (first != second) {
        monotonic = false;
      } else if (first == 1) {
        monotonic = monotonic && !seen_zero;
        ideal[slicer] = code;
      } else {
        seen_zero = true;
      }
    }
    checks.expect(monotonic, "slicer " + std::to_string(slicer) +
                             " decides 1 below its trip code and 0 above it");
  }
}

Knobs offset_knobs(const std::array<double, 8>& offsets_mv) {
  Knobs knobs;
  for (int i = 0; i < kSlicers; ++i) {
    knobs.emplace_back("slicer_offset_mv_" + std::to_string(i), offsets_mv[i]);
  }
  return knobs;
}

// R1: every OFFSETn within one code of the model's ideal code
Checks offset_case(const std::string& name, const std::string& parameter_file,
                   const std::array<double, 8>& offsets_mv, int seed) {
  Checks checks(name);
  const Knobs knobs = offset_knobs(offsets_mv);
  TrainingResult result;
  if (!train_case(checks, parameter_file, seed, knobs, result)) {
    return checks;
  }
  std::array<int, 8> ideal{};
  ideal_codes(checks, parameter_file, knobs, ideal);
  for (int i = 0; i < kSlicers; ++i) {
    const int distance = result.offset[i] - ideal[i];
    checks.expect(distance >= -1 && distance <= 1,
                  "OFFSET" + std::to_string(i) + " = " + std::to_string(result.offset[i]) +
                  " against the ideal code " + std::to_string(ideal[i]));
  }
  checks.expect(result.done && !result.fail, "training ends done with no fail");
  checks.expect(result.clip == 0, "no slicer clips");
  return checks;
}

}  // namespace

std::vector<Checks> calibration_cases(const CaseFiles& files) {
  std::vector<Checks> cases;

  cases.push_back(offset_case("r1_same_sign", files.typical,
                              {30.0, 10.0, 10.0, 30.0, 25.0, 12.0, 18.0, 28.0}, 21));
  cases.push_back(offset_case("r1_mixed_sign", files.typical,
                              {60.0, -45.0, -45.0, 60.0, 35.0, -20.0, -30.0, 50.0}, 22));

  // T2: zero offsets train to done with no clip. Coarse h1 at -128 would
  // put every sn code at 256, so that step is skipped for the sn slicers and
  // scored as all errors, and no end code is ever applied.
  {
    Checks checks("t2_zero_offset");
    TrainingResult result;
    if (train_case(checks, files.typical, 23, offset_knobs({}), result)) {
      checks.expect(result.done && !result.fail, "training ends done with no fail");
      checks.expect(result.clip == 0, "no slicer clips");
      checks.expect(result.errors_at_trained == 0, "no errors at the trained codes");
      checks.expect(result.least_code > 0 && result.most_code < 255,
                    "applied codes stay within 1..254 outside cal (" +
                    std::to_string(result.least_code) + " to " +
                    std::to_string(result.most_code) + ")");
      bool skipped = !result.steps.empty() && result.steps[0].sweep == "coarse" &&
                     result.steps[0].code == -128;
      for (int i = 1; skipped && i < kSlicers; i += 2) {
        skipped = result.steps[0].slicer_errors[i] == 4 * 64;
      }
      checks.expect(skipped, "coarse h1 -128 scores every sn slicer as all 256 decisions wrong");
    }
    cases.push_back(checks);
  }

  // An offset beyond the trim pins the search and fails inside the time-out
  {
    Checks checks("calibration_beyond_trim");
    TrainingResult result;
    if (train_case(checks, files.typical, 24, {{"slicer_offset_mv_5", 400.0}}, result)) {
      checks.expect(result.fail && !result.done, "training ends with the fail status");
      checks.expect(!result.timeout, "the fail comes before the time-out");
      checks.expect(result.word_clocks < 16384, "training stops inside the time-out");
      checks.expect(result.clip == (1 << 5), "CLIP marks slicer 5 alone");
      checks.expect(result.failing_slicer == 5, "STATUS names slicer 5");
    }
    cases.push_back(checks);
  }
  return cases;
}

}  // namespace gisdq_bench
