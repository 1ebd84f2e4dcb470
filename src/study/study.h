#pragma once

#include "meta/model_file.h"
#include "mtbf/record.h"
#include "smallsig/estimate.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace circuitsettle::study {

// One cell, corner and loop of the study. Master and latch rows carry the offset sweep's model, and
// slave rows the lines of the handoff sweeps where models/CORNER/CELL.mtbf.toml holds them.
struct StudyRow {
  std::string cell, corner;
  balance::Loop loop = balance::Loop::latch;
  std::optional<meta::ModelFile> transient;
  std::optional<smallsig::LoopEstimate> estimate;
  std::string problem;  // why the estimate or the transient model is missing
};

// Every cell of cells_dir at every corner of corners_file, each loop a row: the estimate from
// build/study where there is one (or the reason there is none) and the transient model from
// models_dir for master and latch rows
std::vector<StudyRow> collect_rows(const std::filesystem::path& cells_dir, const std::filesystem::path& corners_file,
                                   const std::filesystem::path& models_dir);

// Reference for the small-signal tau: the mean of the deep slopes of both sides of both data
// edges, because the linearised loop describes the balance point itself, where the sweeps end
double reference_tau(const meta::ModelFile& model);
// Largest minus smallest of those four deep slopes, over their mean
double reference_spread(const meta::ModelFile& model);

// (estimate - reference) / reference
double relative_error(double estimate, double reference);

struct MethodSummary {
  smallsig::Method method = smallsig::Method::kit;
  int rows = 0;
  int missing = 0;
  double median = 0;      // of the signed errors
  double mean_abs = 0;
  double worst = 0;       // signed error of largest magnitude; a tie goes to the earlier row
  std::string worst_row;  // cell corner
};

// Over the rows with a transient reference, in the order given: the master and latch rows, or the
// slave rows alone
MethodSummary summarise(const std::vector<StudyRow>& rows, smallsig::Method method, bool slave_loops = false);

// A slave loop's transient lines as a model: each side of each edge with the mean of the two
// handoff sweeps' fitted and deep slopes
meta::ModelFile slave_reference(const mtbf::MtbfRecord& record);

// reStructuredText tables for doc/study_results.rst
std::string format_study(const std::vector<StudyRow>& rows);

// One line per row and method with a tau, for scripts/plot_study.py
std::string format_csv(const std::vector<StudyRow>& rows);

}  // namespace circuitsettle::study
