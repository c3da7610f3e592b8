// =============================================================================
// model_test.cpp  known-answer checks of the receiver core
// =============================================================================
//
// Usage: model_test FOLDER, where FOLDER takes the parameter files it writes.

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "parameters.h"
#include "prbs.h"
#include "read_channel.h"
#include "receiver.h"

namespace {

constexpr int kPoints = 64;            // grid steps a UI
constexpr int kCursors = 4;            // UIs of the test pulse
constexpr double kMain = 200.0;        // pulse peak (mV)
constexpr double kPeak = 1.5;          // pulse peak from launch (UI)
constexpr double kWeight = 1.0;        // trim mV a code step

int failures = 0;

void check(bool condition, const std::string& what) {
  if (!condition) {
    std::printf("FAIL %s\n", what.c_str());
    ++failures;
  }
}

// A triangle one UI each side of its peak: no ISI at the sampling instant.
std::vector<double> triangle() {
  std::vector<double> pulse(kCursors * kPoints);
  for (int m = 0; m < kCursors * kPoints; ++m) {
    const double distance = std::abs(m / static_cast<double>(kPoints) - kPeak);
    pulse[m] = distance < 1.0 ? kMain * (1.0 - distance) : 0.0;
  }
  return pulse;
}

// A main cursor rising from 100 to 108 mV over UI 2, and a 40 mV pre-cursor
// over one half of UI 1. The widest conditioned opening is at the last step
// clear of the pre-cursor, 159 with it late and 191 with it early; a search
// that left the pre-cursor out would take 191 in both.
std::vector<double> precursor_pulse(bool late) {
  std::vector<double> pulse(kCursors * kPoints, 0.0);
  for (int m = 2 * kPoints; m < 3 * kPoints; ++m) pulse[m] = 100.0 + (m - 2 * kPoints) / 8.0;
  const int first = late ? kPoints + kPoints / 2 : kPoints;
  for (int m = first; m < first + kPoints / 2; ++m) pulse[m] = 40.0;
  return pulse;
}

std::string write_parameters(const std::string& folder, const std::string& extra,
                             const std::vector<double>& pulse = triangle()) {
  const std::string path = folder + "/model_test.params";
  std::ofstream file(path);
  file << "corner = test\nvdd = 0.7\nvddq = 0.7\nunit_interval_s = 62.5e-12\n"
       << "pulse_step_s = " << 62.5e-12 / kPoints << "\npulse_response_mv =";
  for (double value : pulse) file << " " << value;
  file << "\npulse_baseline_mv = " << -kMain / 2 << "\nvref_code_reference = 16\n"
       << "vref_output_mv_per_code = -8\ndip_start_s = -15.625e-12\ndip_response = 0 0 0 0\n";
  for (int b = 0; b < 8; ++b) file << "trim_bit_mv_" << b << " = " << kWeight * (1 << b) << "\n";
  for (int i = 0; i < 8; ++i) file << "slicer_offset_mv_" << i << " = 0\n";
  file << "noise_mv_rms = 0\njitter_ui_rms = 0\nsst_pullup_ohm = 50\nsst_pulldown_ohm = 50\n"
       << extra;
  return path;
}

std::vector<int> receive_bits(gisdq::Receiver& receiver, int groups, bool cal, int vref,
                              const std::array<int, 8>& codes) {
  std::vector<int> bits;
  for (int g = 0; g < groups; ++g) {
    const auto byte = receiver.receive(cal, vref, codes);
    for (int j = 0; j < 8; ++j) bits.push_back((byte >> j) & 1);
  }
  return bits;
}

// Fewest disagreements with PRBS7 over every alignment.
int errors_against_prbs(const std::vector<int>& bits) {
  std::vector<std::uint8_t> reference;
  gisdq::Prbs7 source;
  for (std::size_t n = 0; n < bits.size() + gisdq::Prbs7::kPeriod; ++n)
    reference.push_back(source.next());
  int best = static_cast<int>(bits.size());
  for (int shift = 0; shift < gisdq::Prbs7::kPeriod; ++shift) {
    int errors = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) errors += bits[n] != reference[n + shift];
    best = std::min(best, errors);
  }
  return best;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::printf("usage: model_test FOLDER\n");
    return 2;
  }
  const std::string folder = argv[1];
  const std::array<int, 8> centre{128, 128, 128, 128, 128, 128, 128, 128};
  try {
    // sampling instant with every cursor counted
    for (const bool late : {true, false}) {
      const long expected = late ? 159 : 191;
      const std::string order = late ? "late" : "early";
      check(gisdq::find_sample_index(precursor_pulse(late), kPoints) == expected,
            "sampling search counts a " + order + " pre-cursor");
      const gisdq::ReadChannel channel(
          gisdq::Parameters::load(write_parameters(folder, "", precursor_pulse(late))));
      check(std::abs(channel.sample_delay() - expected * 62.5e-12 / kPoints) < 1e-16,
            "read channel takes its sampling instant with a " + order + " pre-cursor");
    }

    const auto parameters = gisdq::Parameters::load(write_parameters(folder, ""));

    // data through a clean channel, discarding the filled pipeline
    gisdq::Receiver clean(parameters, 1);
    receive_bits(clean, 4, false, 16, centre);
    check(errors_against_prbs(receive_bits(clean, 64, false, 16, centre)) == 0,
          "clean channel delivers PRBS7 without error");

    // inverted CTLE
    gisdq::Receiver inverted(parameters, 1);
    inverted.override_parameter("ctle_sign", -1);
    receive_bits(inverted, 4, false, 16, centre);
    const auto flipped = receive_bits(inverted, 64, false, 16, centre);
    std::vector<int> restored;
    for (int bit : flipped) restored.push_back(1 - bit);
    check(errors_against_prbs(restored) == 0, "inverted CTLE delivers inverted PRBS7");
    check(errors_against_prbs(flipped) > 200, "inverted CTLE does not deliver PRBS7");

    // Vref shift: 15 codes above the reference move the mid-level by -120 mV,
    // past half the 200 mV swing, so every decision is 0.
    gisdq::Receiver shifted(parameters, 1);
    receive_bits(shifted, 4, false, 31, centre);
    const auto low = receive_bits(shifted, 8, false, 31, centre);
    int ones = 0;
    for (int bit : low) ones += bit;
    check(ones == 0, "Vref code 31 pulls every sample below the threshold");

    // calibration of slicer 3 (sn of phase 1) with a +10 mV offset: both
    // phase 0 slicers at code 255 decide 0, so phase 1 selects its sn slicer
    gisdq::Receiver calibration(parameters, 1);
    calibration.override_parameter("slicer_offset_mv_3", 10.0);
    std::array<int, 8> codes{};
    codes.fill(255);
    codes[3] = 128 - 9;  // trim -9 mV, threshold +1 mV: decides 0
    receive_bits(calibration, 4, true, 16, codes);
    auto bits = receive_bits(calibration, 4, true, 16, codes);
    check(bits[1] == 0 && bits[5] == 0, "slicer 3 below its offset decides 0");
    codes[3] = 128 - 11;  // threshold -1 mV: decides 1
    receive_bits(calibration, 1, true, 16, codes);
    bits = receive_bits(calibration, 1, true, 16, codes);
    check(bits[1] == 0, "a code change waits for the setting latency");
    bits = receive_bits(calibration, 2, true, 16, codes);
    check(bits[9] == 1 && bits[13] == 1, "slicer 3 past its offset decides 1");
    check(bits[0] == 0 && bits[2] == 0, "slicers at code 255 decide 0");

    // trim gain knob doubles the shift of a code
    gisdq::Receiver gained(parameters, 1);
    gained.override_parameter("slicer_offset_mv_3", 10.0);
    gained.override_parameter("trim_gain_3", 2.0);
    codes[3] = 128 - 6;  // trim -12 mV with gain 2
    receive_bits(gained, 4, true, 16, codes);
    bits = receive_bits(gained, 1, true, 16, codes);
    check(bits[1] == 1 && bits[5] == 1, "trim gain 2 doubles the trim");

    // garbled and missing files
    bool refused = false;
    try {
      gisdq::Parameters::load(write_parameters(folder, "extra_value = 1 x\n"));
    } catch (const std::runtime_error&) {
      refused = true;
    }
    check(refused, "a garbled line is refused");
    refused = false;
    try {
      gisdq::Parameters::load(folder + "/no_such.params");
    } catch (const std::runtime_error&) {
      refused = true;
    }
    check(refused, "a missing file is refused");
  } catch (const std::exception& error) {
    std::printf("FAIL unexpected error: %s\n", error.what());
    ++failures;
  }
  std::printf("model_test: %d failures\n", failures);
  return failures == 0 ? 0 : 1;
}
