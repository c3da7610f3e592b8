// =============================================================================
// parameters.cpp  parameter file reader
// =============================================================================

#include "parameters.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gisdq {

namespace {

std::string trimmed(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

}  // namespace

bool parse_number(const std::string& field, double& number) {
  const char* begin = field.c_str();
  char* end = nullptr;
  errno = 0;
  number = std::strtod(begin, &end);
  return end != begin && *end == '\0' && errno == 0 && std::isfinite(number);
}

Parameters Parameters::load(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open parameter file");
  std::ostringstream text;
  text << file.rdbuf();
  if (file.bad()) throw std::runtime_error(path + ": cannot read parameter file");
  return parse(text.str(), path);
}

Parameters Parameters::parse(const std::string& content, const std::string& source) {
  std::istringstream lines(content);
  Parameters parameters;
  parameters.source_ = source;
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    const std::string text = trimmed(line.substr(0, line.find('#')));
    if (text.empty()) continue;

    const auto equals = text.find('=');
    if (equals == std::string::npos) throw std::runtime_error(where + "not a 'name = value' line");
    const std::string name = trimmed(text.substr(0, equals));
    const std::string value = trimmed(text.substr(equals + 1));
    if (name.empty() || value.empty()) throw std::runtime_error(where + "empty name or value");
    if (name.find_first_of(" \t") != std::string::npos)
      throw std::runtime_error(where + "name '" + name + "' holds a space");
    if (parameters.has(name)) throw std::runtime_error(where + "'" + name + "' given twice");

    // numbers, or a single word
    std::istringstream fields(value);
    std::vector<std::string> tokens;
    for (std::string token; fields >> token;) tokens.push_back(token);
    std::vector<double> numbers;
    for (const auto& token : tokens) {
      double parsed = 0.0;
      if (!parse_number(token, parsed)) {
        numbers.clear();
        break;
      }
      numbers.push_back(parsed);
    }
    if (!numbers.empty()) {
      parameters.numbers_[name] = numbers;
    } else if (tokens.size() == 1 && !std::isdigit(static_cast<unsigned char>(tokens[0][0])) &&
               tokens[0][0] != '-' && tokens[0][0] != '+' && tokens[0][0] != '.') {
      parameters.words_[name] = tokens[0];
    } else {
      throw std::runtime_error(where + "'" + name + "' is not a number, a list of numbers or a word");
    }
  }
  if (number == 0 || (parameters.numbers_.empty() && parameters.words_.empty()))
    throw std::runtime_error(source + ": no parameters in file");
  return parameters;
}

bool Parameters::has(const std::string& name) const {
  return numbers_.count(name) != 0 || words_.count(name) != 0;
}

double Parameters::value(const std::string& name) const {
  const auto& list = values(name);
  if (list.size() != 1)
    throw std::runtime_error(source_ + ": '" + name + "' is a list of " +
                             std::to_string(list.size()) + " values, not one");
  return list.front();
}

double Parameters::value_or(const std::string& name, double fallback) const {
  return has(name) ? value(name) : fallback;
}

const std::vector<double>& Parameters::values(const std::string& name) const {
  const auto found = numbers_.find(name);
  if (found != numbers_.end()) return found->second;
  if (words_.count(name) != 0)
    throw std::runtime_error(source_ + ": '" + name + "' is a word, not a number");
  throw std::runtime_error(source_ + ": no parameter '" + name + "'");
}

std::string Parameters::text(const std::string& name) const {
  const auto found = words_.find(name);
  if (found != words_.end()) return found->second;
  if (numbers_.count(name) != 0)
    throw std::runtime_error(source_ + ": '" + name + "' is a number, not a word");
  throw std::runtime_error(source_ + ": no parameter '" + name + "'");
}

void Parameters::set(const std::string& name, double value) {
  if (!std::isfinite(value))
    throw std::runtime_error("parameter '" + name + "' set to a non-finite value");
  words_.erase(name);
  numbers_[name] = std::vector<double>(1, value);
}

}  // namespace gisdq
