#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace circuitsettle::spice {

struct TemplateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Fields are written {{name}}, so SPICE's own {expression} braces pass through untouched.
std::string expand_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& template_name);

// Seventeen significant digits, so a value reaches the deck exactly
std::string exact(double value);

}  // namespace circuitsettle::spice
