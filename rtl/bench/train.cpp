// =============================================================================
// train.cpp  training of the logic on the model, figures on stdout
// =============================================================================

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>

#include "logic_rig.h"

namespace {

// Simulation bound: four times the training limit of the specification
constexpr int kWordLimit = 4 * 16384;

int usage(const std::string& why) {
  std::fprintf(stderr,
               "train: %s\n"
               "usage: train +params=FILE [+seed=N] [+trace=FILE] [+knob=NAME:VALUE ...]\n",
               why.c_str());
  return 2;
}

bool parse_integer(const std::string& text, long& value) {
  char* end = nullptr;
  value = std::strtol(text.c_str(), &end, 0);
  return !text.empty() && *end == '\0';
}

bool parse_real(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && *end == '\0';
}

}  // namespace

int main(int argc, char** argv) {
  std::string parameters;
  std::string trace;
  long seed = 1;
  gisdq_bench::Knobs knobs;

  for (int a = 1; a < argc; ++a) {
    const std::string argument = argv[a];
    const auto equals = argument.find('=');
    const std::string key = argument.substr(0, equals);
    const std::string value = equals == std::string::npos ? "" : argument.substr(equals + 1);
    if (key == "+params") {
      parameters = value;
    } else if (key == "+seed") {
      if (!parse_integer(value, seed)) {
        return usage("seed '" + value + "' is not an integer");
      }
    } else if (key == "+trace") {
      trace = value;
    } else if (key == "+knob") {
      const auto colon = value.find(':');
      double number = 0.0;
      if (colon == std::string::npos || colon == 0 ||
          !parse_real(value.substr(colon + 1), number)) {
        return usage("knob '" + value + "' is not NAME:VALUE");
      }
      knobs.emplace_back(value.substr(0, colon), number);
    } else {
      return usage("unknown argument '" + argument + "'");
    }
  }
  if (parameters.empty()) {
    return usage("no parameter file given");
  }
  if (!gisdq_bench::open_model(parameters, static_cast<int>(seed), knobs)) {
    return 1;
  }

  gisdq_bench::LogicRig rig;
  rig.run_words(16);
  const gisdq_bench::TrainingResult result = rig.train(kWordLimit);
  if (!result.ended) {
    std::fprintf(stderr, "train: training did not end within %d word clocks\n", kWordLimit);
    return 1;
  }

  if (!trace.empty()) {
    std::ofstream out(trace);
    if (!out) {
      std::fprintf(stderr, "train: cannot write the trace file %s\n", trace.c_str());
      return 1;
    }
    out << "# sweep code errors errors_0 errors_1 errors_2 errors_3 errors_4 errors_5"
           " errors_6 errors_7\n";
    for (const auto& step : result.steps) {
      out << step.sweep << ' ' << step.code << ' ' << step.errors;
      for (int errors : step.slicer_errors) {
        out << ' ' << errors;
      }
      out << '\n';
    }
  }

  std::printf("status_done = %d\n", result.done ? 1 : 0);
  std::printf("status_fail = %d\n", result.fail ? 1 : 0);
  std::printf("status_timeout = %d\n", result.timeout ? 1 : 0);
  std::printf("word_clocks = %d\n", result.word_clocks);
  std::printf("errors_at_trained = %d\n", result.errors_at_trained);
  std::printf("vref_code = %d\n", result.vref);
  for (int i = 0; i < gisdq_bench::kSlicers; ++i) {
    std::printf("offset_%d = %d\n", i, result.offset[i]);
  }
  for (int i = 0; i < gisdq_bench::kSlicers; ++i) {
    std::printf("h1_%d = %d\n", i, result.h1[i]);
  }
  std::printf("clip = %d\n", result.clip);
  return 0;
}
