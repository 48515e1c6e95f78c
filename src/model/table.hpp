// An NLDM table as Liberty holds it: index_1 (input slew), index_2 (load), values[i][j].
#pragma once
#include <Eigen/Dense>
#include <string>
#include <vector>

namespace husk::model {

struct Table {
  std::vector<double> index_1;  // slew, strictly rising
  std::vector<double> index_2;  // load, strictly rising
  Eigen::ArrayXXd values;       // index_1.size() x index_2.size()

  Table() = default;
  Table(std::vector<double> slews, std::vector<double> loads);  // values zero
  // Bilinear in slew and load, as OpenSTA looks up; linear extrapolation outside the grid.
  double operator()(double slew, double load) const;
  void check(const std::string& where) const;  // sizes agree, indices rise; else throws
};

}  // namespace husk::model
