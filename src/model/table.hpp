// NLDM table
#pragma once
#include <Eigen/Dense>
#include <string>
#include <vector>

namespace husk::model {

// An NLDM table as Liberty holds it, with index_1 (input slew), index_2 (load) and values[i][j].
struct Table {
  std::vector<double> index_1;  // slew, strictly rising
  std::vector<double> index_2;  // load, strictly rising
  Eigen::ArrayXXd values;       // index_1.size() x index_2.size()

  Table() = default;
  Table(std::vector<double> slews, std::vector<double> loads);  // values zero
  // Look up bilinearly in slew and load, as OpenSTA does, and extrapolate linearly outside the grid.
  double operator()(double slew, double load) const;
  void check(const std::string& where) const;  // throws unless the sizes agree and the indices rise
};

}  // namespace husk::model
