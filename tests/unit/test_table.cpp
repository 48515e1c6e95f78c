// Table lookup tests
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "common/error.hpp"
#include "model/table.hpp"

using husk::model::Table;

namespace {

// Slew (ns) by load (pF). Not a plane: in the first cell a plane through 0.10, 0.14, 0.12 would
// put 0.16 at (0.05, 0.005), not 0.17, so bilinear and planar lookups differ.
Table sample() {
  Table t({0.01, 0.05, 0.25}, {0.001, 0.005, 0.02});
  t.values << 0.10, 0.14, 0.30,  //
      0.12, 0.17, 0.36,          //
      0.20, 0.27, 0.50;
  return t;
}

}  // namespace

TEST(Table, ConstructorZeroes) {
  Table t({0.01, 0.1}, {0.001, 0.002, 0.004});
  ASSERT_EQ(t.values.rows(), 2);
  ASSERT_EQ(t.values.cols(), 3);
  EXPECT_EQ(t.values.abs().maxCoeff(), 0.0);
  EXPECT_NO_THROW(t.check("test"));
}

TEST(Table, ExactAtGridPoints) {
  const Table t = sample();
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) EXPECT_DOUBLE_EQ(t(t.index_1[i], t.index_2[j]), t.values(i, j)) << i << "," << j;
}

TEST(Table, BilinearOffGridFirstInterval) {
  // slew 0.02: t1 = (0.02-0.01)/(0.05-0.01) = 0.25; load 0.002: t2 = (0.002-0.001)/(0.005-0.001) = 0.25.
  // 0.75*0.75*0.10 + 0.25*0.75*0.12 + 0.75*0.25*0.14 + 0.25*0.25*0.17
  //   = 0.05625 + 0.0225 + 0.02625 + 0.010625 = 0.115625
  // (a plane through 0.10, 0.12, 0.14 would give 0.10 + 0.25*0.02 + 0.25*0.04 = 0.115.)
  EXPECT_NEAR(sample()(0.02, 0.002), 0.115625, 1e-12);
}

TEST(Table, BilinearOffGridLastInterval) {
  // slew 0.15: t1 = (0.15-0.05)/(0.25-0.05) = 0.5; load 0.0125: t2 = (0.0125-0.005)/(0.02-0.005) = 0.5.
  // 0.25*(0.17 + 0.27 + 0.36 + 0.50) = 0.25*1.30 = 0.325
  EXPECT_NEAR(sample()(0.15, 0.0125), 0.325, 1e-12);
  // slew 0.20: t1 = 0.75; load 0.008: t2 = (0.008-0.005)/0.015 = 0.2.
  // 0.25*0.8*0.17 + 0.75*0.8*0.27 + 0.25*0.2*0.36 + 0.75*0.2*0.50
  //   = 0.034 + 0.162 + 0.018 + 0.075 = 0.289
  EXPECT_NEAR(sample()(0.20, 0.008), 0.289, 1e-12);
}

TEST(Table, ExtrapolatesFromEndIntervals) {
  const Table t = sample();
  // Below the first slew, on load 0.001: t1 = (0-0.01)/0.04 = -0.25; 1.25*0.10 - 0.25*0.12 = 0.095.
  EXPECT_NEAR(t(0.0, 0.001), 0.095, 1e-12);
  // Beyond the last slew, on load 0.02: t1 = (0.35-0.05)/0.2 = 1.5; -0.5*0.36 + 1.5*0.50 = 0.57.
  EXPECT_NEAR(t(0.35, 0.02), 0.57, 1e-12);
  // Below the first load, on slew 0.05: t2 = (0-0.001)/0.004 = -0.25; 1.25*0.12 - 0.25*0.17 = 0.1075.
  EXPECT_NEAR(t(0.05, 0.0), 0.1075, 1e-12);
  // Beyond the last load, on slew 0.25: t2 = (0.035-0.005)/0.015 = 2; -1*0.27 + 2*0.50 = 0.73.
  EXPECT_NEAR(t(0.25, 0.035), 0.73, 1e-12);
  // Beyond both: t1 = 1.5, t2 = 2 on the last cell, corners v(0.05,0.005) = 0.17,
  // v(0.25,0.005) = 0.27, v(0.05,0.02) = 0.36, v(0.25,0.02) = 0.50:
  // (1-t1)(1-t2)*0.17 + t1(1-t2)*0.27 + (1-t1)t2*0.36 + t1*t2*0.50
  //   = 0.5*0.17 - 1.5*0.27 - 1*0.36 + 3*0.50 = 0.085 - 0.405 - 0.36 + 1.5 = 0.82
  EXPECT_NEAR(t(0.35, 0.035), 0.82, 1e-12);
}

TEST(Table, OnePointAxisIsConstant) {
  Table t({0.1}, {0.001, 0.003});
  t.values << 1.0, 2.0;
  EXPECT_NEAR(t(5.0, 0.002), 1.5, 1e-12);
  EXPECT_NEAR(t(-5.0, 0.004), 2.5, 1e-12);
  Table one({0.1}, {0.001});
  one.values << 0.7;
  EXPECT_EQ(one(3.0, 9.0), 0.7);
}

TEST(Table, GarbledFailsCheck) {
  Table shape = sample();
  shape.index_2.pop_back();  // 3x3 values on a 3x2 grid
  EXPECT_THROW(shape.check("test"), husk::Error);
  EXPECT_THROW(shape(0.02, 0.002), husk::Error);

  Table falling = sample();
  falling.index_1 = {0.01, 0.25, 0.05};
  EXPECT_THROW(falling.check("test"), husk::Error);

  Table repeated = sample();
  repeated.index_2 = {0.001, 0.001, 0.02};
  EXPECT_THROW(repeated.check("test"), husk::Error);

  Table nan = sample();
  nan.values(1, 2) = std::numeric_limits<double>::quiet_NaN();
  try {
    nan.check("cells.lib:7 cell_rise");
    ADD_FAILURE() << "a NaN value passed check()";
  } catch (const husk::Error& e) {
    EXPECT_NE(std::string(e.what()).find("cells.lib:7 cell_rise"), std::string::npos) << e.what();
  }

  EXPECT_THROW(Table().check("test"), husk::Error);  // empty indices
}
