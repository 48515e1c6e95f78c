// Text helpers
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace husk {

std::string read_file(const std::string& path);  // whole file, gzip opened transparently
// "cannot open", naming the folder that a missing relative path was looked for in
std::string cannot_open(const std::string& path);
// Write to a temporary name and rename it, so a killed run leaves nothing half written.
void write_file_atomic(const std::string& path, const std::string& text);
// As above, but leave the file (and its time stamp) alone when the text is unchanged.
bool write_file_if_changed(const std::string& path, const std::string& text);
std::string lower(std::string s);
std::string trim(const std::string& s);
std::vector<std::string> split_ws(const std::string& s);
std::vector<std::string> csv_fields(const std::string& line);  // a trailing comma gives an empty last field
// Each row of a CSV text under its header, as fields with "path:line" for messages; blank lines
// are skipped. An empty text, another header or a row of another width throws. Returns the last
// line read.
int for_each_csv_row(const std::string& text, const std::string& path, const std::string& head, size_t width,
                     const std::function<void(const std::vector<std::string>&, const std::string&)>& row);
bool starts_with(const std::string& s, const std::string& prefix);
// A number as SPICE writes it (1.5e-12, 1.5p, 650000u). Garbage throws, naming where.
double spice_number(const std::string& word, const std::string& where);
// A plain number that fills the whole word and is finite ("1.5e-12"). Anything else throws,
// naming where. It serves the project's own files and logs, which never write nan, inf or units.
double parse_number(const std::string& word, const std::string& where);
// Shortest round-trip text of a double, for decks and CSV (17 significant digits).
std::string exact(double v);
// Four significant digits, for reports ("%.4g").
std::string g4(double v);
// Seconds as picoseconds with two decimals, for reports ("12.34").
std::string ps(double seconds);
std::string expand_env(const std::string& s);  // $NAME and ${NAME}, an unset name is an error
std::string fnv1a_hex(const std::string& text);

// The last count lines of a text, or all of it when it holds fewer.
std::string last_lines(const std::string& text, int count);

}  // namespace husk
