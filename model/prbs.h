// =============================================================================
// prbs.h  PRBS7 source of the DRAM side
// =============================================================================

#ifndef GISDQ_MODEL_PRBS_H
#define GISDQ_MODEL_PRBS_H

#include <cstdint>
#include <stdexcept>
#include <vector>

namespace gisdq {

// x^7 + x^6 + 1: each new bit is state bit 6 xor state bit 5, shifted in at
// bit 0, as the DRAM and measure/prbs.py send it.
class Prbs7 {
 public:
  static constexpr int kPeriod = 127;         // bits before the pattern repeats
  static constexpr std::uint8_t kSeed = 0x7F;  // state the DRAM starts from

  explicit Prbs7(std::uint8_t seed = kSeed) : state_(seed & 0x7F) {
    if (state_ == 0) throw std::runtime_error("PRBS7 seed must be a non-zero 7-bit state");
  }

  // Next bit of the stream.
  std::uint8_t next() {
    const std::uint8_t bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = static_cast<std::uint8_t>(((state_ << 1) | bit) & 0x7F);
    return bit;
  }

  // One whole period from the seed.
  static std::vector<std::uint8_t> period(std::uint8_t seed = kSeed) {
    Prbs7 source(seed);
    std::vector<std::uint8_t> bits(kPeriod);
    for (auto& bit : bits) bit = source.next();
    return bits;
  }

 private:
  std::uint8_t state_;  // shift register, bit 0 newest
};

}  // namespace gisdq

#endif  // GISDQ_MODEL_PRBS_H
