#include "study/study.h"

#include "kit/cells.h"
#include "kit/corners.h"
#include "meta/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace circuitsettle::study {

using smallsig::Method;

namespace {

std::vector<double> deep_slopes(const meta::ModelFile& model) {
  std::vector<double> slopes;
  for (auto edge : {meta::Edge::rise, meta::Edge::fall})
    for (const auto& side : model.edge(edge).sides) slopes.push_back(side.tau_deep);
  if (slopes.size() != 4) throw std::runtime_error(model.cell + " " + model.corner + ": the model does not hold both sides of both edges");
  for (double slope : slopes)
    if (!(slope > 0) || !std::isfinite(slope)) throw std::runtime_error(model.cell + " " + model.corner + ": a deep slope is not positive");
  return slopes;
}

std::string format(const char* pattern, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string ps(double seconds) { return format("%.2f", seconds * 1e12); }
std::string percent(double ratio) { return format("%+.1f", ratio * 100); }

const meta::SideModel& side_of(const meta::EdgeRecord& edge, meta::Side side) {
  for (const auto& entry : edge.sides)
    if (entry.side == side) return entry;
  throw std::runtime_error("an edge of the model has no " + meta::side_name(side) + " side");
}

bool has_reference(const StudyRow& row) { return row.transient && row.estimate; }

// The reference, then tau_ss of every method with its error in brackets where there is a reference
void append_methods(const StudyRow& row, std::vector<std::string>& cells) {
  std::optional<double> reference;
  if (row.transient) reference = reference_tau(*row.transient);
  cells.push_back(reference ? ps(*reference) : "none");
  for (Method method : smallsig::methods()) {
    const auto& result = row.estimate->method(method);
    if (!result.tau) {
      cells.push_back("missing");
      continue;
    }
    std::string cell = ps(*result.tau);
    if (reference) cell += " (" + percent(relative_error(*result.tau, *reference)) + ")";
    cells.push_back(cell);
  }
}

}  // namespace

std::vector<StudyRow> collect_rows(const std::filesystem::path& cells_dir, const std::filesystem::path& corners_file,
                                   const std::filesystem::path& models_dir) {
  std::vector<std::string> cells;
  for (const auto& entry : std::filesystem::directory_iterator(cells_dir))
    if (entry.path().extension() == ".toml") cells.push_back(entry.path().stem().string());
  std::sort(cells.begin(), cells.end());

  std::vector<StudyRow> rows;
  for (const auto& cell : cells) {
    auto description = kit::load_cell(cells_dir, cell);
    for (const auto& corner : kit::read_corners(corners_file)) {
      std::optional<smallsig::CellEstimate> estimate;
      std::string problem;
      try {
        estimate = smallsig::read_estimate(smallsig::estimate_file(corner.name, cell));
      } catch (const std::exception& error) {
        problem = error.what();
      }
      for (auto loop : balance::cell_loops(description)) {
        StudyRow row;
        row.cell = cell;
        row.corner = corner.name;
        row.loop = loop;
        row.problem = problem;
        if (estimate) {
          if (const auto* found = estimate->loop(loop))
            row.estimate = *found;
          else
            row.problem = "the estimate has no " + balance::loop_name(loop) + " loop";
        }
        // the offset sweep times the loop that goes metastable at the active or closing edge, the
        // handoff sweeps the slave
        if (loop != balance::Loop::slave) {
          row.transient = meta::read_model(models_dir / corner.name / (cell + ".toml"));
        } else {
          auto record_path = models_dir / corner.name / (cell + ".mtbf.toml");
          if (std::filesystem::exists(record_path)) row.transient = slave_reference(mtbf::read_record(record_path));
        }
        rows.push_back(row);
      }
    }
  }
  return rows;
}

meta::ModelFile slave_reference(const mtbf::MtbfRecord& record) {
  meta::ModelFile model;
  model.cell = record.cell;
  model.corner = record.corner;
  for (const auto& edge : record.edges) {
    if (edge.handoffs.empty()) throw std::runtime_error(record.cell + " " + record.corner + ": an edge without handoffs");
    meta::EdgeRecord lines;
    lines.edge = edge.edge;
    for (std::size_t s = 0; s < 2; ++s) {
      meta::SideModel side;
      side.side = edge.handoffs.front().sides.at(s).side;
      for (const auto& handoff : edge.handoffs) {
        side.tau += handoff.sides.at(s).tau / static_cast<double>(edge.handoffs.size());
        side.tau_deep += handoff.sides.at(s).tau_deep / static_cast<double>(edge.handoffs.size());
      }
      lines.sides.push_back(side);
    }
    model.edges.push_back(lines);
  }
  if (model.edges.size() != 2) throw std::runtime_error(record.cell + " " + record.corner + ": the record holds no handoffs");
  return model;
}

double reference_tau(const meta::ModelFile& model) {
  auto slopes = deep_slopes(model);
  double sum = 0;
  for (double slope : slopes) sum += slope;
  return sum / static_cast<double>(slopes.size());
}

double reference_spread(const meta::ModelFile& model) {
  auto slopes = deep_slopes(model);
  auto [least, greatest] = std::minmax_element(slopes.begin(), slopes.end());
  return (*greatest - *least) / reference_tau(model);
}

double relative_error(double estimate, double reference) {
  if (!(reference > 0) || !std::isfinite(reference) || !std::isfinite(estimate))
    throw std::invalid_argument("relative_error: the reference must be positive and both values finite");
  return (estimate - reference) / reference;
}

MethodSummary summarise(const std::vector<StudyRow>& rows, Method method, bool slave_loops) {
  MethodSummary summary;
  summary.method = method;
  std::vector<double> errors;
  for (const auto& row : rows) {
    if (!has_reference(row) || (row.loop == balance::Loop::slave) != slave_loops) continue;
    const auto& result = row.estimate->method(method);
    if (!result.tau) {
      ++summary.missing;
      continue;
    }
    double error = relative_error(*result.tau, reference_tau(*row.transient));
    if (errors.empty() || std::fabs(error) > std::fabs(summary.worst)) {
      summary.worst = error;
      summary.worst_row = row.cell + " " + row.corner;
    }
    errors.push_back(error);
  }
  summary.rows = static_cast<int>(errors.size());
  if (errors.empty()) return summary;

  double sum = 0;
  for (double error : errors) sum += std::fabs(error);
  summary.mean_abs = sum / static_cast<double>(errors.size());
  std::sort(errors.begin(), errors.end());
  std::size_t middle = errors.size() / 2;
  summary.median = errors.size() % 2 ? errors[middle] : 0.5 * (errors[middle - 1] + errors[middle]);
  return summary;
}

std::string format_study(const std::vector<StudyRow>& rows) {
  std::ostringstream out;

  // transient references
  std::vector<std::vector<std::string>> table;
  for (const auto& row : rows) {
    if (!row.transient) continue;
    std::vector<std::string> cells = {row.cell, row.corner, balance::loop_name(row.loop)};
    for (auto edge : {meta::Edge::rise, meta::Edge::fall})
      for (auto side : {meta::Side::capture, meta::Side::miss}) {
        const auto& model = side_of(row.transient->edge(edge), side);
        cells.push_back(ps(model.tau) + " / " + ps(model.tau_deep));
      }
    cells.push_back(ps(reference_tau(*row.transient)));
    cells.push_back(format("%.1f", reference_spread(*row.transient) * 100));
    table.push_back(cells);
  }
  out << "Transient tau\n~~~~~~~~~~~~~\n\n"
      << "Each side gives the slope of its band and of the band's deepest decade (ps). A slave's sides\n"
      << "are the means of its two handoff sweeps. The reference is the mean of the four deep slopes, and\n"
      << "the spread is their range over it.\n\n"
      << meta::rst_table({"Cell", "Corner", "Loop", "Rise capture", "Rise miss", "Fall capture", "Fall miss",
                          "Reference (ps)", "Spread (%)"},
                         table);

  // small-signal tau of the loops that go metastable at the active edge
  table.clear();
  std::vector<std::string> missing;
  for (const auto& row : rows) {
    if (!row.estimate) {
      missing.push_back(row.cell + " at " + row.corner + ", " + balance::loop_name(row.loop) + ": " + row.problem);
      continue;
    }
    if (row.loop == balance::Loop::slave) continue;
    std::vector<std::string> cells = {row.cell, row.corner, balance::loop_name(row.loop)};
    append_methods(row, cells);
    table.push_back(cells);
  }
  out << "\nSmall-signal tau of master and latch loops\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << "Each method gives tau_ss (ps) and, in brackets, its error against the transient reference (%).\n\n"
      << meta::rst_table({"Cell", "Corner", "Loop", "Reference", "Kit", "Linearised strong", "Charge-sheet strong",
                          "Linearised balance", "Charge-sheet balance"},
                         table);

  // slave loops
  table.clear();
  for (const auto& row : rows) {
    if (row.loop != balance::Loop::slave || !row.estimate) continue;
    std::vector<std::string> cells = {row.cell, row.corner};
    append_methods(row, cells);
    table.push_back(cells);
  }
  out << "\nSmall-signal tau of slave loops\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << "The slave's tau_ss is taken with the clock at its idle level. Its reference comes from the\n"
      << "handoff sweeps, and a row without them shows none.\n\n"
      << meta::rst_table({"Cell", "Corner", "Reference", "Kit", "Linearised strong", "Charge-sheet strong",
                          "Linearised balance", "Charge-sheet balance"},
                         table);

  // loop transconductance of the fits
  table.clear();
  for (const auto& row : rows) {
    if (!row.estimate) continue;
    std::vector<std::string> cells = {row.cell, row.corner, balance::loop_name(row.loop)};
    for (Method method : smallsig::methods()) {
      if (method == Method::kit) continue;
      const auto& result = row.estimate->method(method);
      cells.push_back(result.tau ? percent(result.loop_gm_error) : "missing");
    }
    table.push_back(cells);
  }
  out << "\nLoop transconductance of the fits\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << "Sum of gm over the transistors whose gate is a loop net, against the kit's sum at the same bias (%).\n\n"
      << meta::rst_table({"Cell", "Corner", "Loop", "Linearised strong", "Charge-sheet strong", "Linearised balance",
                          "Charge-sheet balance"},
                         table);

  // per method
  for (bool slave_loops : {false, true}) {
    table.clear();
    for (Method method : smallsig::methods()) {
      auto summary = summarise(rows, method, slave_loops);
      if (summary.rows == 0) {
        table.push_back({smallsig::method_name(method), "0", std::to_string(summary.missing), "", "", "", ""});
        continue;
      }
      table.push_back({smallsig::method_name(method), std::to_string(summary.rows), std::to_string(summary.missing),
                       percent(summary.median), format("%.1f", summary.mean_abs * 100), percent(summary.worst),
                       summary.worst_row});
    }
    out << (slave_loops ? "\nError of each method on slave loops\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
                          "Over the slave rows with a reference from the handoff sweeps.\n\n"
                        : "\nError of each method\n~~~~~~~~~~~~~~~~~~~~\n\n"
                          "Over the master and latch rows with a transient reference.\n\n")
        << meta::rst_table({"Method", "Rows", "Missing", "Median (%)", "Mean abs (%)", "Worst (%)", "Worst row"}, table);
  }

  if (!missing.empty()) {
    out << "\nRows without an estimate:\n\n";
    for (const auto& line : missing) out << "* " << line << "\n";
  }
  return out.str();
}

std::string format_csv(const std::vector<StudyRow>& rows) {
  std::ostringstream out;
  out << "cell,corner,loop,method,tau,reference,error\n";
  for (const auto& row : rows) {
    if (!row.estimate) continue;
    for (Method method : smallsig::methods()) {
      const auto& result = row.estimate->method(method);
      if (!result.tau) continue;
      out << row.cell << "," << row.corner << "," << balance::loop_name(row.loop) << "," << smallsig::method_name(method)
          << "," << format("%.6e", *result.tau);
      if (row.transient) {
        double reference = reference_tau(*row.transient);
        out << "," << format("%.6e", reference) << "," << format("%.6f", relative_error(*result.tau, reference));
      } else {
        out << ",,";
      }
      out << "\n";
    }
  }
  return out.str();
}

}  // namespace circuitsettle::study
