// =============================================================================
// receiver.h  quarter-rate receiver with unrolled one-tap DFE
// =============================================================================
//
// The DRAM side sends PRBS7 from its fixed seed without pause. Each call of
// receive() is one clk2 cycle: eight UIs through the read channel, the T/H
// of their phase, both speculating slicers and the select mux. Only the
// muxed decisions leave, as from the transistors. Codes, the Vref code and
// cal take effect kSettingLatency calls after they are given.

#ifndef GISDQ_MODEL_RECEIVER_H
#define GISDQ_MODEL_RECEIVER_H

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "parameters.h"
#include "prbs.h"
#include "read_channel.h"
#include "slicer.h"

namespace gisdq {

class Receiver {
 public:
  static constexpr int kPhases = 4;           // T/H phases
  static constexpr int kSlicers = 8;          // two slicers a phase, index 2k + s
  static constexpr int kGroup = 8;            // UIs a clk2 cycle
  static constexpr int kSettingLatency = 2;   // clk2 cycles from a code change to its use

  Receiver(const Parameters& parameters, std::uint64_t seed);

  // Sets a case knob or parameter on top of the file and rebuilds the model.
  void override_parameter(const std::string& name, double value);

  // One clk2 cycle. codes[i] is the applied trim code of slicer i (0..255).
  // Bit j of the result is the decision of UI j of the group, bit 0 earliest,
  // sampled by phase j mod 4.
  std::uint8_t receive(bool cal, int vref_code, const std::array<int, 8>& codes);

  // Sampled CTLE output of the latest UI without noise (mV), zero under cal.
  double last_sample() const { return samples_.front(); }

 private:
  struct Setting {
    bool cal;                       // CTLE inputs tied to Vref
    int vref_code;                  // rx_vref code
    std::array<int, kSlicers> codes;  // applied trim codes
  };

  void configure();
  double sample(const Setting& setting);

  Parameters parameters_;                  // file values with knobs applied
  std::unique_ptr<ReadChannel> channel_;   // channel, CTLE and dip
  std::vector<Slicer> slicers_;            // slicer thresholds by index
  double noise_;                           // noise at the sample (mV rms)
  double jitter_;                          // sampling jitter (s rms)
  Prbs7 source_;                           // DRAM data
  std::vector<std::uint8_t> history_;      // recent bits, newest first
  std::deque<double> samples_;             // recent sampled outputs, newest first
  std::deque<Setting> pipeline_;           // settings on their way to the slicers
  bool previous_decision_ = false;         // muxed decision of the latest UI
  std::mt19937_64 random_;                 // noise and jitter source
  std::normal_distribution<double> gauss_{0.0, 1.0};  // unit Gaussian
};

}  // namespace gisdq

#endif  // GISDQ_MODEL_RECEIVER_H
