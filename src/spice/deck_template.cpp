#include "spice/deck_template.h"

#include <cctype>
#include <cstdio>
#include <set>

namespace circuitsettle::spice {

std::string expand_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& template_name) {
  std::string out;
  std::set<std::string> used;
  std::size_t position = 0;
  while (true) {
    std::size_t open = text.find("{{", position);
    if (open == std::string::npos) {
      out.append(text, position, std::string::npos);
      break;
    }
    std::size_t close = text.find("}}", open + 2);
    if (close == std::string::npos)
      throw TemplateError(template_name + ": unclosed field after offset " + std::to_string(open));
    std::string name = text.substr(open + 2, close - open - 2);
    bool word = !name.empty();
    for (char c : name)
      if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) word = false;
    if (!word) throw TemplateError(template_name + ": malformed field {{" + name + "}}");
    auto found = fields.find(name);
    if (found == fields.end()) throw TemplateError(template_name + ": no value given for field {{" + name + "}}");
    out.append(text, position, open - position);
    out += found->second;
    used.insert(name);
    position = close + 2;
  }
  for (const auto& [name, value] : fields)
    if (!used.count(name)) throw TemplateError(template_name + ": value given for unknown field " + name);
  return out;
}

std::string exact(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

}  // namespace circuitsettle::spice
