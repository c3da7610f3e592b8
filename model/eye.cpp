// =============================================================================
// eye.cpp  model read eye and bathtub at 1e-12
// =============================================================================
//
// Usage: eye FILE [NAME=VALUE ...] [--bathtub=PATH]
// NAME=VALUE sets a knob or parameter on top of FILE; --bathtub writes the
// bathtub as phase (UI) and log10 of the error rate, one pair a line.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>

#include "eye_diagram.h"
#include "parameters.h"
#include "read_channel.h"

namespace {

constexpr double kTargetRate = 1e-12;        // bit error rate of the margin
constexpr double kDramTermination = 50.0;    // DRAM input to VDDQ (ohm)

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double parse_value(const std::string& text, const std::string& name) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    throw std::runtime_error("override " + name + ": '" + text + "' is not a number");
  return value;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc < 2) throw std::runtime_error("usage: eye FILE [NAME=VALUE ...] [--bathtub=PATH]");
    gisdq::Parameters parameters = gisdq::Parameters::load(argv[1]);
    std::string bathtub_path;
    for (int a = 2; a < argc; ++a) {
      const std::string argument = argv[a];
      if (argument.rfind("--bathtub=", 0) == 0) {
        bathtub_path = argument.substr(10);
        continue;
      }
      const auto equals = argument.find('=');
      if (equals == std::string::npos || equals == 0)
        throw std::runtime_error("argument '" + argument + "' is not NAME=VALUE");
      const std::string name = argument.substr(0, equals);
      parameters.set(name, parse_value(argument.substr(equals + 1), name));
    }

    const gisdq::ReadChannel channel(parameters);
    const int vref_code = static_cast<int>(parameters.value("vref_code_reference"));
    const gisdq::EyeDiagram diagram(channel, vref_code);
    const auto conditioned = diagram.conditioned();
    const auto unconditioned = diagram.unconditioned();
    const double noise = parameters.value("noise_mv_rms");
    const double jitter = parameters.value("jitter_ui_rms");
    const auto bathtub = diagram.bathtub(noise, jitter, kTargetRate);

    if (!bathtub_path.empty()) {
      std::ofstream file(bathtub_path);
      if (!file) throw std::runtime_error(bathtub_path + ": cannot write bathtub");
      file << "# bathtub of the model read eye, written by build/model/eye from "
           << parameters.source() << "\n# phase_ui log10_ber\n";
      for (std::size_t i = 0; i < bathtub.phases_ui.size(); ++i)
        file << bathtub.phases_ui[i] << " " << bathtub.log10_ber[i] << "\n";
      if (!file) throw std::runtime_error(bathtub_path + ": write failed");
    }

    // read eye at the CTLE output
    print("eye_height_mv", conditioned.height_mv);
    print("eye_width_ui", conditioned.width_ui);
    print("eye_centre_ui", conditioned.centre_ui);
    print("unconditioned_height_mv", unconditioned.height_mv);
    print("unconditioned_width_ui", unconditioned.width_ui);
    print("margin_1e12_ui", bathtub.margin_ui);
    print("noise_mv_rms", noise);
    print("jitter_ui_rms", jitter);
    print("sample_delay_ps", channel.sample_delay() * 1e12);
    print("main_cursor_mv", channel.main_cursor());
    print("h1_mv", channel.h1());

    // write side, DC levels at the DRAM input
    const double vddq = parameters.value("vddq");
    const double pulldown = parameters.value("sst_pulldown_ohm");
    print("sst_pullup_ohm", parameters.value("sst_pullup_ohm"));
    print("sst_pulldown_ohm", pulldown);
    print("write_swing_mv", 1e3 * vddq * kDramTermination / (kDramTermination + pulldown));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "eye: " << error.what() << "\n";
    return 1;
  }
}
