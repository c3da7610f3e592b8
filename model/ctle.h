// =============================================================================
// ctle.h  CTLE transfer from pad to differential output
// =============================================================================
//
// H(s) = gain * exp(-s delay) * (1 + s / wz) / ((1 + s / wp1) (1 + s / wp2)),
// fitted by benches/model_parameters.py to the pad and CTLE pulse responses
// of one transistor run. A waveform sampled at a fixed interval passes a
// delay (linear interpolation), a zero-pole section and a low pass, each
// exact for an input linear between samples, as measure/model_fit.py
// ctle_transfer computes it. The filter starts at rest with zero input.

#ifndef GISDQ_MODEL_CTLE_H
#define GISDQ_MODEL_CTLE_H

#include <deque>

#include "parameters.h"

namespace gisdq {

class CtleTransfer {
 public:
  // Reads ctle_gain, ctle_zero_hz, ctle_pole1_hz, ctle_pole2_hz and
  // ctle_delay_s; throws std::runtime_error on a missing or bad value.
  CtleTransfer(const Parameters& parameters, double sample_interval);

  // Output for the next input sample, in the units of the input.
  double step(double input);

  // Back to rest with zero input.
  void reset();

 private:
  // First-order low pass of unit DC gain for an input linear between samples.
  struct LowPass {
    double decay = 0.0;        // exp(-w T)
    double spread = 0.0;       // (1 - decay) / (w T)
    double input = 0.0;        // previous input
    double output = 0.0;       // previous output
    double step(double value);
  };

  double gain_;                // DC gain
  double ratio_;               // wp1 / wz, the zero-pole section's high-frequency gain
  double delay_samples_;       // delay in sample intervals
  LowPass zero_pole_section_;  // pole wp1 of the zero-pole section
  LowPass output_pole_;        // pole wp2
  std::deque<double> history_; // recent inputs, newest last, for the delay
};

}  // namespace gisdq

#endif  // GISDQ_MODEL_CTLE_H
