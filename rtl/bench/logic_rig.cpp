// =============================================================================
// logic_rig.cpp  clocks, register bus and training runs of the harness
// =============================================================================

#include "logic_rig.h"

#include <cstdio>

#include "Vlogic_harness.h"
#include "verilated.h"

extern "C" int  model_open(const char* parameter_file, int seed);
extern "C" void model_override(const char* name, double value);

namespace gisdq_bench {

namespace {

// Reset is held for this many ticks of the receive clock
constexpr int kResetTicks = 40;

int wide_field(const VlWide<3>& value, int low, int width) {
  int field = 0;
  for (int b = 0; b < width; ++b) {
    const int bit = low + b;
    field |= static_cast<int>((value[bit / 32] >> (bit % 32)) & 1U) << b;
  }
  return field;
}

bool serial_level(long long tick, int start) {
  if (tick < start) {
    return false;
  }
  return ((tick - start) % kSerialPeriodTicks) < kSerialPeriodTicks / 2;
}

}  // namespace

bool known_knob(const std::string& name) {
  for (const char* knob : {"vref_error_mv", "h1_mv", "ctle_sign", "noise_mv_rms"}) {
    if (name == knob) {
      return true;
    }
  }
  for (const char* prefix : {"slicer_offset_mv_", "trim_gain_"}) {
    const std::string stem = prefix;
    if (name.size() == stem.size() + 1 && name.compare(0, stem.size(), stem) == 0 &&
        name.back() >= '0' && name.back() < '0' + kSlicers) {
      return true;
    }
  }
  return false;
}

bool open_model(const std::string& parameter_file, int seed, const Knobs& knobs) {
  // The model takes any name, so a misspelt knob would change nothing
  for (const auto& knob : knobs) {
    if (!known_knob(knob.first)) {
      std::fprintf(stderr, "unknown model knob '%s'\n", knob.first.c_str());
      return false;
    }
  }
  if (model_open(parameter_file.c_str(), seed) != 0) {
    return false;
  }
  for (const auto& knob : knobs) {
    model_override(knob.first.c_str(), knob.second);
  }
  return true;
}

std::string sweep_name(int sweep) {
  switch (sweep) {
    case 0:  return "coarse";
    case 1:  return "vref";
    default: return "fine";
  }
}

LogicRig::LogicRig(int tx_delay_ticks)
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vlogic_harness>(context_.get())),
      tx_delay_ticks_(tx_delay_ticks) {
  top_->rst_ni = 0;
  top_->clk_rx_serial_i = 0;
  top_->clk_tx_serial_i = 0;
  top_->register_address_i = 0;
  top_->register_write_i = 0;
  top_->register_write_data_i = 0;
  top_->tx_word_i = 0;
  top_->eval();
}

LogicRig::~LogicRig() { top_->final(); }

void LogicRig::tick() {
  ++ticks_;
  context_->timeInc(1);
  top_->rst_ni = ticks_ >= kResetTicks;
  top_->clk_rx_serial_i = serial_level(ticks_, 0);
  const bool tx_level = serial_level(ticks_, tx_delay_ticks_);
  top_->clk_tx_serial_i = tx_level;
  top_->eval();

  const bool word_level = top_->clk_word_o;
  if (word_level && !word_level_) {
    ++words_;
  }
  word_fell_ = !word_level && word_level_;
  word_level_ = word_level;

  // Record a sweep step while its scores are steady, half a word clock
  // before the edge that ends it.
  if (word_fell_ && top_->step_end_o) {
    SweepStep step;
    step.sweep = sweep_name(top_->step_sweep_o);
    int code = top_->step_code_o;
    step.code = (code & 0x100) ? code - 0x200 : code;
    step.errors = top_->step_errors_o;
    for (int i = 0; i < kSlicers; ++i) {
      step.slicer_errors[i] = wide_field(top_->step_slicer_errors_o, 9 * i, 9);
    }
    steps_.push_back(step);
  }

  if (!tx_level && tx_level_) {
    tx_groups_.push_back(top_->tx_stream_o);
  }

  if (watch_codes_ && !top_->cal_o) {
    for (int i = 0; i < kSlicers; ++i) {
      const int code = trim_code(i);
      least_code_ = code < least_code_ ? code : least_code_;
      most_code_ = code > most_code_ ? code : most_code_;
    }
  }

  if (top_->tx_read_running_o) {
    const int distance = (top_->tx_write_pointer_o - top_->tx_read_pointer_o + 8) % 8;
    if (least_distance_ < 0 || distance < least_distance_) {
      least_distance_ = distance;
    }
    if (distance > most_distance_) {
      most_distance_ = distance;
    }
  }
  tx_level_ = tx_level;
}

void LogicRig::wait_word_fall() {
  do {
    tick();
  } while (!word_fell_);
}

void LogicRig::run_words(int count) {
  for (int n = 0; n < count; ++n) {
    wait_word_fall();
  }
}

void LogicRig::write_register(int address, int value) {
  wait_word_fall();
  top_->register_address_i = address;
  top_->register_write_data_i = value;
  top_->register_write_i = 1;
  top_->eval();
  wait_word_fall();
  top_->register_write_i = 0;
  top_->eval();
}

// Read data are registered, so they are taken a word clock after the address
int LogicRig::read_register(int address) {
  wait_word_fall();
  top_->register_address_i = address;
  top_->register_write_i = 0;
  top_->eval();
  wait_word_fall();
  return top_->register_read_data_o;
}

int LogicRig::trim_code(int slicer) const {
  return static_cast<int>((top_->trim_code_o >> (8 * slicer)) & 0xff);
}

bool LogicRig::cal() const { return top_->cal_o; }

TrainingResult LogicRig::train(int word_limit) {
  TrainingResult result;
  steps_.clear();
  const long long first_word = words_;

  write_register(kAddressControl, kControlEnable);
  run_words(8);
  write_register(kAddressControl, kControlEnable | kControlStart);
  least_code_ = 255;
  most_code_ = 0;
  watch_codes_ = true;
  run_words(4);

  int status = read_register(kAddressStatus);
  while ((status & kStatusBusy) && words_ - first_word < word_limit) {
    run_words(15);
    status = read_register(kAddressStatus);
  }
  watch_codes_ = false;
  if (status & kStatusBusy) {
    return result;
  }
  result.ended = true;
  result.least_code = least_code_;
  result.most_code = most_code_;
  result.word_clocks = top_->training_clocks_o;

  write_register(kAddressErrors, 0);
  run_words(kCheckWords);
  result.errors_at_trained = read_register(kAddressErrors);

  status = read_register(kAddressStatus);
  result.done = status & kStatusDone;
  result.fail = status & kStatusFail;
  result.timeout = status & kStatusTimeout;
  result.locked = status & kStatusLocked;
  result.failing_slicer = (status >> 4) & 0x7;
  result.clip = read_register(kAddressClip);
  result.vref = read_register(kAddressVref);
  for (int i = 0; i < kSlicers; ++i) {
    result.offset[i] = read_register(kAddressOffset + i);
    int h1 = read_register(kAddressH1 + i);
    result.h1[i] = (h1 & 0x80) ? h1 - 0x100 : h1;
  }
  result.steps = steps_;
  return result;
}

std::vector<int> group_bits(const std::vector<std::uint8_t>& groups) {
  std::vector<int> bits;
  bits.reserve(groups.size() * 8);
  for (std::uint8_t group : groups) {
    for (int j = 0; j < 8; ++j) {
      bits.push_back((group >> j) & 1);
    }
  }
  return bits;
}

int prbs_breaks(const std::vector<int>& bits, int count) {
  std::size_t first = 0;
  while (first < bits.size() && bits[first] == 0) {
    ++first;
  }
  const std::size_t begin = first + 16;
  if (begin + static_cast<std::size_t>(count) > bits.size()) {
    return -1;
  }
  int breaks = 0;
  for (std::size_t n = begin; n < begin + count; ++n) {
    if (bits[n] != (bits[n - 6] ^ bits[n - 7])) {
      ++breaks;
    }
  }
  return breaks;
}

int prbs7_mismatches(const std::vector<int>& bits, int search, int count) {
  // One period of PRBS7 from the all-ones state, newest bit in bit 0
  std::vector<int> sequence;
  int state = 0x7f;
  for (int n = 0; n < 127; ++n) {
    const int next = ((state >> 6) ^ (state >> 5)) & 1;
    sequence.push_back(next);
    state = ((state << 1) | next) & 0x7f;
  }
  for (int offset = 0; offset < search; ++offset) {
    if (static_cast<std::size_t>(offset + count) > bits.size()) {
      return -1;
    }
    for (int phase = 0; phase < 127; ++phase) {
      int agree = 0;
      while (agree < 127 && bits[offset + agree] == sequence[(phase + agree) % 127]) {
        ++agree;
      }
      if (agree == 127) {
        int mismatches = 0;
        for (int n = 0; n < count; ++n) {
          mismatches += bits[offset + n] != sequence[(phase + n) % 127];
        }
        return mismatches;
      }
    }
  }
  return -1;
}

}  // namespace gisdq_bench
