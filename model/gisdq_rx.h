// =============================================================================
// gisdq_rx.h  AMI model of the gisdq read receiver
// =============================================================================
//
// The input is the pad voltage less its mid-level, for symbols of +-0.5
// about it. The CTLE transfer gives the differential CTLE output, to which
// the mid-level output at the Vref code is added. The sampling instant is
// taken from the equalised pulse by find_sample_index, as the model takes
// it, and the T/H samples there once a UI, each reconnect pulling the
// output toward zero by the dip times the value held at that edge. The
// speculating slicers of a phase sit at two thresholds, h1_source choosing
// their origin, and the decision of the UI before chooses between them.
//
// AMI_Init returns the impulse whose pulse is the equalised pulse with its
// dips, less the difference of the two thresholds one UI after the
// sampling instant. AMI_GetWave returns the CTLE output with its dips less
// the threshold chosen for each UI, one UI late, and clock times half a UI
// before the sampling instants of that output.

#ifndef GISDQ_MODEL_GISDQ_RX_H
#define GISDQ_MODEL_GISDQ_RX_H

#include <deque>
#include <memory>
#include <vector>

#include "ami_model.h"
#include "ctle.h"
#include "parameters.h"
#include "read_channel.h"

namespace gisdq::ami {

class GisdqRx : public AmiModel {
 public:
  static constexpr int kMinimumSamples = 8;     // samples a UI
  static constexpr double kBitTimeTolerance = 1e-3;  // relative, against the characterised UI

 protected:
  void initialise(double* impulse_matrix, long row_size, long aggressors) override;
  void process(double* wave, long wave_size, double* clock_times) override;

 private:
  struct Edge {
    long long index;     // input sample of the sampling edge
    double held;         // value held by the T/H (V)
    double threshold;    // threshold of the selected slicer (V)
  };

  Parameters load_parameters() const;
  std::vector<double> pulse_of(const std::vector<double>& impulse) const;
  std::vector<double> dipped(const std::vector<double>& pulse, std::vector<double>& held) const;
  std::vector<double> impulse_of(const std::vector<double>& pulse) const;
  double dip(long long samples) const;

  std::unique_ptr<Parameters> parameters_;        // characterised set
  std::unique_ptr<ReadChannel> channel_;          // dip and mid-level
  std::unique_ptr<CtleTransfer> ctle_;            // CTLE of AMI_GetWave
  long samples_per_ui_ = 0;                       // N
  long sample_index_ = 0;                         // sampling instant from launch (samples)
  long latency_ = 0;                              // output delay of AMI_GetWave (samples)
  double threshold_one_ = 0.0;                    // threshold after a 1 (V)
  double threshold_zero_ = 0.0;                   // threshold after a 0 (V)
  double offset_ = 0.0;                           // CTLE output at the pad mid-level (V)

  long long next_sample_ = 0;                     // input sample of the next AMI_GetWave sample
  long long history_start_ = 0;                   // input sample of history_.front()
  std::deque<double> history_;                    // CTLE output before dips (V)
  std::deque<Edge> edges_;                        // recent sampling edges
  long long next_edge_ = 0;                       // count of edges evaluated
  long long edges_reported_ = 0;                  // count of edges given as clock times
  bool previous_decision_ = false;                // decision of the latest edge
};

}  // namespace gisdq::ami

#endif  // GISDQ_MODEL_GISDQ_RX_H
