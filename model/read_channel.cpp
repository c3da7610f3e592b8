// =============================================================================
// read_channel.cpp  read channel to the CTLE output, T/H dip
// =============================================================================

#include "read_channel.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "prbs.h"

namespace gisdq {

namespace {

double interpolate(const std::vector<double>& samples, double position) {
  const double last = static_cast<double>(samples.size() - 1);
  if (position < 0.0 || position > last) return 0.0;
  const auto index = static_cast<std::size_t>(position);
  if (index + 1 == samples.size()) return samples.back();
  const double fraction = position - static_cast<double>(index);
  return samples[index] + fraction * (samples[index + 1] - samples[index]);
}

}  // namespace

ReadChannel::ReadChannel(const Parameters& parameters)
    : unit_interval_(parameters.value("unit_interval_s")),
      step_(parameters.value("pulse_step_s")),
      pulse_(parameters.values("pulse_response_mv")),
      baseline_(parameters.value("pulse_baseline_mv")),
      vref_reference_(static_cast<int>(parameters.value("vref_code_reference"))),
      vref_per_code_(parameters.value("vref_output_mv_per_code")),
      vref_error_(parameters.value_or("vref_error_mv", 0.0)),
      sign_(parameters.value_or("ctle_sign", 1.0)),
      dip_start_(parameters.value("dip_start_s")),
      dip_(parameters.values("dip_response")) {
  const std::string& source = parameters.source();
  if (!(unit_interval_ > 0.0) || !(step_ > 0.0))
    throw std::runtime_error(source + ": unit_interval_s and pulse_step_s must be positive");
  const double points = unit_interval_ / step_;
  grid_points_ = static_cast<int>(std::lround(points));
  if (grid_points_ < 8 || std::abs(points - grid_points_) > 1e-3)
    throw std::runtime_error(source + ": pulse_step_s must divide the UI into 8 or more steps");
  step_ = unit_interval_ / grid_points_;
  if (pulse_.size() % grid_points_ != 0 || pulse_.size() < static_cast<std::size_t>(2 * grid_points_))
    throw std::runtime_error(source + ": pulse_response_mv must hold whole UIs, two or more");
  cursors_ = static_cast<int>(pulse_.size()) / grid_points_;
  if (sign_ != 1.0 && sign_ != -1.0) throw std::runtime_error(source + ": ctle_sign must be +1 or -1");
  if (dip_start_ > 0.0) throw std::runtime_error(source + ": dip_start_s must not be positive");

  sample_delay_ = find_sample_index(pulse_, grid_points_) * step_;

  // h1 knob: a triangle one UI each side of the post-cursor moves it alone
  // and leaves every other cursor at the sampling phase as measured.
  if (parameters.has("h1_mv")) {
    const double centre = (sample_delay_ + unit_interval_) / step_;
    const double change = 2.0 * parameters.value("h1_mv") - pulse(sample_delay_ + unit_interval_);
    for (std::size_t m = 0; m < pulse_.size(); ++m) {
      const double distance = std::abs(static_cast<double>(m) - centre) / grid_points_;
      if (distance < 1.0) pulse_[m] += change * (1.0 - distance);
    }
  }
}

double ReadChannel::pulse(double time) const { return interpolate(pulse_, time / step_); }

double ReadChannel::data(const std::uint8_t* bits, int count, double delay) const {
  double sum = 0.0;
  const int span = std::min(count, cursors_ + 1);
  for (int k = 0; k < span; ++k)
    if (bits[k]) sum += pulse(delay + k * unit_interval_);
  return sum;
}

double ReadChannel::offset(int vref_code) const {
  return baseline_ + (vref_code - vref_reference_) * vref_per_code_ + vref_error_;
}

double ReadChannel::dip(double time) const { return interpolate(dip_, (time - dip_start_) / step_); }

double ReadChannel::dip_end() const { return dip_start_ + (dip_.size() - 1) * step_; }

double ReadChannel::h1() const { return pulse(sample_delay_ + unit_interval_) / 2.0; }

double ReadChannel::main_cursor() const { return pulse(sample_delay_); }

long find_sample_index(const std::vector<double>& pulse, long samples_per_ui) {
  const auto bits = Prbs7::period();
  const int period = Prbs7::kPeriod;
  const long size = static_cast<long>(pulse.size());
  const long n = samples_per_ui;
  double best_opening = -std::numeric_limits<double>::infinity();
  long best_index = 0;
  std::vector<double> samples(period);

  long peak = 0;
  for (long i = 0; i < size; ++i)
    if (std::abs(pulse[i]) > std::abs(pulse[peak])) peak = i;
  const long start = std::max(0L, peak - 2 * n);
  const long stop = std::min(size, peak + 2 * n + 1);
  for (long index = start; index < stop; ++index) {
    // every bit of one period at this delay from its launch, all cursors
    std::fill(samples.begin(), samples.end(), 0.0);
    for (long k = -(index / n); index + k * n < size; ++k) {
      const double cursor = pulse[index + k * n];
      for (int bit = 0; bit < period; ++bit)
        if (bits[((bit - k) % period + period) % period]) samples[bit] += cursor;
    }

    // conditioned opening
    double lowest_one[2] = {std::numeric_limits<double>::infinity(),
                            std::numeric_limits<double>::infinity()};
    double highest_zero[2] = {-std::numeric_limits<double>::infinity(),
                              -std::numeric_limits<double>::infinity()};
    for (int bit = 0; bit < period; ++bit) {
      const int previous = bits[(bit - 1 + period) % period];
      if (bits[bit]) lowest_one[previous] = std::min(lowest_one[previous], samples[bit]);
      else highest_zero[previous] = std::max(highest_zero[previous], samples[bit]);
    }
    const double opening = std::min(lowest_one[0] - highest_zero[0], lowest_one[1] - highest_zero[1]);
    if (opening > best_opening) {
      best_opening = opening;
      best_index = index;
    }
  }
  return best_index;
}

}  // namespace gisdq
