#include "timing/search.h"

#include "spice/deck_template.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace circuitsettle::timing {

using spice::exact;

std::string step_name(StepKind kind) {
  switch (kind) {
    case StepKind::end: return "end";
    case StepKind::widen: return "widen";
    case StepKind::bisect: return "bisect";
    case StepKind::secant: return "secant";
  }
  return "unknown";
}

ConstraintSearch::ConstraintSearch(const SearchSpec& spec) : spec_(spec) {
  if (spec.relaxed_side != 1 && spec.relaxed_side != -1)
    throw std::invalid_argument("constraint search: relaxed_side must be +1 or -1");
  if (!(spec.tolerance > 0) || spec.max_transients < 2 || spec.max_widenings < 0)
    throw std::invalid_argument("constraint search: tolerance, transient or widening limit makes no search");
  if (!std::isfinite(spec.first) || !std::isfinite(spec.second) || !std::isfinite(spec.target) ||
      !std::isfinite(spec.baseline))
    throw std::invalid_argument("constraint search: bracket, target or baseline is not finite");
  if (!(spec.target > spec.baseline))
    throw std::invalid_argument("constraint search: the target must lie above the baseline");
  if (spec.first == spec.second) {
    refuse("the seeded bracket has no width");
    return;
  }
  next_ = spec.first;
  next_kind_ = StepKind::end;
}

double ConstraintSearch::next_offset() const {
  if (done_) throw std::logic_error("constraint search: no next offset after the search has ended");
  return next_;
}

bool ConstraintSearch::works(const Outcome& outcome) const {
  return outcome.valued && outcome.value <= spec_.target;
}

std::optional<double> ConstraintSearch::residual(const Outcome& outcome) const {
  if (!outcome.valued || !(outcome.value > spec_.baseline)) return std::nullopt;
  return std::log(outcome.value - spec_.baseline) - std::log(spec_.target - spec_.baseline);
}

void ConstraintSearch::refuse(const std::string& reason) {
  done_ = true;
  result_.found = false;
  result_.refusal = reason;
}

void ConstraintSearch::record(const Outcome& outcome) {
  if (done_) throw std::logic_error("constraint search: outcome recorded after the search has ended");
  if (outcome.valued && !std::isfinite(outcome.value))
    throw std::invalid_argument("constraint search: a transient gave a value that is not finite");
  double offset = next_;
  result_.steps.push_back({next_kind_, offset, outcome});
  ++result_.transients;

  switch (next_kind_) {
    case StepKind::end:
      if (result_.steps.size() == 1) {
        next_ = spec_.second;
        return;
      }
      {
        const auto& first = result_.steps[0];
        bool first_relaxed = spec_.relaxed_side * (first.offset - offset) > 0;
        relaxed_ = first_relaxed ? first.offset : offset;
        relaxed_outcome_ = first_relaxed ? first.outcome : outcome;
        balance_ = first_relaxed ? offset : first.offset;
        balance_outcome_ = first_relaxed ? outcome : first.outcome;
      }
      classify_ends();
      return;

    case StepKind::widen:
      // The end that was on the wrong side now lies between the new end and the other one, on the
      // same side as the other one, so it becomes the tighter end of that side.
      ++result_.widenings;
      if (spec_.relaxed_side * (offset - relaxed_) > 0) {
        balance_ = relaxed_;
        balance_outcome_ = relaxed_outcome_;
        relaxed_ = offset;
        relaxed_outcome_ = outcome;
      } else {
        relaxed_ = balance_;
        relaxed_outcome_ = balance_outcome_;
        balance_ = offset;
        balance_outcome_ = outcome;
      }
      classify_ends();
      return;

    case StepKind::bisect:
    case StepKind::secant: {
      bool moved_relaxed = works(outcome);
      Outcome& replaced = moved_relaxed ? relaxed_outcome_ : balance_outcome_;
      // Anderson-Bjorck: the end that stays is scaled by how much the new point gained on the one
      // it replaces, or halved as in Illinois where it gained nothing. Plain Illinois halving crept
      // up on the steep side of a pushout curve and took several transients more.
      auto gained = residual(outcome), had = residual(replaced);
      if (next_kind_ == StepKind::secant && gained && had) {
        double scale = 1 - *gained / *had;
        if (!(scale > 0)) scale = 0.5;
        (moved_relaxed ? balance_weight_ : relaxed_weight_) *= scale;
      } else {
        relaxed_weight_ = balance_weight_ = 1;
      }
      (moved_relaxed ? relaxed_ : balance_) = offset;
      (moved_relaxed ? relaxed_weight_ : balance_weight_) = 1;
      replaced = outcome;
      plan_next();
      return;
    }
  }
}

void ConstraintSearch::classify_ends() {
  bool relaxed_works = works(relaxed_outcome_);
  bool balance_works = works(balance_outcome_);
  std::string bracket = "[" + exact(std::min(relaxed_, balance_)) + ", " + exact(std::max(relaxed_, balance_)) + "] s";

  if (relaxed_works && !balance_works) {
    plan_next();
    return;
  }
  if (!relaxed_works && balance_works) {
    refuse("the cell fails toward the relaxed side of " + bracket + " and works toward the balance");
    return;
  }
  if (result_.widenings >= spec_.max_widenings) {
    refuse("the bracket " + bracket + " still does not straddle the target after " +
           std::to_string(result_.widenings) + " widenings: both ends " + (relaxed_works ? "work" : "fail"));
    return;
  }
  if (result_.transients >= spec_.max_transients) {
    refuse("the bracket " + bracket + " does not straddle the target, and the " +
           std::to_string(spec_.max_transients) + " transients are spent");
    return;
  }
  // Both work: the balance end moves further toward the balance. Both fail: the relaxed end moves
  // further out. Either way its distance from the anchor doubles.
  if (result_.widenings == 0) anchor_ = relaxed_works ? relaxed_ : balance_;
  double wrong = relaxed_works ? balance_ : relaxed_;
  next_kind_ = StepKind::widen;
  next_ = anchor_ + 2 * (wrong - anchor_);
}

void ConstraintSearch::plan_next() {
  double width = std::fabs(balance_ - relaxed_);
  if (width <= spec_.tolerance) {
    done_ = true;
    result_.found = true;
    result_.offset = relaxed_;
    result_.value = relaxed_outcome_.value;
    result_.failing_offset = balance_;
    return;
  }
  if (result_.transients >= spec_.max_transients) {
    refuse("no convergence to " + exact(spec_.tolerance) + " s within " + std::to_string(spec_.max_transients) +
           " transients; the bracket is still [" + exact(std::min(relaxed_, balance_)) + ", " +
           exact(std::max(relaxed_, balance_)) + "] s");
    return;
  }

  // An end with no value counts as above the target, and there is nothing to interpolate with.
  // Where the value levels off at both ends the secant can go three steps without halving the
  // bracket, and then the next step bisects too.
  widths_.push_back(width);
  bool slow = widths_.size() > 3 && width > 0.5 * widths_[widths_.size() - 4];
  auto relaxed_residual = residual(relaxed_outcome_), balance_residual = residual(balance_outcome_);
  if (!relaxed_residual || !balance_residual || slow) {
    widths_.clear();
    next_kind_ = StepKind::bisect;
    next_ = 0.5 * (relaxed_ + balance_);
    return;
  }

  double below = *relaxed_residual * relaxed_weight_;
  double above = *balance_residual * balance_weight_;
  double fraction = -below / (above - below);
  double step = balance_ - relaxed_;
  double offset = relaxed_ + fraction * step;

  // A secant point within half the tolerance of an end closes the bracket slowly, because regula
  // falsi then creeps up on that end. It is moved to exactly half the tolerance inside instead,
  // which ends the search at once when the answer lies that close.
  double margin = 0.5 * spec_.tolerance;
  double direction = step > 0 ? 1 : -1;
  double lowest = relaxed_ + direction * margin, highest = balance_ - direction * margin;
  if (direction * (offset - lowest) < 0) offset = lowest;
  if (direction * (offset - highest) > 0) offset = highest;
  next_kind_ = StepKind::secant;
  next_ = offset;
}

SearchResult run_search(const SearchSpec& spec, const std::function<Outcome(double offset)>& trial) {
  ConstraintSearch search(spec);
  // record() ends the search by its transient limit, so this loop is bounded by it
  while (!search.done()) search.record(trial(search.next_offset()));
  return search.result();
}

}  // namespace circuitsettle::timing
