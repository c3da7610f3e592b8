// =============================================================================
// gisdq_rx.cpp  AMI model of the gisdq read receiver
// =============================================================================

#include "gisdq_rx.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "embedded_parameters.h"
#include "slicer.h"

namespace gisdq::ami {

namespace {

constexpr double kMillivolt = 1e-3;

std::string picoseconds(double seconds) {
  std::ostringstream text;
  text.precision(6);
  text << seconds * 1e12 << " ps";
  return text.str();
}

}  // namespace

// -----------------------------------------------------------------------------
// AMI_Init
// -----------------------------------------------------------------------------

Parameters GisdqRx::load_parameters() const {
  const std::string& file = settings().text("parameter_file");
  if (!file.empty()) return Parameters::load(file);
  const std::string& corner = settings().text("corner");
  const char* text = embedded_parameters(corner);
  if (text == nullptr) throw AmiError("no embedded parameter set for corner " + corner);
  return Parameters::parse(text, "embedded " + corner + " set");
}

void GisdqRx::initialise(double* impulse_matrix, long row_size, long aggressors) {
  parameters_ = std::make_unique<Parameters>(load_parameters());
  channel_ = std::make_unique<ReadChannel>(*parameters_);

  // bit time and sample interval
  const double ui = bit_time();
  const double step = sample_interval();
  if (std::abs(ui - channel_->unit_interval()) > kBitTimeTolerance * channel_->unit_interval())
    throw AmiError("bit time " + picoseconds(ui) + " differs from the receiver's UI of " +
                   picoseconds(channel_->unit_interval()));
  const double ratio = ui / step;
  samples_per_ui_ = std::lround(ratio);
  if (samples_per_ui_ < kMinimumSamples || std::abs(ratio - samples_per_ui_) > 1e-6 * ratio)
    throw AmiError("sample interval " + picoseconds(step) + " must divide the bit time into " +
                   std::to_string(kMinimumSamples) + " or more whole samples");
  if (row_size < 2 * samples_per_ui_)
    throw AmiError("impulse response of " + std::to_string(row_size) +
                   " samples is shorter than two UIs");

  // equalised pulse of the victim and its sampling instant
  const auto row = [&](long r) {
    return std::vector<double>(impulse_matrix + r * row_size, impulse_matrix + (r + 1) * row_size);
  };
  std::vector<double> pulse = pulse_of(row(0));
  sample_index_ = find_sample_index(pulse, samples_per_ui_);
  std::vector<double> held;
  pulse = dipped(pulse, held);

  // thresholds of the speculating pair
  if (settings().text("h1_source") == "impulse") {
    // held[j] belongs to the edge j UIs after the first, which comes within one UI
    const auto after = static_cast<std::size_t>(sample_index_ / samples_per_ui_ + 1);
    if (after >= held.size())
      throw AmiError("impulse response of " + std::to_string(row_size) +
                     " samples ends before one UI after the sampling instant at sample " +
                     std::to_string(sample_index_) + ", so h1 cannot be taken from it");
    threshold_one_ = held[after] / 2;
    threshold_zero_ = -held[after] / 2;
  } else {
    // Code -128 asks the sn slicer for code 256, which the logic holds at 255.
    const int code = settings().integer("h1_code");
    const Slicer slicer(*parameters_, 0);
    threshold_one_ = slicer.trim(std::clamp(Slicer::kCentre + code, 0, 255)) * kMillivolt;
    threshold_zero_ = slicer.trim(std::clamp(Slicer::kCentre - code, 0, 255)) * kMillivolt;
  }

  // unrolled DFE on the post-cursor at the decision
  const long first = std::min<long>(sample_index_ + samples_per_ui_ / 2, row_size);
  const long last = std::min<long>(first + samples_per_ui_, row_size);
  for (long i = first; i < last; ++i) pulse[i] -= threshold_one_ - threshold_zero_;
  const auto victim = impulse_of(pulse);
  std::copy(victim.begin(), victim.end(), impulse_matrix);

  // aggressors through the CTLE and the dips alone
  for (long r = 1; r <= aggressors; ++r) {
    std::vector<double> aggressor_held;
    const auto equalised = impulse_of(dipped(pulse_of(row(r)), aggressor_held));
    std::copy(equalised.begin(), equalised.end(), impulse_matrix + r * row_size);
  }

  // mid-level output at the Vref code
  const auto& response = parameters_->values("pulse_response_mv");
  double step_level = 0.0;
  for (double value : response) step_level += value;
  step_level /= channel_->grid_points();
  offset_ = channel_->sign() *
            (channel_->offset(settings().integer("vref_code")) + step_level / 2) * kMillivolt;

  // AMI_GetWave state
  const double dip_start = parameters_->value("dip_start_s");
  const long lead = static_cast<long>(std::ceil(-dip_start / ui));
  latency_ = samples_per_ui_ * std::max(1L, lead);
  ctle_ = std::make_unique<CtleTransfer>(*parameters_, step);
  next_sample_ = 0;
  history_start_ = 0;
  history_.clear();
  edges_.clear();
  next_edge_ = 0;
  edges_reported_ = 0;
  previous_decision_ = false;

  report("sample_delay_s", sample_index_ * step);
  report("h1_mv", (threshold_one_ - threshold_zero_) / 2 / kMillivolt);
}

std::vector<double> GisdqRx::pulse_of(const std::vector<double>& impulse) const {
  // CTLE, then one UI of the unit step
  CtleTransfer ctle(*parameters_, sample_interval());
  std::vector<double> equalised(impulse.size());
  for (std::size_t i = 0; i < impulse.size(); ++i) equalised[i] = ctle.step(impulse[i]);
  std::vector<double> pulse(impulse.size());
  double sum = 0.0;
  for (std::size_t i = 0; i < impulse.size(); ++i) {
    sum += equalised[i];
    if (i >= static_cast<std::size_t>(samples_per_ui_)) sum -= equalised[i - samples_per_ui_];
    pulse[i] = sum * sample_interval();
  }
  return pulse;
}

std::vector<double> GisdqRx::impulse_of(const std::vector<double>& pulse) const {
  // step as a running sum of pulses one UI apart, impulse as its derivative
  std::vector<double> step(pulse.size());
  std::vector<double> impulse(pulse.size());
  for (std::size_t i = 0; i < pulse.size(); ++i) {
    step[i] = pulse[i] + (i >= static_cast<std::size_t>(samples_per_ui_) ? step[i - samples_per_ui_] : 0.0);
    impulse[i] = (step[i] - (i > 0 ? step[i - 1] : 0.0)) / sample_interval();
  }
  return impulse;
}

double GisdqRx::dip(long long samples) const {
  return channel_->dip(static_cast<double>(samples) * sample_interval());
}

std::vector<double> GisdqRx::dipped(const std::vector<double>& pulse, std::vector<double>& held) const {
  // Each edge holds the pulse less the dips of the earlier edges, and its
  // own dip then acts from dip_start_s on.
  const long size = static_cast<long>(pulse.size());
  const long first = sample_index_ % samples_per_ui_;
  const long before = static_cast<long>(std::floor(parameters_->value("dip_start_s") / sample_interval()));
  const long after = static_cast<long>(std::ceil(channel_->dip_end() / sample_interval()));
  std::vector<double> output = pulse;
  held.clear();
  for (long edge = first; edge < size; edge += samples_per_ui_) {
    double value = pulse[edge];
    for (std::size_t j = 0; j < held.size(); ++j)
      value -= held[j] * dip(edge - (first + static_cast<long>(j) * samples_per_ui_));
    held.push_back(value);
    for (long i = std::max(0L, edge + before); i <= std::min(size - 1, edge + after); ++i)
      output[i] -= value * dip(i - edge);
  }
  return output;
}

// -----------------------------------------------------------------------------
// AMI_GetWave
// -----------------------------------------------------------------------------

void GisdqRx::process(double* wave, long wave_size, double* clock_times) {
  const long n = samples_per_ui_;
  const long first_edge = sample_index_ % n;
  const long reach = std::max(n, static_cast<long>(std::ceil(channel_->dip_end() / sample_interval())));
  auto edge_index = [&](long long count) { return first_edge + count * n; };

  for (long i = 0; i < wave_size; ++i, ++next_sample_) {
    const long long sample = next_sample_;
    history_.push_back(ctle_->step(wave[i]) + offset_);

    // sampling edges up to this sample
    while (edge_index(next_edge_) <= sample) {
      const long long index = edge_index(next_edge_);
      double held = history_[index - history_start_];
      for (const auto& edge : edges_) held -= edge.held * dip(index - edge.index);
      const double threshold = previous_decision_ ? threshold_one_ : threshold_zero_;
      edges_.push_back({index, held, threshold});
      previous_decision_ = held > threshold;
      ++next_edge_;
    }

    // output one latency back, less the threshold of its UI
    const long long output = sample - latency_;
    double value = offset_ - threshold_zero_;
    if (output >= 0) {
      value = history_[output - history_start_];
      for (const auto& edge : edges_) value -= edge.held * dip(output - edge.index);
      const long long from_first = output - first_edge + n / 2;
      double threshold = threshold_zero_;
      if (from_first >= 0) {
        const long long position = from_first / n - (edges_.front().index - first_edge) / n;
        if (position < 0 || position >= static_cast<long long>(edges_.size()))
          throw AmiError("sampling edge of an output sample was dropped");
        threshold = edges_[position].threshold;
      }
      value -= threshold;
    }
    wave[i] = value;

    // keep what later samples need
    while (history_start_ <= output) {
      history_.pop_front();
      ++history_start_;
    }
    while (edges_.size() > 1 && edges_.front().index < output - reach - 1) edges_.pop_front();
  }

  // clock times half a UI before the sampling instants in this block
  long written = 0;
  const long long last = next_sample_ - 1;
  while (edge_index(edges_reported_) + latency_ <= last) {
    clock_times[written++] = (edge_index(edges_reported_) + latency_) * sample_interval() - bit_time() / 2;
    ++edges_reported_;
  }
  clock_times[written] = -1.0;
}

}  // namespace gisdq::ami
