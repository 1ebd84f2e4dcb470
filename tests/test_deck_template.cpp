#include "spice/deck_template.h"

#include <gtest/gtest.h>

#include <cstdlib>

using circuitsettle::spice::exact;
using circuitsettle::spice::expand_template;
using circuitsettle::spice::TemplateError;

TEST(DeckTemplate, FillsFieldsAndKeepsSpiceBraces) {
  std::string text = "* {{title}}\nv1 a 0 {vdd}\nc1 a 0 {{load}}\n";
  auto deck = expand_template(text, {{"title", "probe"}, {"load", "5e-15"}}, "probe.sp");
  EXPECT_EQ(deck, "* probe\nv1 a 0 {vdd}\nc1 a 0 5e-15\n");
}

TEST(DeckTemplate, RefusesFieldWithoutValue) {
  EXPECT_THROW(expand_template("{{title}} {{load}}", {{"title", "x"}}, "t"), TemplateError);
}

TEST(DeckTemplate, RefusesValueTheTemplateNeverUses) {
  EXPECT_THROW(expand_template("{{title}}", {{"title", "x"}, {"load", "1"}}, "t"), TemplateError);
}

TEST(DeckTemplate, RefusesMalformedOrUnclosedField) {
  EXPECT_THROW(expand_template("{{bad name}}", {}, "t"), TemplateError);
  EXPECT_THROW(expand_template("{{title", {{"title", "x"}}, "t"), TemplateError);
}

TEST(DeckTemplate, ExactKeepsEveryDigit) {
  double value = 0.907912345678901e-9;
  EXPECT_EQ(std::strtod(exact(value).c_str(), nullptr), value);
  EXPECT_EQ(std::strtod(exact(value + 1e-25).c_str(), nullptr), value + 1e-25);
}
