// =============================================================================
// slicer.h  speculating slicer with offset-binary trim
// =============================================================================

#ifndef GISDQ_MODEL_SLICER_H
#define GISDQ_MODEL_SLICER_H

#include <array>
#include <string>

#include "parameters.h"

namespace gisdq {

// Threshold of one slicer at the CTLE output: its lumped offset plus its
// trim, where a set bit b moves the threshold by trim_bit_mv_b and code 128
// is no trim. The trim is kept linear in its bits, although at code 255 the
// bits together shift the threshold 8-10 % more than their weights add up to.
// The lane turns its transistor trip codes into offsets through
// the same linear transfer, so offset codes trained on the model return to
// those trip codes.
class Slicer {
 public:
  static constexpr int kBits = 8;        // trim code width
  static constexpr int kCentre = 128;    // code of no trim

  Slicer(const Parameters& parameters, int index)
      : offset_(parameters.value("slicer_offset_mv_" + std::to_string(index))),
        gain_(parameters.value_or("trim_gain_" + std::to_string(index), 1.0)) {
    for (int b = 0; b < kBits; ++b)
      weights_[b] = parameters.value("trim_bit_mv_" + std::to_string(b));
  }

  // Trim alone (mV) at a code, zero at code 128.
  double trim(int code) const {
    double shift = 0.0;
    for (int b = 0; b < kBits; ++b)
      shift += weights_[b] * (((code >> b) & 1) - ((kCentre >> b) & 1));
    return gain_ * shift;
  }

  // Threshold (mV at the CTLE output) at an applied code.
  double threshold(int code) const { return offset_ + trim(code); }

 private:
  double offset_;                      // lumped input-referred offset (mV)
  double gain_;                        // trim gain knob
  std::array<double, kBits> weights_;  // threshold shift of each bit (mV)
};

}  // namespace gisdq

#endif  // GISDQ_MODEL_SLICER_H
