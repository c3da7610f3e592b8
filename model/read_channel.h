// =============================================================================
// read_channel.h  read channel to the CTLE output, T/H dip
// =============================================================================
//
// The channel is the pulse response at the CTLE output that
// benches/model_parameters.py fits to a transistor PRBS7 run of DRAM driver,
// channel, pad, termination and CTLE with four T/H loads. A fitted response
// agreed better with the transistor eye than the single-bit response or the
// RLGC constants of benches/parts/channel.sp would, because the CTLE compresses a long
// run of equal bits more than a lone bit, and a fit over PRBS7 weighs both as
// the data does. The output for bit history b is
//
//   y(t) = ctle_sign * (baseline + vref shift + vref_error + sum_k b[k] p(t + k UI))
//
// and each sampling edge, where a T/H reconnects its shorted hold pair, pulls
// y toward zero by dip(t - edge) times the value sampled at that edge.

#ifndef GISDQ_MODEL_READ_CHANNEL_H
#define GISDQ_MODEL_READ_CHANNEL_H

#include <cstdint>
#include <vector>

#include "parameters.h"

namespace gisdq {

class ReadChannel {
 public:
  // Reads the channel from the parameters, knobs h1_mv, ctle_sign and
  // vref_error_mv included; throws std::runtime_error on a missing or bad value.
  explicit ReadChannel(const Parameters& parameters);

  // One UI (s).
  double unit_interval() const { return unit_interval_; }

  // Pulse response samples a UI.
  int grid_points() const { return grid_points_; }

  // Whole UIs the pulse response spans.
  int cursors() const { return cursors_; }

  // Pulse response (mV) at a time after the bit's launch; zero outside it.
  double pulse(double time) const;

  // Delay from a bit's launch to its sampling instant (s), found by
  // find_sample_index on the pulse response before any knob.
  double sample_delay() const { return sample_delay_; }

  // Data part of the output (mV) at `delay` after the launch of bit 0, for
  // bits[k] launched k UIs before it (bits[0] the current bit).
  double data(const std::uint8_t* bits, int count, double delay) const;

  // Output offset with every bit 0 (mV) at an rx_vref code, before ctle_sign.
  double offset(int vref_code) const;

  // +1 as built, -1 with the CTLE outputs exchanged.
  double sign() const { return sign_; }

  // Dip as a fraction of the sampled output, at a time from the sampling edge.
  double dip(double time) const;

  // Latest time after a sampling edge at which the dip is not zero (s).
  double dip_end() const;

  // First post-cursor at the sampling instant as the slicers see it (mV),
  // half the pulse response one UI after the sample.
  double h1() const;

  // Pulse response at the sampling instant (mV).
  double main_cursor() const;

 private:
  double unit_interval_;                 // UI (s)
  double step_;                          // pulse and dip grid step (s)
  int grid_points_;                      // grid steps a UI
  int cursors_;                          // UIs spanned by the pulse response
  std::vector<double> pulse_;            // pulse response (mV a step)
  double baseline_;                      // output with every bit 0 (mV)
  int vref_reference_;                   // rx_vref code of the pulse run
  double vref_per_code_;                 // mid-level shift a Vref code (mV)
  double vref_error_;                    // added mid-level error (mV)
  double sign_;                          // CTLE output polarity
  double dip_start_;                     // time of the first dip sample (s)
  std::vector<double> dip_;              // dip fraction a step
  double sample_delay_;                  // launch to sampling instant (s)
};

// Sampling instant of a pulse response given on a grid of samples_per_ui
// steps a UI, as a grid index from the bit's launch: the delay of the widest
// opening of the eye conditioned on the previous bit, over one PRBS7 period
// with every cursor counted, pre-cursors included. The search keeps within
// two UIs of the pulse's peak, so that a long pulse costs time in proportion
// to its length. The model and the AMI library both take their instant here.
long find_sample_index(const std::vector<double>& pulse, long samples_per_ui);

}  // namespace gisdq

#endif  // GISDQ_MODEL_READ_CHANNEL_H
