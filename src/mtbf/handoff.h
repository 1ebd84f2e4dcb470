#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/fit.h"
#include "meta/model_file.h"
#include "meta/sweep.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::mtbf {

using kit::Edge;
using meta::Side;

// The deepest offset every sweep times, and how far above it the master's knee must lie for each
// of the two handoff times
constexpr double kDeepestOffset = 1e-21;
constexpr double kLateKneeDecades = 5;
constexpr double kEarlyKneeDecades = 9;
constexpr double kHandoffStep = 10e-12;
// Offsets timed above the knee, so that the record shows where the slave takes over
constexpr double kAboveKnee = 10;

// The master's knee on one side: the offset at which it settles exactly when the clock returns
double knee(const meta::SideModel& master, double handoff);
// The larger knee of an edge's two sides, which bounds the handoff search
double edge_knee(const meta::EdgeRecord& master, double handoff);

// Two handoff times for a cell and corner and a third for playback between them. The later one
// puts the master's knee kLateKneeDecades above the deepest offset on every edge and side, the
// earlier one kEarlyKneeDecades, both rounded down to kHandoffStep, and the third half way between
// them, rounded down too. Refused when the earlier one
// is shorter than the kit's minimum clock pulse.
struct HandoffTimes {
  double early = 0, late = 0, playback = 0;
};
HandoffTimes choose_handoffs(const meta::ModelFile& master, double min_pulse);

// The handoff search on the plan of an offset sweep: clock back at handoff, the slave's loop nets
// timed, the bisection bracketed by the master's delta0 plus and minus the knee, and offsets timed
// from one decade above the knee down to the deepest
void make_handoff_plan(meta::BenchPlan& plan, const meta::EdgeRecord& master, double handoff);

// A window long enough for the deepest offset on the slave, guessed from the master's deepest
// settling; the sweep's own line widens it where it falls short
double first_handoff_window(const meta::EdgeRecord& master);

// One side's slave band. A band that starts at or above that side's knee is refused.
meta::BandFit fit_handoff_side(const std::vector<meta::LogPoint>& points, double side_knee);

}  // namespace circuitsettle::mtbf
