// =============================================================================
// eye_diagram.h  read eye and bathtub over the PRBS7 period
// =============================================================================
//
// The eye is taken at the CTLE output as measure/eye.py read_eye takes it
// from a transient: 65 phases across one UI about the sampling instant, and
// at each phase, for previous bit p, the lowest 1 minus the highest 0 among
// the bits that follow p; the conditioned opening is the smaller of the two.
// Its height is the largest opening in the window, its width the span of
// positive opening around that phase, with zero crossings interpolated.

#ifndef GISDQ_MODEL_EYE_DIAGRAM_H
#define GISDQ_MODEL_EYE_DIAGRAM_H

#include <cstdint>
#include <vector>

#include "read_channel.h"

namespace gisdq {

struct EyeOpening {
  double height_mv = 0.0;              // largest opening (negative when closed)
  double centre_ui = 0.0;              // phase of the largest opening
  double width_ui = 0.0;               // span of positive opening around it
  std::vector<double> phases_ui;       // phases of the window
  std::vector<double> opening_mv;      // opening at each phase
};

struct Bathtub {
  std::vector<double> phases_ui;       // sampling phase from the eye's instant
  std::vector<double> log10_ber;       // decimal log of the bit error rate
  double margin_ui = 0.0;              // span at or below the target rate
};

// Largest opening and its width over a profile, as measure/eye.py _eye.
EyeOpening eye_of(const std::vector<double>& phases_ui, const std::vector<double>& opening_mv);

class EyeDiagram {
 public:
  static constexpr int kWindowPoints = 64;   // phase steps across the window

  // Noiseless outputs of every bit of one PRBS7 period, reconnect dips
  // included, at an rx_vref code.
  EyeDiagram(const ReadChannel& channel, int vref_code);

  EyeOpening conditioned() const;
  EyeOpening unconditioned() const;

  // Bit error rate against sampling phase with Gaussian noise (mV rms) and
  // jitter (UI rms); each slicer's threshold sits mid-way in its conditioned
  // eye at the centre. The margin is the span around the centre at or below
  // `target`.
  Bathtub bathtub(double noise_mv, double jitter_ui, double target) const;

 private:
  double output(int bit, double phase_ui) const;

  int grid_points_;                              // phase steps a UI of the stored outputs
  std::vector<std::uint8_t> bits_;               // one PRBS7 period
  std::vector<std::vector<double>> outputs_;     // [bit][phase], phases -1..+1 UI
};

}  // namespace gisdq

#endif  // GISDQ_MODEL_EYE_DIAGRAM_H
