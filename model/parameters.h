// =============================================================================
// parameters.h  named parameters of the receiver model
// =============================================================================
//
// A parameter file holds one `name = value` line each, where a value is a
// number, a space-separated list of numbers, or one word; `#` starts a
// comment. benches/model_parameters.py writes it from block simulations at
// one corner. The names the model reads are:
//
//   corner                    corner name (word)
//   vdd, vddq                 core and I/O supply (V)
//   unit_interval_s           one UI (s)
//   pulse_step_s              grid step of pulse_response_mv and dip_response (s)
//   pulse_response_mv         differential CTLE output for one UI of a 1 among 0s,
//                             from the bit's launch at the DRAM driver (mV a step)
//   pulse_baseline_mv         CTLE output with every bit 0 (mV)
//   vref_code_reference       rx_vref code of the pulse run
//   vref_output_mv_per_code   CTLE output mid-level shift a Vref code (mV)
//   dip_start_s               first dip_response sample from the sampling edge (s)
//   dip_response              CTLE output dip after a T/H reconnects, as a
//                             fraction of the output at the sampling edge
//   trim_bit_mv_0..7          threshold shift of each trim bit at the CTLE output (mV)
//   slicer_offset_mv_0..7     lumped input-referred offset of each slicer (mV)
//   noise_mv_rms              random noise at the sample (mV rms)
//   jitter_ui_rms             random jitter of the sampling instant (UI rms)
//   sst_pullup_ohm            tx_sst pull-up resistance at vddq/2
//   sst_pulldown_ohm          tx_sst pull-down resistance at vddq/2
//
// The AMI library reads the CTLE transfer from pad to differential output,
//
//   H(s) = ctle_gain * exp(-s ctle_delay_s) * (1 + s / wz) / ((1 + s / wp1) (1 + s / wp2))
//
// with wz, wp1 and wp2 given in Hz:
//
//   ctle_gain                 DC gain
//   ctle_zero_hz              zero (Hz)
//   ctle_pole1_hz, ctle_pole2_hz  poles, lower first (Hz)
//   ctle_delay_s              delay (s)
//
// Case knobs, set on top of a file (Receiver::override_parameter):
//
//   trim_gain_<i>             scale of slicer i's trim transfer (1 as measured)
//   vref_error_mv             added to the mid-level's error against Vref (mV)
//   h1_mv                     first post-cursor at the sampling instant, as
//                             half the pulse response one UI after it (mV)
//   ctle_sign                 +1 as built, -1 with the CTLE outputs exchanged
//
// The file also carries figures of the characterisation that the model does
// not read:
//
//   pulse_fit_residual_mv     largest misfit of the pulse fit (mV)
//   pad_pulse_response_mv     pad voltage for one UI of a 1 among 0s, on the grid
//                             of pulse_response_mv (mV a step)
//   pad_pulse_baseline_mv     pad voltage with every bit 0 (mV)
//   pad_pulse_fit_residual_mv largest misfit of the pad pulse fit (mV)
//   ctle_fit_residual_mv      largest misfit of the CTLE transfer on the pulse (mV)
//   ctle_fit_residual_late_mv largest misfit of the CTLE transfer after the
//                             first two UIs of the pulse (mV)
//   level_low_mv, level_high_mv  settled CTLE output at each data level (mV)
//   ctle_common_mode_v        CTLE output common mode (V)
//   vref_low_v, vref_step_mv  rx_vref output at code 0 (V) and its step (mV)
//   dip_fraction              largest value of dip_response
//   dip_time_constant_s       recovery of the dip to 1/e of its largest value (s)
//   trim_code_0_mv            threshold at code 0 against code 128 (mV)
//   trim_code_255_mv          threshold at code 255 against code 128 (mV)
//   trim_centre_mv            threshold at code 128 of the T/H and slicer (mV)
//   trim_decisions            slicer decisions of the trim search
//   cpu_seconds, cpu_seconds_<step>  CPU time of the characterisation (s)

#ifndef GISDQ_MODEL_PARAMETERS_H
#define GISDQ_MODEL_PARAMETERS_H

#include <map>
#include <string>
#include <vector>

namespace gisdq {

class Parameters {
 public:
  // Reads a parameter file; throws std::runtime_error naming the line at fault.
  static Parameters load(const std::string& path);

  // Reads the text of a parameter file; `source` names it in messages.
  static Parameters parse(const std::string& content, const std::string& source);

  // Whether a name is present, as a number, list or word.
  bool has(const std::string& name) const;

  // A single number; throws on a missing name, a list or a word.
  double value(const std::string& name) const;

  // A number if present, else the given default.
  double value_or(const std::string& name, double fallback) const;

  // A list of one or more numbers; throws on a missing name or a word.
  const std::vector<double>& values(const std::string& name) const;

  // A word such as the corner name; throws on a missing name.
  std::string text(const std::string& name) const;

  // Sets or replaces a single number.
  void set(const std::string& name, double value);

  // File the parameters came from, for messages.
  const std::string& source() const { return source_; }

 private:
  std::map<std::string, std::vector<double>> numbers_;  // numeric values by name
  std::map<std::string, std::string> words_;            // word values by name
  std::string source_ = "parameters";                   // file name for messages
};

// Reads a whole field as one finite number, refusing trailing text, an
// overflow and inf or nan; the parameter file and the AMI string share it.
bool parse_number(const std::string& field, double& number);

}  // namespace gisdq

#endif  // GISDQ_MODEL_PARAMETERS_H
