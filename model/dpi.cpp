// =============================================================================
// dpi.cpp  DPI functions of the logic bench around the receiver model
// =============================================================================

#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>
#include <string>

#include "svdpi.h"

#include "parameters.h"
#include "receiver.h"

namespace {

std::unique_ptr<gisdq::Parameters> loaded_parameters;
std::unique_ptr<gisdq::Receiver>   receiver;

// The bench cannot go on with a model that did not load or took a bad knob,
// and a DPI call has no error return, so these end the run with a message.
gisdq::Receiver& open_receiver(const char* caller) {
  if (!receiver) {
    std::fprintf(stderr, "%s: the model is not open; call model_open first\n", caller);
    std::exit(2);
  }
  return *receiver;
}

}  // namespace

extern "C" int model_open(const char* parameter_file, int seed) {
  try {
    loaded_parameters = std::make_unique<gisdq::Parameters>(
        gisdq::Parameters::load(parameter_file));
    receiver = std::make_unique<gisdq::Receiver>(*loaded_parameters,
                                                 static_cast<std::uint64_t>(seed));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "model_open: %s: %s\n", parameter_file, error.what());
    receiver.reset();
    return 1;
  }
  return 0;
}

extern "C" void model_override(const char* name, double value) {
  gisdq::Receiver& model = open_receiver("model_override");
  try {
    model.override_parameter(name, value);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "model_override: %s = %g: %s\n", name, value, error.what());
    std::exit(2);
  }
}

extern "C" unsigned char model_receive(svBit cal, unsigned char vref_code,
                                       unsigned long long codes) {
  gisdq::Receiver& model = open_receiver("model_receive");
  std::array<int, 8> slicer_codes{};
  for (int i = 0; i < 8; ++i) {
    slicer_codes[i] = static_cast<int>((codes >> (8 * i)) & 0xff);
  }
  try {
    return model.receive(cal != 0, vref_code, slicer_codes);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "model_receive: %s\n", error.what());
    std::exit(2);
  }
}
