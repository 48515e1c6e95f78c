// Model store
#include "model/store.hpp"

#include <cmath>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::model {

namespace {

const char* points_head = "kit,cell,arc,out_edge,sense,state,group,alpha,age_s,slew_s,load_f,tries,delay_s,slew_out_s";
const char* caps_head = "kit,cell,pin,in_edge,state,cap_f";

// Refuse nan and inf, which the writer never writes, as a garbled store.
double num(const std::string& text, const std::string& where) { return parse_number(text, where); }

template <typename Row>
std::vector<Row> read_rows(const std::string& path, const char* head, size_t width, const std::string& kit,
                           const std::string& cell, Row (*make)(const std::vector<std::string>&, const std::string&)) {
  // Read each row of the cell
  std::vector<Row> rows;
  for_each_csv_row(read_file(path), path, head, width, [&](const std::vector<std::string>& columns, const std::string& where) {
    if (columns[0] != kit || columns[1] != cell)
      fail(where, "a row of " + columns[0] + " " + columns[1] + " in the file of " + kit + " " + cell);
    rows.push_back(make(columns, where));
  });
  if (rows.empty()) fail(path, "no rows");
  return rows;
}

spice::Point make_point(const std::vector<std::string>& columns, const std::string& where) {
  spice::Point point;
  point.arc = columns[2];
  point.out_edge = columns[3];
  point.sense = columns[4];
  point.state = columns[5];
  point.group = columns[6];
  point.alpha = num(columns[7], where);
  point.age_s = num(columns[8], where);
  point.slew_s = num(columns[9], where);
  point.load_f = num(columns[10], where);
  double tries = num(columns[11], where);
  if (tries != std::floor(tries) || tries < 0) fail(where, "tries '" + columns[11] + "' is not a whole number");
  point.tries = static_cast<int>(tries);
  point.delay_s = num(columns[12], where);
  point.slew_out_s = num(columns[13], where);
  return point;
}

spice::PinCap make_cap(const std::vector<std::string>& columns, const std::string& where) {
  return {columns[2], columns[3], columns[4], num(columns[5], where)};
}

}  // namespace

std::string points_csv(const std::string& kit, const std::string& cell, const std::vector<spice::Point>& points) {
  std::string text = std::string(points_head) + "\n";
  for (auto& point : points)
    text += kit + "," + cell + "," + point.arc + "," + point.out_edge + "," + point.sense + "," + point.state + "," + point.group + "," +
         exact(point.alpha) + "," + exact(point.age_s) + "," + exact(point.slew_s) + "," + exact(point.load_f) + "," +
         std::to_string(point.tries) + "," + exact(point.delay_s) + "," + exact(point.slew_out_s) + "\n";
  return text;
}

std::string caps_csv(const std::string& kit, const std::string& cell, const std::vector<spice::PinCap>& caps) {
  std::string text = std::string(caps_head) + "\n";
  for (auto& cap : caps) text += kit + "," + cell + "," + cap.pin + "," + cap.in_edge + "," + cap.state + "," + exact(cap.cap_f) + "\n";
  return text;
}

std::vector<spice::Point> read_points_csv(const std::string& path, const std::string& kit, const std::string& cell) {
  return read_rows<spice::Point>(path, points_head, 14, kit, cell, make_point);
}

std::vector<spice::PinCap> read_caps_csv(const std::string& path, const std::string& kit, const std::string& cell) {
  return read_rows<spice::PinCap>(path, caps_head, 6, kit, cell, make_cap);
}

}  // namespace husk::model
