// =============================================================================
// logic_rig.h  clocks, register bus and training runs of the harness
// =============================================================================

#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>
#include <utility>
#include <vector>

class Vlogic_harness;
class VerilatedContext;

namespace gisdq_bench {

// Register addresses and status bits, as in gisdq_logic_pkg
constexpr int kAddressControl = 0x00;
constexpr int kAddressStatus  = 0x01;
constexpr int kAddressClip    = 0x02;
constexpr int kAddressVref    = 0x03;
constexpr int kAddressTimeout = 0x04;
constexpr int kAddressErrors  = 0x05;
constexpr int kAddressOffset  = 0x08;
constexpr int kAddressH1      = 0x10;

constexpr int kControlEnable = 1 << 0;
constexpr int kControlStart  = 1 << 1;
constexpr int kControlPrbs   = 1 << 2;
constexpr int kControlForce  = 1 << 3;

constexpr int kStatusBusy    = 1 << 0;
constexpr int kStatusDone    = 1 << 1;
constexpr int kStatusFail    = 1 << 2;
constexpr int kStatusTimeout = 1 << 3;
constexpr int kStatusLocked  = 1 << 7;

constexpr int kSlicers = 8;

// Words over which errors_at_trained is counted
constexpr int kCheckWords = 1000;

// One tick is 62.5 ps, one UI; a serial clock period is eight ticks.
constexpr int kSerialPeriodTicks = 8;
constexpr int kWordPeriodTicks   = 16;

struct SweepStep {
  std::string           sweep;
  int                   code;
  int                   errors;
  std::array<int, 8>    slicer_errors;
};

struct TrainingResult {
  bool                  ended = false;
  // Lowest and highest trim code applied while training, cal excluded
  int                   least_code = 255;
  int                   most_code = 0;
  bool                  done = false;
  bool                  fail = false;
  bool                  timeout = false;
  bool                  locked = false;
  int                   failing_slicer = 0;
  int                   word_clocks = 0;
  int                   errors_at_trained = 0;
  int                   vref = 0;
  int                   clip = 0;
  std::array<int, 8>    offset{};
  std::array<int, 8>    h1{};
  std::vector<SweepStep> steps;
};

using Knobs = std::vector<std::pair<std::string, double>>;

// Whether a name is one of the model's case knobs
bool known_knob(const std::string& name);

// Opens the DPI model and sets the knobs; returns false with the reason
// printed, for a file that does not load or an unknown knob.
bool open_model(const std::string& parameter_file, int seed, const Knobs& knobs);

class LogicRig {
 public:
  // tx_delay_ticks: the transmit serial clock starts this much after the
  // receive one, which sets both the phase and the late start of the read
  // clock.
  explicit LogicRig(int tx_delay_ticks = 0);
  ~LogicRig();

  void run_words(int count);
  void write_register(int address, int value);
  int  read_register(int address);
  // Runs training from the current state; word_limit bounds the simulation.
  TrainingResult train(int word_limit);

  long long words() const { return words_; }
  // Transmit groups t0..t7 in order, one a transmit serial clock
  const std::vector<std::uint8_t>& tx_groups() const { return tx_groups_; }
  int trim_code(int slicer) const;
  bool cal() const;
  // Least and most entries between the transmit write and read pointers
  // since the read pointer started; -1 before it starts
  int least_pointer_distance() const { return least_distance_; }
  int most_pointer_distance() const { return most_distance_; }

 private:
  void tick();
  void wait_word_fall();

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vlogic_harness>   top_;
  int                               tx_delay_ticks_;
  long long                         ticks_ = 0;
  long long                         words_ = 0;
  bool                              word_level_ = false;
  bool                              tx_level_ = false;
  bool                              word_fell_ = false;
  std::vector<std::uint8_t>         tx_groups_;
  std::vector<SweepStep>            steps_;
  int                               least_distance_ = -1;
  int                               most_distance_ = -1;
  bool                              watch_codes_ = false;
  int                               least_code_ = 255;
  int                               most_code_ = 0;
};

// Bits of a stream of groups, bit 0 of the first group first
std::vector<int> group_bits(const std::vector<std::uint8_t>& groups);

// Checks a PRBS7 stream from its first 1: returns the bits that break
// x[n] = x[n-6] ^ x[n-7] among `count` bits after the first 16, or -1 when
// the stream holds fewer bits than that.
int prbs_breaks(const std::vector<int>& bits, int count);

// Aligns the PRBS7 sequence x^7 + x^6 + 1 to a stream within its first
// `search` bits and returns the bits that differ from it among `count` bits
// from there, or -1 when no alignment is found or the stream is too short.
int prbs7_mismatches(const std::vector<int>& bits, int search, int count);

std::string sweep_name(int sweep);

}  // namespace gisdq_bench
