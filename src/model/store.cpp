#include "model/store.hpp"

#include <cmath>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::model {

namespace {

const char* points_head = "kit,cell,arc,out_edge,sense,state,group,alpha,age_s,slew_s,load_f,tries,delay_s,slew_out_s";
const char* caps_head = "kit,cell,pin,in_edge,state,cap_f";

std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> out;
  std::string f;
  std::istringstream in(line);
  while (std::getline(in, f, ',')) out.push_back(f);
  if (!line.empty() && line.back() == ',') out.push_back("");
  return out;
}

// The writer never writes nan or inf, so either is a garbled store.
double num(const std::string& s, const std::string& where) { return parse_number(s, where); }

template <typename Row>
std::vector<Row> read_rows(const std::string& path, const char* head, size_t width, const std::string& kit,
                           const std::string& cell, Row (*make)(const std::vector<std::string>&, const std::string&)) {
  std::istringstream in(read_file(path));
  std::string line;
  if (!std::getline(in, line) || trim(line) != head) fail(path + ":1", std::string("the header is not '") + head + "'");
  std::vector<Row> rows;
  int n = 1;
  while (std::getline(in, line)) {
    ++n;
    if (trim(line).empty()) continue;
    std::string where = path + ":" + std::to_string(n);
    auto f = fields(trim(line));
    if (f.size() != width) fail(where, std::to_string(f.size()) + " fields, expected " + std::to_string(width));
    if (f[0] != kit || f[1] != cell) fail(where, "a row of " + f[0] + " " + f[1] + " in the file of " + kit + " " + cell);
    rows.push_back(make(f, where));
  }
  if (rows.empty()) fail(path, "no rows");
  return rows;
}

spice::Point make_point(const std::vector<std::string>& f, const std::string& where) {
  spice::Point p;
  p.arc = f[2];
  p.out_edge = f[3];
  p.sense = f[4];
  p.state = f[5];
  p.group = f[6];
  p.alpha = num(f[7], where);
  p.age_s = num(f[8], where);
  p.slew_s = num(f[9], where);
  p.load_f = num(f[10], where);
  double tries = num(f[11], where);
  if (tries != std::floor(tries) || tries < 0) fail(where, "tries '" + f[11] + "' is not a whole number");
  p.tries = static_cast<int>(tries);
  p.delay_s = num(f[12], where);
  p.slew_out_s = num(f[13], where);
  return p;
}

spice::PinCap make_cap(const std::vector<std::string>& f, const std::string& where) {
  return {f[2], f[3], f[4], num(f[5], where)};
}

}  // namespace

std::string points_csv(const std::string& kit, const std::string& cell, const std::vector<spice::Point>& points) {
  std::string s = std::string(points_head) + "\n";
  for (auto& p : points)
    s += kit + "," + cell + "," + p.arc + "," + p.out_edge + "," + p.sense + "," + p.state + "," + p.group + "," +
         exact(p.alpha) + "," + exact(p.age_s) + "," + exact(p.slew_s) + "," + exact(p.load_f) + "," +
         std::to_string(p.tries) + "," + exact(p.delay_s) + "," + exact(p.slew_out_s) + "\n";
  return s;
}

std::string caps_csv(const std::string& kit, const std::string& cell, const std::vector<spice::PinCap>& caps) {
  std::string s = std::string(caps_head) + "\n";
  for (auto& c : caps) s += kit + "," + cell + "," + c.pin + "," + c.in_edge + "," + c.state + "," + exact(c.cap_f) + "\n";
  return s;
}

std::vector<spice::Point> read_points_csv(const std::string& path, const std::string& kit, const std::string& cell) {
  return read_rows<spice::Point>(path, points_head, 14, kit, cell, make_point);
}

std::vector<spice::PinCap> read_caps_csv(const std::string& path, const std::string& kit, const std::string& cell) {
  return read_rows<spice::PinCap>(path, caps_head, 6, kit, cell, make_cap);
}

}  // namespace husk::model
