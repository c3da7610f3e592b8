// =============================================================================
// receiver.cpp  quarter-rate receiver with unrolled one-tap DFE
// =============================================================================

#include "receiver.h"

#include <cmath>
#include <stdexcept>

namespace gisdq {

Receiver::Receiver(const Parameters& parameters, std::uint64_t seed)
    : parameters_(parameters), random_(seed) {
  configure();
}

void Receiver::override_parameter(const std::string& name, double value) {
  parameters_.set(name, value);
  configure();
}

void Receiver::configure() {
  channel_ = std::make_unique<ReadChannel>(parameters_);
  slicers_.clear();
  for (int i = 0; i < kSlicers; ++i) slicers_.emplace_back(parameters_, i);
  noise_ = parameters_.value("noise_mv_rms");
  jitter_ = parameters_.value("jitter_ui_rms") * channel_->unit_interval();
  if (noise_ < 0.0 || jitter_ < 0.0)
    throw std::runtime_error(parameters_.source() + ": noise and jitter must not be negative");
  history_.resize(channel_->cursors() + 2, 0);

  // dips reach this many sampling edges back
  const double edges = std::ceil(channel_->dip_end() / channel_->unit_interval());
  samples_.resize(static_cast<std::size_t>(edges) + 1, 0.0);
}

double Receiver::sample(const Setting& setting) {
  if (setting.cal) return 0.0;

  // The bit sampled now was launched several UIs before the newest one, so
  // the delay is counted from the newest launch and later bits add their
  // pre-cursors.
  const double ui = channel_->unit_interval();
  const double since_newest = std::fmod(channel_->sample_delay(), ui);
  const double delay = since_newest + jitter_ * gauss_(random_);
  double value = channel_->sign() *
                 (channel_->offset(setting.vref_code) +
                  channel_->data(history_.data(), static_cast<int>(history_.size()), delay));

  // reconnect dips of the earlier sampling edges
  for (std::size_t j = 0; j < samples_.size(); ++j)
    value -= samples_[j] * channel_->dip((j + 1) * ui);
  return value;
}

std::uint8_t Receiver::receive(bool cal, int vref_code, const std::array<int, 8>& codes) {
  if (vref_code < 0 || vref_code > 31) throw std::runtime_error("Vref code outside 0..31");
  for (int code : codes)
    if (code < 0 || code > 255) throw std::runtime_error("trim code outside 0..255");

  // settings pipeline
  const Setting given{cal, vref_code, codes};
  if (pipeline_.empty()) pipeline_.assign(kSettingLatency, given);
  pipeline_.push_back(given);
  const Setting setting = pipeline_.front();
  pipeline_.pop_front();

  std::uint8_t decisions = 0;
  for (int j = 0; j < kGroup; ++j) {
    history_.pop_back();
    history_.insert(history_.begin(), source_.next());

    const double output = sample(setting);
    samples_.pop_back();
    samples_.push_front(output);
    const double value = output + noise_ * gauss_(random_);

    // speculating pair of phase j mod 4 and its select mux
    const int phase = j % kPhases;
    const int selected = previous_decision_ ? 2 * phase : 2 * phase + 1;
    const bool decision = value > slicers_[selected].threshold(setting.codes[selected]);
    if (decision) decisions |= static_cast<std::uint8_t>(1u << j);
    previous_decision_ = decision;
  }
  return decisions;
}

}  // namespace gisdq
