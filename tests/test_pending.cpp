#include "study/pending.h"

#include <gtest/gtest.h>

using namespace circuitsettle::study;

TEST(Pending, ReadsRowsAndSkipsComments) {
  auto rows = parse_pending("# open items\n\ncircuitsettle:cells:sg13g2_dllrq_1   not characterised yet\n", "case");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].key, "circuitsettle:cells:sg13g2_dllrq_1");
  EXPECT_EQ(rows[0].reason, "not characterised yet");
  EXPECT_EQ(rows[0].line, 3);
}

TEST(Pending, RefusesRowWithoutReasonOrCheck) {
  EXPECT_THROW(parse_pending("sample:spec:balance_sg13g2_dlhq_1\n", "case"), std::runtime_error);
  EXPECT_THROW(parse_pending("sample:spec:balance_sg13g2_dlhq_1   \n", "case"), std::runtime_error);
  EXPECT_THROW(parse_pending("justaword because\n", "case"), std::runtime_error);
}

TEST(Pending, AccuracyGatesAreRecognised) {
  EXPECT_TRUE(is_accuracy_gate("sample:spec:tau_playback_sg13g2_dfrbp_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:balance_sg13g2_dlhq_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:playback_points_sg13g2_dlhq_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:*"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec"));
  EXPECT_TRUE(is_accuracy_gate("library:reference"));
  EXPECT_TRUE(is_accuracy_gate("library:arcs:sg13g2_dfrbp_1/tt"));
  EXPECT_TRUE(is_accuracy_gate("circuitsettle:paths:sync2"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:kick_sg13g2_dfrbp_1_slave"));
  EXPECT_TRUE(is_accuracy_gate("library:spec:handoff_playback_sg13g2_sdfbbp_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:handoff_points_sg13g2_dfrbp_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:window_check_sg13g2_dfrbp_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:chain_check_sg13g2_dfrbp_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:linear_kick_sg13g2_dlhq_1"));
  EXPECT_TRUE(is_accuracy_gate("library:spec:gate_capacitance_sg13g2_dlhq_1"));
  EXPECT_TRUE(is_accuracy_gate("sample:spec:constraint_sg13g2_dfrbp_1_hold_rise"));
  EXPECT_TRUE(is_accuracy_gate("library:spec:constraint_sg13g2_dlhq_1_setup_fall"));
}

TEST(Pending, OtherRowsAreNotGates) {
  EXPECT_FALSE(is_accuracy_gate("sample:liberty:sg13g2_dfrbp_1/tt/present"));
  EXPECT_FALSE(is_accuracy_gate("circuitsettle:cells:sg13g2_dllrq_1"));
  EXPECT_FALSE(is_accuracy_gate("sample:spec:tau_playbac"));
  EXPECT_FALSE(is_accuracy_gate("sample:faults:swapped_edges"));
  EXPECT_FALSE(is_accuracy_gate("sample:spec:kic"));
  EXPECT_FALSE(is_accuracy_gate("circuitsettle:misses:kick_sg13g2_dfrbp_1_master"));
  EXPECT_FALSE(is_accuracy_gate("sample:spec:constrain"));
}
