// =============================================================================
// eye_diagram.cpp  read eye and bathtub over the PRBS7 period
// =============================================================================

#include "eye_diagram.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "prbs.h"

namespace gisdq {

namespace {

constexpr double kInfinity = std::numeric_limits<double>::infinity();
constexpr int kPasses = 3;                 // passes that settle the cyclic dip recursion
constexpr int kBathtubSteps = 256;         // bathtub phase steps across one UI
constexpr int kJitterPoints = 49;          // jitter quadrature points
constexpr double kJitterSpan = 6.0;        // quadrature reach in jitter sigmas
constexpr double kLogFloor = -300.0;       // log10 of a rate below double range

double gaussian_tail(double distance, double sigma) {
  if (sigma <= 0.0) return distance > 0.0 ? 0.0 : (distance < 0.0 ? 1.0 : 0.5);
  return 0.5 * std::erfc(distance / (sigma * std::sqrt(2.0)));
}

// Position where a profile, linear between two points, passes `level`.
double crossing(double level, double value0, double value1, double position0, double position1) {
  return position0 + (level - value0) * (position1 - position0) / (value1 - value0);
}

}  // namespace

EyeOpening eye_of(const std::vector<double>& phases_ui, const std::vector<double>& opening_mv) {
  if (phases_ui.size() != opening_mv.size() || phases_ui.size() < 2)
    throw std::runtime_error("eye profile needs matching phases and openings");
  EyeOpening eye;
  eye.phases_ui = phases_ui;
  eye.opening_mv = opening_mv;
  const auto centre = static_cast<std::size_t>(
      std::max_element(opening_mv.begin(), opening_mv.end()) - opening_mv.begin());
  eye.height_mv = opening_mv[centre];
  eye.centre_ui = phases_ui[centre];
  if (eye.height_mv <= 0.0) return eye;

  std::size_t left = centre;
  while (left > 0 && opening_mv[left - 1] > 0.0) --left;
  std::size_t right = centre;
  while (right + 1 < opening_mv.size() && opening_mv[right + 1] > 0.0) ++right;
  double start = phases_ui[left];
  if (left > 0)
    start = crossing(0.0, opening_mv[left - 1], opening_mv[left], phases_ui[left - 1],
                     phases_ui[left]);
  double stop = phases_ui[right];
  if (right + 1 < opening_mv.size())
    stop = crossing(0.0, opening_mv[right + 1], opening_mv[right], phases_ui[right + 1],
                    phases_ui[right]);
  eye.width_ui = stop - start;
  return eye;
}

EyeDiagram::EyeDiagram(const ReadChannel& channel, int vref_code)
    : grid_points_(channel.grid_points()), bits_(Prbs7::period()) {
  const int period = Prbs7::kPeriod;
  const double ui = channel.unit_interval();
  const double delay = channel.sample_delay();
  const int cursors = channel.cursors();
  const int phases = 2 * grid_points_ + 1;
  auto bit = [&](int index) { return bits_[((index % period) + period) % period]; };

  // outputs without dips, phases -1..+1 UI about each sampling instant
  std::vector<std::vector<double>> linear(period, std::vector<double>(phases));
  for (int n = 0; n < period; ++n)
    for (int q = 0; q < phases; ++q) {
      const double time = delay + (q - grid_points_) * ui / grid_points_;
      double data = 0.0;
      for (int k = -cursors; k <= cursors; ++k)
        if (bit(n - k)) data += channel.pulse(time + k * ui);
      linear[n][q] = channel.sign() * (channel.offset(vref_code) + data);
    }

  // sampled values, each less the dips of earlier edges, settled around the period
  const int reach = static_cast<int>(std::ceil(channel.dip_end() / ui)) + 1;
  std::vector<double> sampled(period);
  for (int n = 0; n < period; ++n) sampled[n] = linear[n][grid_points_];
  for (int pass = 0; pass < kPasses; ++pass)
    for (int n = 0; n < period; ++n) {
      double value = linear[n][grid_points_];
      for (int j = 1; j <= reach; ++j)
        value -= sampled[((n - j) % period + period) % period] * channel.dip(j * ui);
      sampled[n] = value;
    }

  // every output less the dips of its own and earlier edges
  outputs_ = linear;
  for (int n = 0; n < period; ++n)
    for (int q = 0; q < phases; ++q) {
      const double offset = (q - grid_points_) * ui / grid_points_;
      for (int j = 0; j <= reach; ++j)
        outputs_[n][q] -= sampled[((n - j) % period + period) % period] * channel.dip(j * ui + offset);
    }
}

double EyeDiagram::output(int bit, double phase_ui) const {
  const double position = (phase_ui + 1.0) * grid_points_;
  const auto& row = outputs_[bit];
  if (position < 0.0 || position > row.size() - 1.0)
    throw std::runtime_error("eye phase outside the stored outputs");
  const auto index = std::min(static_cast<std::size_t>(position), row.size() - 2);
  const double fraction = position - static_cast<double>(index);
  return row[index] + fraction * (row[index + 1] - row[index]);
}

EyeOpening EyeDiagram::conditioned() const {
  const int period = Prbs7::kPeriod;
  std::vector<double> phases, opening;
  for (int q = 0; q <= kWindowPoints; ++q) {
    const double phase = -0.5 + static_cast<double>(q) / kWindowPoints;
    double lowest_one[2] = {kInfinity, kInfinity};
    double highest_zero[2] = {-kInfinity, -kInfinity};
    for (int n = 0; n < period; ++n) {
      const int previous = bits_[(n - 1 + period) % period];
      const double value = output(n, phase);
      if (bits_[n]) lowest_one[previous] = std::min(lowest_one[previous], value);
      else highest_zero[previous] = std::max(highest_zero[previous], value);
    }
    phases.push_back(phase);
    opening.push_back(std::min(lowest_one[0] - highest_zero[0], lowest_one[1] - highest_zero[1]));
  }
  return eye_of(phases, opening);
}

EyeOpening EyeDiagram::unconditioned() const {
  const int period = Prbs7::kPeriod;
  std::vector<double> phases, opening;
  for (int q = 0; q <= kWindowPoints; ++q) {
    const double phase = -0.5 + static_cast<double>(q) / kWindowPoints;
    double lowest_one = kInfinity, highest_zero = -kInfinity;
    for (int n = 0; n < period; ++n) {
      const double value = output(n, phase);
      if (bits_[n]) lowest_one = std::min(lowest_one, value);
      else highest_zero = std::max(highest_zero, value);
    }
    phases.push_back(phase);
    opening.push_back(lowest_one - highest_zero);
  }
  return eye_of(phases, opening);
}

Bathtub EyeDiagram::bathtub(double noise_mv, double jitter_ui, double target) const {
  if (noise_mv < 0.0 || jitter_ui < 0.0 || !(target > 0.0))
    throw std::runtime_error("bathtub needs non-negative noise and jitter and a positive target");
  const int period = Prbs7::kPeriod;
  const EyeOpening eye = conditioned();

  // slicer thresholds mid-way in each conditioned eye at its centre
  double lowest_one[2] = {kInfinity, kInfinity};
  double highest_zero[2] = {-kInfinity, -kInfinity};
  for (int n = 0; n < period; ++n) {
    const int previous = bits_[(n - 1 + period) % period];
    const double value = output(n, eye.centre_ui);
    if (bits_[n]) lowest_one[previous] = std::min(lowest_one[previous], value);
    else highest_zero[previous] = std::max(highest_zero[previous], value);
  }
  const double threshold[2] = {(lowest_one[0] + highest_zero[0]) / 2,
                               (lowest_one[1] + highest_zero[1]) / 2};

  // jitter quadrature
  std::vector<double> offsets, weights;
  double total = 0.0;
  const int points = jitter_ui > 0.0 ? kJitterPoints : 1;
  for (int q = 0; q < points; ++q) {
    const double x = points == 1 ? 0.0 : -kJitterSpan + 2.0 * kJitterSpan * q / (points - 1);
    offsets.push_back(x * jitter_ui);
    weights.push_back(std::exp(-0.5 * x * x));
    total += weights.back();
  }
  for (auto& weight : weights) weight /= total;

  // error rate over phase
  Bathtub tub;
  for (int step = 0; step <= kBathtubSteps; ++step) {
    const double phase = -0.5 + static_cast<double>(step) / kBathtubSteps;
    double rate = 0.0;
    for (int n = 0; n < period; ++n) {
      const int previous = bits_[(n - 1 + period) % period];
      const double side = bits_[n] ? 1.0 : -1.0;
      for (std::size_t q = 0; q < offsets.size(); ++q) {
        const double distance = side * (output(n, phase + offsets[q]) - threshold[previous]);
        rate += weights[q] * gaussian_tail(distance, noise_mv);
      }
    }
    rate /= period;
    tub.phases_ui.push_back(phase);
    tub.log10_ber.push_back(rate > 0.0 ? std::max(std::log10(rate), kLogFloor) : kLogFloor);
  }

  // span at or below the target around the eye centre
  const double limit = std::log10(target);
  const auto& log10_ber = tub.log10_ber;
  auto centre = static_cast<std::size_t>(std::lround((eye.centre_ui + 0.5) * kBathtubSteps));
  if (eye.height_mv <= 0.0 || log10_ber[centre] > limit) return tub;
  std::size_t left = centre, right = centre;
  while (left > 0 && log10_ber[left - 1] <= limit) --left;
  while (right + 1 < log10_ber.size() && log10_ber[right + 1] <= limit) ++right;
  double start = tub.phases_ui[left];
  if (left > 0)
    start = crossing(limit, log10_ber[left - 1], log10_ber[left], tub.phases_ui[left - 1],
                     tub.phases_ui[left]);
  double stop = tub.phases_ui[right];
  if (right + 1 < log10_ber.size())
    stop = crossing(limit, log10_ber[right + 1], log10_ber[right], tub.phases_ui[right + 1],
                    tub.phases_ui[right]);
  tub.margin_ui = stop - start;
  return tub;
}

}  // namespace gisdq
