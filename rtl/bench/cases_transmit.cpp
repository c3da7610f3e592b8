// =============================================================================
// cases_transmit.cpp  transmit elastic buffer at several clock phases
// =============================================================================

#include <cstdio>
#include <string>
#include <vector>

#include "bench_cases.h"

namespace gisdq_bench {

namespace {

constexpr int kStreamWords = 1000;
// Words within which the stream must start
constexpr int kStartWords = 40;

// Streams PRBS7 words through the transmit side and counts the bits that
// break the sequence; a gap or a repeated word breaks it.
void expect_continuous(Checks& checks, const CaseFiles& files, int tx_delay_ticks) {
  if (!open_model(files.typical, 41, {})) {
    checks.expect(false, "the model did not open with " + files.typical);
    return;
  }
  LogicRig rig(tx_delay_ticks);
  rig.run_words(16);
  rig.write_register(kAddressControl, kControlPrbs);
  rig.run_words(kStreamWords + kStartWords);
  const std::vector<int> bits = group_bits(rig.tx_groups());
  const int breaks = prbs_breaks(bits, 16 * kStreamWords);
  const int mismatches = prbs7_mismatches(bits, 16 * kStartWords, 16 * kStreamWords);
  char where_text[64];
  std::snprintf(where_text, sizeof where_text, "transmit clock started %.1f ps after the receive clock",
                tx_delay_ticks * 62.5);
  const std::string where = where_text;
  checks.expect(breaks >= 0, where + ": at least " + std::to_string(kStreamWords) +
                             " words leave the transmit side");
  checks.expect(breaks == 0, where + ": " + std::to_string(breaks) + " bits break PRBS7");
  // A stream with no gap may still be constant, so the stream must also be
  // PRBS7 itself, found within the first words and followed bit for bit
  checks.expect(mismatches == 0, where + ": " +
                (mismatches < 0 ? std::string("no PRBS7 period found in the stream")
                                : std::to_string(mismatches) + " bits differ from PRBS7"));
  // In a zero-delay simulation a collision of the pointers still moves data
  // whole, so the distance between them is checked as well: within one
  // entry of four, clear of the write on either side.
  checks.expect(rig.least_pointer_distance() >= 3 && rig.most_pointer_distance() <= 5,
                where + ": write pointer " + std::to_string(rig.least_pointer_distance()) +
                " to " + std::to_string(rig.most_pointer_distance()) +
                " entries ahead of the read pointer, 3 to 5 expected");
}

}  // namespace

std::vector<Checks> transmit_cases(const CaseFiles& files) {
  std::vector<Checks> cases;

  // R4: three phases of the transmit word clock against the receive one
  {
    Checks checks("r4_elastic_buffer");
    for (int delay : {0, 5, 11}) {
      expect_continuous(checks, files, delay);
    }
    cases.push_back(checks);
  }

  // S5: transmit clock starting four word clocks after reset is released
  {
    Checks checks("s5_late_read_clock");
    expect_continuous(checks, files, 40 + 4 * kWordPeriodTicks);
    cases.push_back(checks);
  }
  return cases;
}

}  // namespace gisdq_bench
