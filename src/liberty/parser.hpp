// A Liberty file as groups and attributes, with the line of each, so every later error names
// the file and line. No Liberty semantics here: header.hpp and cells.hpp give those.
#pragma once
#include <string>
#include <vector>

namespace husk::liberty {

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // simple: one value; complex: each argument, quotes removed
  bool complex = false;             // name(a, b, ...); rather than name : value;
  int line = 0;
};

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

// Parses a whole file's text (the top group, normally library(...)); source names the file in errors.
// A garbled token, an unclosed group or trailing text throws husk::Error "source:line: ...".
Group parse(const std::string& text, const std::string& source);

// Reads and parses a file; a .gz file is opened transparently.
Group read(const std::string& path);

// A numeric attribute value or one element of a comma list ("0.01, 0.02"), as a double.
double number(const std::string& text, const std::string& where);
std::vector<double> numbers(const std::string& list, const std::string& where);

}  // namespace husk::liberty
