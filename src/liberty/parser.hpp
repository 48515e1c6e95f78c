// Liberty reader
#pragma once
#include <string>
#include <vector>

namespace husk::liberty {

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one if simple, each argument if complex, quotes removed
  bool complex = false;             // name(a, b, ...); rather than name : value;
  int line = 0;
};

// A Liberty group with its attributes and subgroups. Each keeps its line, so a later error can
// name the file and line.
struct Group {
  std::string type;                // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> names;  // the words in type(...), quotes removed
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* attribute(const std::string& name) const;  // first of that name, or null
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;  // or null
};

// Parse a whole file's text (the top group, normally library(...)). A garbled token, an unclosed
// group or trailing text throws husk::Error "source:line: ...".
Group parse(const std::string& text, const std::string& source);

// Read and parse a file. A .gz file is opened transparently.
Group read(const std::string& path);

// A numeric attribute value or one element of a comma list ("0.01, 0.02"), as a double.
double number(const std::string& text, const std::string& where);
std::vector<double> numbers(const std::string& list, const std::string& where);

}  // namespace husk::liberty
