#pragma once

#include "balance/operating_point.h"
#include "device/devices.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/output.h"

#include <array>
#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::device {

// Reverse body bias of the second set of curves, V
constexpr double kBodyBias = 0.6;
// Steps of every swept voltage from 0 to VDD, so each curve has 49 points (25 mV at 1.2 V)
constexpr int kSweepSteps = 48;

enum class CurveKind { transfer, output };

// One swept curve. Voltages are magnitudes here, and the deck applies the device's polarity.
struct Curve {
  CurveKind kind = CurveKind::transfer;
  double body = 0;   // |Vsb|
  double held = 0;   // |Vds| of a transfer curve, |Vgs| of an output curve
};

struct SweepPlan {
  LoopDevice device;
  kit::Corner corner;
  std::string stamp;
  std::string header;
  std::vector<double> body_levels;   // |Vsb|
  std::vector<double> drain_levels;  // |Vds| of the transfer curves
  std::vector<double> gate_levels;   // |Vgs| of the output curves
  int steps = kSweepSteps;

  std::vector<Curve> curves() const;
  int points() const { return static_cast<int>(curves().size()) * (steps + 1); }
};

// Transfer curves at Vds = 0.05 V, VDD/2 and VDD, output curves at Vgs = VDD/3 to VDD in steps of
// VDD/6, each at Vsb = 0 and at kBodyBias
SweepPlan sweep_plan(const kit::Kit& kit, const LoopDevice& device, const kit::Corner& corner);
SweepPlan sweep_plan(const LoopDevice& device, const kit::Corner& corner, const std::string& stamp);

enum class DeckKind { iv, cv };
std::string deck_kind_name(DeckKind kind);
std::string render_device_deck(const SweepPlan& plan, DeckKind kind, const std::string& template_text);

struct SweepPoint {
  int curve = 0;
  double vg = 0, vd = 0, vs = 0, vb = 0;  // node voltages, V
  double id = 0;  // A, current into the drain terminal (negative for a conducting p-channel device)
  balance::OperatingPoint op;
};

struct DeviceSweep {
  LoopDevice device;
  std::string corner;
  double vdd = 0;
  double temperature = 0;
  double body_bias = kBodyBias;
  std::vector<Curve> curves;
  std::vector<SweepPoint> points;
  std::string iv_key, cv_key;  // SHA-256 of each deck
  double iv_cpu_seconds = 0, cv_cpu_seconds = 0;
  bool from_cache = false;
};

// Reads both decks' outputs against the plan. A missing, repeated, extra or garbled value, a point
// with an error line, a point off the plan's grid and a truncated output all throw.
DeviceSweep read_device_sweep(const SweepPlan& plan, const spice::DeckOutput& iv, const spice::DeckOutput& cv,
                              const std::string& iv_source, const std::string& cv_source);

std::string format_device_sweep(const DeviceSweep& sweep);
DeviceSweep parse_device_sweep(const std::string& text, const std::string& source_name);

// Overdrive Vgs - Vth with the device's polarity applied, V
double overdrive(const SweepPoint& point, Channel channel);

}  // namespace circuitsettle::device
