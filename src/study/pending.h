#pragma once

#include <string>
#include <vector>

namespace circuitsettle::study {

struct PendingRow {
  std::string key;
  std::string reason;
  int line = 0;
};

// Rows of signoff/pending: a key, white space, and the reason. Comment and blank lines are skipped;
// a row without a reason is refused.
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source_name);

// An accuracy gate (kit median, unseen points, timed paths) may never wait on the pending list
bool is_accuracy_gate(const std::string& key);

}  // namespace circuitsettle::study
