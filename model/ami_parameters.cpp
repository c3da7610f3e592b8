// =============================================================================
// ami_parameters.cpp  AMI parameter string parsing and output string
// =============================================================================

#include "ami_parameters.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <sstream>

#include "parameters.h"

namespace gisdq::ami {

namespace {

// Tokens of an s-expression: "(", ")", a quoted string or a bare word.
std::vector<std::string> tokens_of(const std::string& text) {
  std::vector<std::string> tokens;
  std::size_t i = 0;
  while (i < text.size()) {
    const char c = text[i];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '(' || c == ')') {
      tokens.emplace_back(1, c);
      ++i;
    } else if (c == '"') {
      const auto close = text.find('"', i + 1);
      if (close == std::string::npos) throw AmiError("unterminated string in the parameter string");
      tokens.push_back(text.substr(i, close - i + 1));
      i = close + 1;
    } else {
      const auto stop = text.find_first_of(" \t\r\n()\"", i);
      const auto end = stop == std::string::npos ? text.size() : stop;
      tokens.push_back(text.substr(i, end - i));
      i = end;
    }
  }
  return tokens;
}

const Declaration* find_declaration(const std::string& name) {
  for (const auto& declaration : kDeclarations)
    if (name == declaration.name) return &declaration;
  return nullptr;
}

bool parse_integer(const std::string& text, long& value) {
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  value = std::strtol(begin, &end, 10);
  return end != begin && *end == '\0' && errno == 0;
}

// Checks one value against its declaration and returns it unquoted.
std::string checked(const Declaration& declaration, const std::string& given) {
  const std::string name = declaration.name;
  const std::string value = unquoted(given);
  switch (declaration.type) {
    case Type::Integer: {
      long number = 0;
      if (!parse_integer(value, number))
        throw AmiError("parameter " + name + ": '" + given + "' is not an integer");
      if (number < declaration.minimum || number > declaration.maximum) {
        std::ostringstream message;
        message << "parameter " << name << ": " << number << " is outside " << declaration.minimum
                << " to " << declaration.maximum;
        throw AmiError(message.str());
      }
      break;
    }
    case Type::Float: {
      double number = 0.0;
      if (!parse_number(value, number))
        throw AmiError("parameter " + name + ": '" + given + "' is not a number");
      break;
    }
    case Type::Boolean:
      if (value != "True" && value != "False")
        throw AmiError("parameter " + name + ": '" + given + "' is not True or False");
      break;
    case Type::String:
      break;
  }
  if (declaration.format == Format::List) {
    const auto entries = list_entries(declaration);
    bool found = false;
    for (const auto& entry : entries) found = found || entry == value;
    if (!found) {
      std::string allowed;
      for (const auto& entry : entries) allowed += (allowed.empty() ? "" : ", ") + entry;
      throw AmiError("parameter " + name + ": '" + value + "' is not one of " + allowed);
    }
  }
  return value;
}

}  // namespace

std::string unquoted(const std::string& text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

std::vector<std::string> list_entries(const Declaration& declaration) {
  std::vector<std::string> entries;
  for (const auto& token : tokens_of(declaration.list)) entries.push_back(unquoted(token));
  return entries;
}

Settings Settings::parse(const char* text) {
  if (text == nullptr) throw AmiError("no parameter string");
  const auto tokens = tokens_of(text);
  if (tokens.empty()) throw AmiError("empty parameter string");

  // (root (name value) ...)
  const std::string root = kRoot.name;
  const std::string expected = "parameter string is not (" + root + " (name value) ...)";
  if (tokens.size() < 3 || tokens[0] != "(" || tokens[1] != root || tokens.back() != ")")
    throw AmiError(expected + ": " + std::string(text).substr(0, 80));

  Settings settings;
  const std::size_t close = tokens.size() - 1;
  std::size_t i = 2;
  while (i < close) {
    if (tokens[i] != "(" || i + 3 >= close || tokens[i + 3] != ")")
      throw AmiError(expected + ", near token " + std::to_string(i) + " '" + tokens[i] + "'");
    const std::string& name = tokens[i + 1];
    const std::string& value = tokens[i + 2];
    if (value == "(" || value == ")") throw AmiError(expected + ", at parameter " + name);
    const Declaration* declaration = find_declaration(name);
    if (declaration == nullptr) throw AmiError("unknown parameter " + name);
    if (declaration->usage != Usage::In)
      throw AmiError("parameter " + name + " is not an input of the model");
    if (settings.values_.count(name) != 0) throw AmiError("parameter " + name + " given twice");
    settings.values_[name] = checked(*declaration, value);
    i += 4;
  }
  if (i != close) throw AmiError(expected + ": the root is not closed");

  // defaults
  for (const auto& declaration : kDeclarations)
    if (declaration.usage == Usage::In && settings.values_.count(declaration.name) == 0)
      settings.values_[declaration.name] = checked(declaration, declaration.default_value);
  return settings;
}

int Settings::integer(const std::string& name) const {
  long number = 0;
  if (!parse_integer(text(name), number)) throw AmiError("parameter " + name + " is not an integer");
  return static_cast<int>(number);
}

const std::string& Settings::text(const std::string& name) const {
  const auto found = values_.find(name);
  if (found == values_.end()) throw AmiError("no parameter " + name);
  return found->second;
}

std::string output_string(const std::map<std::string, double>& values) {
  std::ostringstream text;
  text.precision(9);
  text << "(" << kRoot.name;
  for (const auto& declaration : kDeclarations) {
    const auto found = values.find(declaration.name);
    if (declaration.usage == Usage::Out && found != values.end())
      text << " (" << declaration.name << " " << found->second << ")";
  }
  text << ")";
  return text.str();
}

}  // namespace gisdq::ami
