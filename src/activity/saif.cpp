// SAIF writer and OpenSTA read-back
#include "activity/saif.hpp"

#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::activity {

namespace {

std::string entry(const std::string& name, const Activity& a) {
  std::ostringstream out;
  out << "(" << name << " (T0 " << a.t0 << ") (T1 " << a.t1 << ") (TX " << a.tx << ") (TZ " << a.tz << ") (TC " << a.toggles << "))";
  return out.str();
}

// One item of a SAIF: an atom, or a parenthesised list of items
struct Node {
  std::string word;
  std::vector<Node> items;
  int line = 0;
  bool list = false;

  // The keyword a list starts with, or empty
  std::string head() const { return list && !items.empty() && !items[0].list ? items[0].word : ""; }
};

class SaifParser {
 public:
  SaifParser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Node parse() {
    skip();
    if (position_ >= text_.size() || text_[position_] != '(') fail(where(), "not a SAIF (no opening parenthesis)");
    Node top = item();
    skip();
    if (position_ < text_.size()) fail(where(), "text after the closing parenthesis");
    return top;
  }

 private:
  std::string where() const { return source_ + ":" + std::to_string(line_); }

  void skip() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) line_ += text_[position_++] == '\n';
  }

  Node item() {
    Node node;
    node.line = line_;

    // Read a list up to its closing parenthesis
    if (text_[position_] == '(') {
      node.list = true;
      ++position_;
      for (;;) {
        skip();
        if (position_ >= text_.size()) fail(source_ + ":" + std::to_string(node.line), "list has no closing parenthesis (truncated)");
        if (text_[position_] == ')') {
          ++position_;
          return node;
        }
        node.items.push_back(item());
      }
    }
    if (text_[position_] == ')') fail(where(), "unmatched ')'");

    // Read a quoted string or a bare word
    if (text_[position_] == '"') {
      size_t close = text_.find('"', position_ + 1);
      if (close == std::string::npos || text_.find('\n', position_) < close) fail(where(), "unclosed string");
      node.word = text_.substr(position_ + 1, close - position_ - 1);
      position_ = close + 1;
      return node;
    }
    size_t end = position_;
    while (end < text_.size() && !std::isspace(static_cast<unsigned char>(text_[end])) && text_[end] != '(' && text_[end] != ')' && text_[end] != '"') ++end;
    node.word = text_.substr(position_, end - position_);
    position_ = end;
    return node;
  }

  const std::string& text_;
  std::string source_;
  size_t position_ = 0;
  int line_ = 1;
};

std::int64_t count_of(const Node& node, const std::string& where) {
  size_t used = 0;
  long long value = -1;
  if (!node.list) {
    try {
      value = std::stoll(node.word, &used);
    } catch (const std::exception&) {
      used = 0;
    }
  }
  if (node.list || node.word.empty() || used != node.word.size() || value < 0) fail(where, "'" + node.word + "' is not a count");
  return value;
}

}  // namespace

std::string name_list(const std::vector<std::string>& names, size_t shown) {
  std::string text;
  for (size_t k = 0; k < names.size() && k < shown; ++k) text += (k ? ", " : "") + names[k];
  if (names.size() > shown) text += " and " + std::to_string(names.size() - shown) + " more";
  return text;
}

SaifFile read_saif(const std::string& text, const std::string& source, const std::vector<std::string>& scope) {
  Node top = SaifParser(text, source).parse();
  auto where = [&](const Node& node) { return source + ":" + std::to_string(node.line); };
  if (top.head() != "SAIFILE") fail(where(top), "not a SAIF (no SAIFILE)");
  if (scope.empty()) fail(source, "no scope given");

  // Read the header items and find the top instance
  SaifFile out;
  const Node* instance = nullptr;
  bool timed = false;
  for (size_t k = 1; k < top.items.size(); ++k) {
    const Node& node = top.items[k];
    std::string key = node.head();
    if (key == "SAIFVERSION" || key == "DIRECTION" || key == "DIVIDER" || key == "DATE" || key == "VENDOR" || key == "PROGRAM_NAME" || key == "VERSION") {
      continue;
    } else if (key == "DESIGN" && node.items.size() == 2 && !node.items[1].list) {
      out.design = node.items[1].word;
    } else if (key == "TIMESCALE" && node.items.size() >= 2) {
      for (size_t w = 1; w < node.items.size(); ++w) out.timescale += (w > 1 ? " " : "") + node.items[w].word;
    } else if (key == "DURATION" && node.items.size() == 2) {
      out.duration = count_of(node.items[1], where(node));
      timed = true;
    } else if (key == "INSTANCE") {
      if (instance) fail(where(node), "a second top INSTANCE");
      instance = &node;
    } else {
      fail(where(node), key.empty() ? "unparsed item" : "unparsed item (" + key + ")");
    }
  }
  if (!timed || out.duration <= 0) fail(source, "no DURATION, or a DURATION of 0");
  if (out.timescale.empty()) fail(source, "no TIMESCALE");
  if (!instance) fail(source, "no INSTANCE");

  // Walk down the scope to the design
  auto name_of = [&](const Node& node) {
    if (node.items.size() < 2 || node.items[1].list) fail(where(node), "INSTANCE has no name");
    return node.items[1].word;
  };
  for (size_t level = 0;; ++level) {
    std::string name = name_of(*instance);
    if (name != scope[level]) fail(where(*instance), "INSTANCE " + name + " where the scope names " + scope[level]);
    if (level + 1 == scope.size()) break;
    if (instance->items.size() != 3 || instance->items[2].head() != "INSTANCE")
      fail(where(*instance), "INSTANCE " + name + " must hold exactly the next INSTANCE of the scope");
    instance = &instance->items[2];
  }

  // Read one activity entry: (NAME (T0 n) (T1 n) (TX n) (TZ n) (TC n))
  std::set<std::string> seen;
  auto entry = [&](const Node& node, const std::string& owner) {
    if (!node.list || node.items.empty() || node.items[0].list) fail(where(node), "unparsed NET entry");
    Driver driver{owner, node.items[0].word, {}};
    std::map<std::string, std::int64_t> times;
    for (size_t k = 1; k < node.items.size(); ++k) {
      const Node& field = node.items[k];
      std::string key = field.head();
      if ((key != "T0" && key != "T1" && key != "TX" && key != "TZ" && key != "TC") || field.items.size() != 2)
        fail(where(field), "unparsed field of " + driver.sta_name());
      if (!times.emplace(key, count_of(field.items[1], where(field))).second) fail(where(field), key + " of " + driver.sta_name() + " is given twice");
    }
    if (times.size() != 5) fail(where(node), driver.sta_name() + " lacks one of T0, T1, TX, TZ and TC");
    driver.activity = {times["T0"], times["T1"], times["TX"], times["TZ"], times["TC"]};
    std::int64_t sum = 0;
    bool overflow = false;
    for (auto time : {times["T0"], times["T1"], times["TX"], times["TZ"]}) overflow |= __builtin_add_overflow(sum, time, &sum);
    if (overflow || sum != out.duration)
      fail(where(node), "times of " + driver.sta_name() + " add up to " + (overflow ? "more than 2^63" : std::to_string(sum)) + ", DURATION is " +
                            std::to_string(out.duration));
    if (!seen.insert(driver.sta_name()).second) fail(where(node), driver.sta_name() + " is given twice");
    out.drivers.push_back(driver);
    out.lines.push_back(node.line);
  };
  auto nets = [&](const Node& node, const std::string& owner) {
    for (size_t k = 1; k < node.items.size(); ++k) entry(node.items[k], owner);
  };

  // Read the design's ports and each instance's pins
  for (size_t k = 2; k < instance->items.size(); ++k) {
    const Node& node = instance->items[k];
    if (node.head() == "NET") {
      nets(node, "");
    } else if (node.head() == "INSTANCE") {
      std::string name = name_of(node);
      if (node.items.size() != 3 || node.items[2].head() != "NET") fail(where(node), "INSTANCE " + name + " must hold exactly one NET list");
      nets(node.items[2], name);
    } else {
      fail(where(node), "unparsed item in INSTANCE " + scope.back());
    }
  }
  if (out.drivers.empty()) fail(source, "no driven pin");
  return out;
}

void match_pins(const SaifFile& saif, const std::vector<Driver>& drivers, std::int64_t duration, const std::string& saif_source,
                const std::string& pins_source) {
  std::map<std::string, size_t> in_saif, in_pins;
  for (size_t k = 0; k < saif.drivers.size(); ++k) in_saif[saif.drivers[k].sta_name()] = k;
  for (size_t k = 0; k < drivers.size(); ++k) in_pins[drivers[k].sta_name()] = k;

  // Name the pins on one side only
  std::vector<std::string> missing, extra;
  for (auto& driver : drivers)
    if (!in_saif.count(driver.sta_name())) missing.push_back(driver.sta_name());
  for (auto& driver : saif.drivers)
    if (!in_pins.count(driver.sta_name())) extra.push_back(driver.sta_name());
  if (!missing.empty() || !extra.empty()) {
    auto pins = [](size_t count) { return std::to_string(count) + (count == 1 ? " driven pin" : " driven pins"); };
    std::string what = "the SAIF holds " + pins(saif.drivers.size()) + ", " + pins_source + " " + std::to_string(drivers.size());
    if (!missing.empty()) what += ". Missing from the SAIF: " + name_list(missing);
    if (!extra.empty()) what += ". Not in " + pins_source + ": " + name_list(extra);
    fail(saif_source, what);
  }

  // Compare the window and each pin's times
  if (saif.duration != duration) fail(saif_source, "DURATION is " + std::to_string(saif.duration) + ", the rows of " + pins_source + " add up to " + std::to_string(duration));
  for (size_t k = 0; k < saif.drivers.size(); ++k) {
    const auto& a = saif.drivers[k].activity;
    const auto& b = drivers[in_pins.at(saif.drivers[k].sta_name())].activity;
    if (a.t0 != b.t0 || a.t1 != b.t1 || a.tx != b.tx || a.tz != b.tz || a.toggles != b.toggles)
      fail(saif_source + ":" + std::to_string(saif.lines[k]), "times of " + saif.drivers[k].sta_name() + " differ from " + pins_source);
  }
}

std::string saif_text(const SaifHeader& header, const std::vector<Driver>& drivers) {
  std::ostringstream out;
  out << "(SAIFILE\n(SAIFVERSION \"2.0\")\n(DIRECTION \"backward\")\n(DESIGN \"" << header.design << "\")\n(DIVIDER / )\n"
      << "(TIMESCALE " << header.timescale << ")\n(DURATION " << header.duration << ")\n";

  // Open the bench's scopes down to the design
  std::string indent;
  for (auto& scope : header.scope) {
    out << indent << "(INSTANCE " << scope << "\n";
    indent += "  ";
  }

  // Write the input ports, then each instance's driven pins
  out << indent << "(NET\n";
  for (auto& driver : drivers)
    if (driver.instance.empty()) out << indent << "  " << entry(driver.pin, driver.activity) << "\n";
  out << indent << ")\n";
  std::map<std::string, std::vector<const Driver*>> by_instance;
  std::vector<std::string> order;
  for (auto& driver : drivers) {
    if (driver.instance.empty()) continue;
    if (!by_instance.count(driver.instance)) order.push_back(driver.instance);
    by_instance[driver.instance].push_back(&driver);
  }
  for (auto& instance : order) {
    out << indent << "(INSTANCE " << instance << "\n" << indent << "  (NET\n";
    for (auto* driver : by_instance[instance]) out << indent << "    " << entry(driver->pin, driver->activity) << "\n";
    out << indent << "  )\n" << indent << ")\n";
  }

  // Close the scopes and the file
  for (size_t k = 0; k < header.scope.size(); ++k) {
    indent.resize(indent.size() - 2);
    out << indent << ")\n";
  }
  out << ")\n";
  return out.str();
}

Readback check_readback(const std::string& log, const std::string& source, const std::vector<Driver>& drivers, std::int64_t duration) {
  if (duration <= 0) fail(source, "window of " + std::to_string(duration) + " ticks");
  struct Seen {
    double duty = 0;
    std::string origin;
    int line = 0;
  };
  std::map<std::string, Seen> seen;
  Readback result;
  result.drivers = static_cast<int>(drivers.size());
  bool annotated = false, done = false;

  // Read the log line by line
  std::istringstream in(log);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    auto words = split_ws(line);
    if (words.empty()) continue;
    if (starts_with(words[0], "Warning") || starts_with(words[0], "Error")) fail(where, "OpenSTA: " + trim(line));
    if (words[0] == "Annotated" && words.size() == 4 && words[2] == "pin" && starts_with(words[3], "activities")) {
      result.annotated = static_cast<int>(parse_number(words[1], where));
      annotated = true;
    } else if (words[0] == "activity") {
      if (!annotated || done) fail(where, "activity line outside the read-back");
      if (words.size() != 6 || (words[1] != "pin" && words[1] != "port")) fail(where, "unparsed activity line '" + trim(line) + "'");
      parse_number(words[3], where);
      seen[words[2]] = {parse_number(words[4], where), words[5], number};
    } else if (line == "readback done") {
      done = true;
    } else if (annotated) {
      fail(where, "unparsed line '" + trim(line) + "'");
    }
  }
  if (!annotated) fail(source, "no 'Annotated N pin activities' line: read_saif did not run");
  if (!done) fail(source, "the read-back did not finish");
  if (result.annotated != result.drivers) {
    std::vector<std::string> unannotated;
    for (auto& driver : drivers) {
      auto it = seen.find(driver.sta_name());
      if (it == seen.end() || it->second.origin != "saif") unannotated.push_back(driver.sta_name());
    }
    fail(source, "OpenSTA annotated " + std::to_string(result.annotated) + " pins, the SAIF holds " + std::to_string(result.drivers) +
                     (unannotated.empty() ? "" : ". Not annotated: " + name_list(unannotated)));
  }

  // Compare each driven pin's duty
  for (auto& driver : drivers) {
    std::string name = driver.sta_name();
    auto it = seen.find(name);
    if (it == seen.end()) fail(source, "driven pin " + name + " is missing from the read-back");
    if (it->second.origin != "saif") fail(source + ":" + std::to_string(it->second.line), "driven pin " + name + " is not annotated (" + it->second.origin + ")");
    double duty = static_cast<double>(driver.activity.t1) / static_cast<double>(duration);
    double difference = std::fabs(it->second.duty - duty);
    if (difference > 0.0005 + 1e-9)
      fail(source + ":" + std::to_string(it->second.line), "duty of " + name + " reads back " + g4(it->second.duty) + ", the reader's is " + g4(duty));
    if (difference >= result.worst_duty_difference) {
      result.worst_duty_difference = difference;
      result.worst_pin = name;
    }
  }
  return result;
}

}  // namespace husk::activity
