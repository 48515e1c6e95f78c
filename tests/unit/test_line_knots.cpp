// Line knots off the group grid
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <vector>

#include "model/aged.hpp"

using husk::model::line_knots;
using husk::model::Table;

namespace {

constexpr double ps = 1e-12, ff = 1e-15;
constexpr double tolerance_ps = 1e-9;

Table table_of(const std::vector<double>& slews_ps, const std::vector<double>& loads_ff,
               const std::vector<std::vector<double>>& values_ps) {
  std::vector<double> slews, loads;
  for (double slew : slews_ps) slews.push_back(slew * ps);
  for (double load : loads_ff) loads.push_back(load * ff);
  Table table(slews, loads);
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) table.values(i, j) = values_ps[i][j] * ps;
  return table;
}

// The whole grid and the group grid inside it (slew 40 ps and loads 3 and 9 fF left out), with
// two knots. D_all bends along load differently at each knot, and no two corners of a group grid
// cell are equal.
const std::vector<double> whole_slews{20, 40, 60, 100}, whole_loads{1, 3, 5, 9, 13};
const std::vector<double> group_slews{20, 60, 100}, group_loads{1, 5, 13};

std::vector<Table> all_tables() {
  return {table_of(whole_slews, whole_loads, {{4, 7, 8, 12, 15}, {5, 8, 9, 14, 18}, {6, 8, 10, 18, 22}, {7, 11, 14, 26, 30}}),
          table_of(whole_slews, whole_loads,
                   {{8, 14, 17, 25, 31}, {12, 18, 19, 28, 37}, {13, 16, 20, 30, 44}, {15, 22, 25, 45, 50}})};
}

std::vector<Table> line_tables() {
  return {table_of(group_slews, group_loads, {{1, 2, 5}, {2, 3, 9}, {3, 4, 12}}),
          table_of(group_slews, group_loads, {{2, 4, 11}, {3, 6, 18}, {5, 10, 20}})};
}

// A 2 x 2 group grid at slews 20 and 60 ps and loads 5 and 13 fF, whose whole grid adds 9 fF. At
// 20 ps D_all runs low, middle and high at 5, 9 and 13 fF, and the line runs from 2 to 6 ps.
double flat_cell_value(double low, double middle, double high) {
  auto all = table_of({20, 60}, {5, 9, 13}, {{low, middle, high}, {50, 60, 80}});
  auto line = table_of({20, 60}, {5, 13}, {{2, 6}, {3, 7}});
  return line_knots({all}, {line}, 20 * ps, 9 * ff).at(0) / ps;
}

}  // namespace

TEST(LineKnots, LastCellOffTheGroupGridWorkedByHand) {
  // Take 90 ps and 11 fF, in the group grid's last cell on each axis: t = (90 - 60) / 40 = 0.75
  // between the slews 60 and 100 ps, u = (11 - 5) / 8 = 0.75 between the loads 5 and 13 fF
  auto values = line_knots(all_tables(), line_tables(), 90 * ps, 11 * ff);
  ASSERT_EQ(values.size(), 2u);

  // Work out the first knot. D_all at 11 fF is mid-way between 9 and 13 fF on the whole grid.
  //   60 ps: D_all 10, 20, 22 at 5, 11, 13 fF, share (20 - 10) / 12 = 5/6; line 3 + 6 (5/6) = 8
  //   100 ps: D_all 14, 28, 30, share 14 / 16 = 7/8; line 4 + 8 (7/8) = 11
  //   in slew: 8 + (11 - 8) 0.75 = 10.25 ps
  // Linear in load it would be 7.5 and 10, so 9.375 ps, and with t taken from the other end 8.75 ps.
  std::printf("first knot at 90 ps, 11 fF: %.6f ps\n", values[0] / ps);
  EXPECT_NEAR(values[0] / ps, 10.25, tolerance_ps);
  for (double wrong : {9.375, 8.75}) EXPECT_GT(std::fabs(values[0] / ps - wrong), 0.5) << wrong;

  // Work out the second knot from its own D_all
  //   60 ps: D_all 20, 37, 44, share 17 / 24; line 6 + 12 (17/24) = 14.5
  //   100 ps: D_all 25, 47.5, 50, share 22.5 / 25 = 0.9; line 10 + 10 (0.9) = 19
  //   in slew: 14.5 + (19 - 14.5) 0.75 = 17.875 ps
  // With the first knot's shares it would be 16 and 18.75, so 18.0625 ps; linear in load 16.875 ps.
  std::printf("second knot at 90 ps, 11 fF: %.6f ps\n", values[1] / ps);
  EXPECT_NEAR(values[1] / ps, 17.875, tolerance_ps);
  for (double wrong : {18.0625, 16.875}) EXPECT_GT(std::fabs(values[1] / ps - wrong), 0.15) << wrong;
}

TEST(LineKnots, FirstCellOffTheGroupGridWorkedByHand) {
  // Take 30 ps and 3 fF, in the first cell on each axis: t = (30 - 20) / 40 = 0.25, u = 0.5
  //   20 ps: D_all 4, 7, 8 at 1, 3, 5 fF, share 3/4; line 1 + 1 (3/4) = 1.75
  //   60 ps: D_all 6, 8, 10, share 1/2; line 2 + 1 (1/2) = 2.5
  //   in slew: 1.75 + (2.5 - 1.75) 0.25 = 1.9375 ps, against 1.75 ps linear in load
  auto values = line_knots(all_tables(), line_tables(), 30 * ps, 3 * ff);
  std::printf("first knot at 30 ps, 3 fF: %.6f ps\n", values.at(0) / ps);
  EXPECT_NEAR(values.at(0) / ps, 1.9375, tolerance_ps);

  // Check the group grid's own points give the line's values
  auto lines = line_tables();
  for (size_t i = 0; i < group_slews.size(); ++i)
    for (size_t j = 0; j < group_loads.size(); ++j) {
      auto at_point = line_knots(all_tables(), lines, group_slews[i] * ps, group_loads[j] * ff);
      for (size_t k = 0; k < 2; ++k)
        EXPECT_NEAR(at_point[k], lines[k].values(i, j), tolerance_ps * ps)
            << group_slews[i] << " ps, " << group_loads[j] << " fF";
    }
}

TEST(LineKnots, NearlyFlatDAllTakesTheLinesShareOfTheBend) {
  // At 20 ps and 9 fF the line runs straight from 2 to 6 ps (4 ps at u = 0.5), plus a factor times
  // D_all's bend, D(9 fF) - (low + high) / 2. The factor is the line's change over D_all's, 4 / span,
  // where D_all changes across the cell by at least a tenth of its larger corner, and the line's
  // share of D_all at the larger corner otherwise.
  //   100, 108.896, 111.12: span 11.12 >= 11.112, 4 + (4 / 11.12) (108.896 - 105.56) = 5.2
  //   100, 108.88, 111.10: span 11.10 < 11.11, 4 + (6 / 111.10) (108.88 - 105.55) = 4.179838
  //   100, 104, 100: flat, equal corners take the first, 4 + (2 / 100) (104 - 100) = 4.08
  struct Case {
    double low, middle, high, want;
  };
  const Case cases[] = {
      {100, 108.896, 111.12, 5.2},
      {100, 108.88, 111.10, 4.0 + 6.0 / 111.10 * 3.33},
      {-100, -108.896, -111.12, 5.2},  // falling D_all is judged by size
      {-100, -108.88, -111.10, 4.0 + 6.0 / 111.10 * 3.33},
      {100, 104, 100, 4.08},
      {0, 0, 0, 4.0},                  // zero everywhere: straight
  };
  for (auto& c : cases) {
    double got = flat_cell_value(c.low, c.middle, c.high);
    std::printf("D_all %g, %g, %g ps: line %.6f ps\n", c.low, c.middle, c.high, got);
    EXPECT_NEAR(got, c.want, tolerance_ps) << c.low << " to " << c.high;
  }

  // Straight in load would give 4 ps, which the share of the bend moves by 0.18 ps
  EXPECT_GT(std::fabs(flat_cell_value(100, 108.88, 111.10) - 4.0), 0.1);
}

TEST(LineKnots, OnePointAxesAreHeldConstant) {
  auto all = table_of({20, 60, 100}, {5, 9, 13}, {{8, 9, 15}, {10, 18, 22}, {14, 26, 30}});

  // Hold a line of one slew (60 ps) at any slew: D_all's share at 9 fF is (18 - 10) / 12 = 2/3 on
  // that row, so 3 + 6 (2/3) = 7 ps
  auto one_slew = table_of({60}, {5, 13}, {{3, 9}});
  for (double slew : {20.0, 60.0, 100.0}) {
    double got = line_knots({all}, {one_slew}, slew * ps, 9 * ff).at(0) / ps;
    std::printf("one slew, at %.0f ps and 9 fF: %.6f ps\n", slew, got);
    EXPECT_NEAR(got, 7, tolerance_ps) << slew;
  }

  // Hold a line of one load (5 fF) at any load, linear in slew: 3 ps at 20 and 5 ps at 60, so 4 ps at 40
  auto one_load = table_of({20, 60}, {5}, {{3}, {5}});
  for (double load : {5.0, 9.0, 13.0}) {
    double got = line_knots({all}, {one_load}, 40 * ps, load * ff).at(0) / ps;
    std::printf("one load, at 40 ps and %.0f fF: %.6f ps\n", load, got);
    EXPECT_NEAR(got, 4, tolerance_ps) << load;
  }

  // Hold a single point everywhere
  auto single = table_of({60}, {9}, {{6}});
  EXPECT_NEAR(line_knots({all}, {single}, 100 * ps, 13 * ff).at(0) / ps, 6, tolerance_ps);
}
