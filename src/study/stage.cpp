#include "study/stage.h"

#include "spice/hash.h"
#include "study/pending.h"
#include "study/study.h"

#include <iostream>

namespace circuitsettle::study {

int command_study(const kit::Options&) {
  auto rows = collect_rows("cells", "corners.toml", "models");
  spice::write_text_atomic("build/study/study.csv", format_csv(rows));
  std::cout << format_study(rows);
  return 0;
}

int command_pending(const kit::Options& options) {
  std::string file = options.get("check");
  auto rows = parse_pending(spice::read_text(file), file);
  int gates = 0;
  for (const auto& row : rows)
    if (is_accuracy_gate(row.key)) {
      std::cerr << file << ":" << row.line << ": accuracy gate " << row.key << " may not wait on the pending list\n";
      ++gates;
    }
  std::cout << rows.size() << " pending rows, " << gates << " of them accuracy gates\n";
  return gates ? 1 : 0;
}

}  // namespace circuitsettle::study
