// =============================================================================
// cases_registers.cpp  registers, forced codes and checker lock
// =============================================================================

#include <string>
#include <vector>

#include "bench_cases.h"

namespace gisdq_bench {

std::vector<Checks> register_cases(const CaseFiles& files) {
  Checks checks("registers");
  if (!open_model(files.typical, 11, {})) {
    checks.expect(false, "the model did not open with " + files.typical);
    return {checks};
  }
  LogicRig rig;
  rig.run_words(16);

  // Reset values
  checks.expect(rig.read_register(kAddressControl) == 0, "CTRL resets to 0");
  checks.expect(rig.read_register(kAddressStatus) == 0, "STATUS resets to 0");
  checks.expect(rig.read_register(kAddressClip) == 0, "CLIP resets to 0");
  checks.expect(rig.read_register(kAddressVref) == 16, "VREF resets to 16");
  checks.expect(rig.read_register(kAddressTimeout) == 16384, "TIMEOUT resets to 16384");
  checks.expect(rig.read_register(kAddressErrors) == 0, "ERRORS resets to 0");
  for (int i = 0; i < kSlicers; ++i) {
    checks.expect(rig.read_register(kAddressOffset + i) == 128,
                  "OFFSET" + std::to_string(i) + " resets to 128");
    checks.expect(rig.read_register(kAddressH1 + i) == 0,
                  "H1_" + std::to_string(i) + " resets to 0");
    checks.expect(rig.trim_code(i) == 128, "slicer " + std::to_string(i) + " code 128 after reset");
  }

  // Write and read back
  rig.write_register(kAddressTimeout, 12345);
  checks.expect(rig.read_register(kAddressTimeout) == 12345, "TIMEOUT reads back");
  rig.write_register(kAddressVref, 0x3b);
  checks.expect(rig.read_register(kAddressVref) == 0x1b, "VREF keeps five bits");
  rig.write_register(kAddressOffset + 3, 97);
  rig.write_register(kAddressH1 + 3, 0xf6);
  rig.write_register(kAddressH1 + 6, 21);
  checks.expect(rig.read_register(kAddressOffset + 3) == 97, "OFFSET3 reads back");
  checks.expect(rig.read_register(kAddressH1 + 3) == 0xf6, "H1_3 reads back");
  rig.write_register(kAddressControl, kControlForce | kControlPrbs | kControlStart);
  checks.expect(rig.read_register(kAddressControl) == (kControlForce | kControlPrbs),
                "CTRL start reads back as 0");

  // Applied codes from the registers: sp takes OFFSET + H1, sn OFFSET - H1
  rig.run_words(4);
  checks.expect(rig.trim_code(3) == 97 + 10, "sn slicer 3 applies OFFSET - H1 with a negative H1");
  checks.expect(rig.trim_code(6) == 128 + 21, "sp slicer 6 applies OFFSET + H1");
  checks.expect(rig.trim_code(7) == 128, "sn slicer 7 keeps its own H1 of 0");
  checks.expect(!rig.cal(), "cal stays low with codes forced");
  checks.expect((rig.read_register(kAddressStatus) & kStatusBusy) == 0,
                "start is ignored with codes forced");

  // A write to ERRORS clears it
  rig.write_register(kAddressControl, kControlEnable);
  rig.run_words(32);
  checks.expect(rig.read_register(kAddressErrors) > 0, "ERRORS counts while the checker has not locked");
  rig.write_register(kAddressErrors, 0);
  checks.expect(rig.read_register(kAddressErrors) < 64, "a write clears ERRORS");
  return {checks};
}

// A receiver stuck at 0 must not lock the checker: every slicer forced to
// code 250 decides 0 on any bit. Code 128 then lets it lock.
std::vector<Checks> checker_cases(const CaseFiles& files) {
  Checks checks("checker_stuck_at_zero");
  if (!open_model(files.typical, 12, {})) {
    checks.expect(false, "the model did not open with " + files.typical);
    return {checks};
  }
  LogicRig rig;
  rig.run_words(16);
  for (int i = 0; i < kSlicers; ++i) {
    rig.write_register(kAddressOffset + i, 250);
  }
  rig.write_register(kAddressControl, kControlEnable | kControlForce);
  rig.run_words(16);
  rig.write_register(kAddressErrors, 0);
  rig.run_words(256);
  checks.expect((rig.read_register(kAddressStatus) & kStatusLocked) == 0,
                "the checker stays unlocked on a stream stuck at 0");
  const int errors = rig.read_register(kAddressErrors);
  checks.expect(errors >= 16 * 256,
                "every bit counts as an error while unlocked (" + std::to_string(errors) + ")");

  for (int i = 0; i < kSlicers; ++i) {
    rig.write_register(kAddressOffset + i, 128);
  }
  rig.run_words(64);
  checks.expect((rig.read_register(kAddressStatus) & kStatusLocked) != 0,
                "the checker locks once the slicers decide at code 128");
  return {checks};
}

}  // namespace gisdq_bench
