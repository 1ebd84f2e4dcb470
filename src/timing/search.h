#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace circuitsettle::timing {

// Bracketed secant search for one setup or hold value: regula falsi with Anderson-Bjorck scaling,
// a refinement of Illinois. The search proposes an offset, one transient is run there and its
// outcome recorded, so several searches can share the cores in lock step. The measured value must
// grow toward the balance offset and pass the target on the way (a pushed-out delay, or how far a
// latch's held output is disturbed).

struct Outcome {
  bool valued = false;  // false when the cell did not capture, or did not settle before the end
  double value = 0;
};

struct SearchSpec {
  double target = 0;
  // The secant works on ln(value - baseline), because a pushout falls off roughly exponentially
  // with the distance from the balance. A value at or below the baseline cannot be interpolated
  // and the next step bisects instead.
  double baseline = 0;
  // -1 when the cell works at smaller offsets (setup), +1 when it works at larger ones (hold)
  int relaxed_side = -1;
  double first = 0, second = 0;
  int max_transients = 12;
  int max_widenings = 4;
  double tolerance = 0.5e-12;
};

enum class StepKind { end, widen, bisect, secant };
std::string step_name(StepKind kind);

struct SearchStep {
  StepKind kind = StepKind::end;
  double offset = 0;
  Outcome outcome;
};

struct SearchResult {
  bool found = false;
  double offset = 0;          // the working end of the last bracket
  double value = 0;           // measured there
  double failing_offset = 0;  // the other end, at most the tolerance away
  int transients = 0;
  int widenings = 0;
  std::vector<SearchStep> steps;
  std::string refusal;
};

class ConstraintSearch {
 public:
  explicit ConstraintSearch(const SearchSpec& spec);

  bool done() const { return done_; }
  double next_offset() const;
  void record(const Outcome& outcome);
  const SearchResult& result() const { return result_; }

 private:
  bool works(const Outcome& outcome) const;
  // ln(value - baseline) less its target, or nothing where the value is at or below the baseline
  std::optional<double> residual(const Outcome& outcome) const;
  void plan_next();
  void refuse(const std::string& reason);
  void classify_ends();

  SearchSpec spec_;
  SearchResult result_;
  bool done_ = false;

  // Ends of the bracket. relaxed_ lies toward the relaxed side, balance_ toward the balance.
  double relaxed_ = 0, balance_ = 0;
  Outcome relaxed_outcome_, balance_outcome_;
  // Widening doubles the distance from the end that was right at the first widening
  double anchor_ = 0;
  // residual scales of the two ends, which keep the secant from creeping up on one end
  double relaxed_weight_ = 1, balance_weight_ = 1;
  std::vector<double> widths_;  // bracket widths since the last bisection

  double next_ = 0;
  StepKind next_kind_ = StepKind::end;
};

// Runs a whole search with one transient per call of trial
SearchResult run_search(const SearchSpec& spec, const std::function<Outcome(double offset)>& trial);

}  // namespace circuitsettle::timing
