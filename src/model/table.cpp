// NLDM table
#include "model/table.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::model {

namespace {

// The left end of the interval used for x. This is the bracketing one inside the grid, the first
// below it and the last above it, so that outside the grid the end interval's line extends.
std::size_t interval(const std::vector<double>& axis, double x) {
  if (x <= axis.front()) return 0;
  if (x >= axis[axis.size() - 2]) return axis.size() - 2;
  return static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
}

void check_axis(const std::vector<double>& axis, const char* name, const std::string& where) {
  if (axis.empty()) fail(where, std::string(name) + " is empty");
  for (std::size_t k = 0; k < axis.size(); ++k) {
    if (!std::isfinite(axis[k])) fail(where, std::string(name) + "[" + std::to_string(k) + "] is not finite");
    if (k > 0 && !(axis[k] > axis[k - 1]))
      fail(where, std::string(name) + " does not rise at entry " + std::to_string(k) + " (" + exact(axis[k - 1]) +
                      " then " + exact(axis[k]) + ")");
  }
}

void check_shape(const Table& table, const std::string& where) {
  if (static_cast<std::size_t>(table.values.rows()) != table.index_1.size() ||
      static_cast<std::size_t>(table.values.cols()) != table.index_2.size())
    fail(where, "values are " + std::to_string(table.values.rows()) + "x" + std::to_string(table.values.cols()) +
                    " but index_1 x index_2 is " + std::to_string(table.index_1.size()) + "x" +
                    std::to_string(table.index_2.size()));
}

}  // namespace

Table::Table(std::vector<double> slews, std::vector<double> loads)
    : index_1(std::move(slews)), index_2(std::move(loads)) {
  values = Eigen::ArrayXXd::Zero(static_cast<Eigen::Index>(index_1.size()), static_cast<Eigen::Index>(index_2.size()));
}

double Table::operator()(double slew, double load) const {
  // Check the shape and order on every lookup, because a bad table must not index out of range
  // or bracket the wrong interval. Values are checked by check(), where the table is read.
  const std::string where = "table lookup";
  check_axis(index_1, "index_1", where);
  check_axis(index_2, "index_2", where);
  check_shape(*this, where);
  if (!std::isfinite(slew) || !std::isfinite(load))
    fail(where, "slew " + exact(slew) + ", load " + exact(load) + " is not a finite point");

  // Find the interval on each axis, holding the table constant along a one-point axis, which
  // carries no slope.
  const std::size_t n1 = index_1.size(), n2 = index_2.size();
  std::size_t i = 0, j = 0;
  double t1 = 0.0, t2 = 0.0;
  if (n1 > 1) {
    i = interval(index_1, slew);
    t1 = (slew - index_1[i]) / (index_1[i + 1] - index_1[i]);
  }
  if (n2 > 1) {
    j = interval(index_2, load);
    t2 = (load - index_2[j]) / (index_2[j + 1] - index_2[j]);
  }

  // Blend the four corners
  const Eigen::Index r0 = static_cast<Eigen::Index>(i), c0 = static_cast<Eigen::Index>(j);
  const Eigen::Index r1 = n1 > 1 ? r0 + 1 : r0, c1 = n2 > 1 ? c0 + 1 : c0;
  return (1 - t1) * (1 - t2) * values(r0, c0) + t1 * (1 - t2) * values(r1, c0) + (1 - t1) * t2 * values(r0, c1) +
         t1 * t2 * values(r1, c1);
}

void Table::check(const std::string& where) const {
  check_axis(index_1, "index_1", where);
  check_axis(index_2, "index_2", where);
  check_shape(*this, where);
  for (Eigen::Index r = 0; r < values.rows(); ++r)
    for (Eigen::Index c = 0; c < values.cols(); ++c)
      if (!std::isfinite(values(r, c)))
        fail(where, "values[" + std::to_string(r) + "][" + std::to_string(c) + "] is " + exact(values(r, c)));
}

}  // namespace husk::model
