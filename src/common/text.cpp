// Text helpers
#include "common/text.hpp"

#include <zlib.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace husk {

std::string cannot_open(const std::string& path) {
  std::error_code error;
  if (std::filesystem::path(path).is_relative() && !std::filesystem::exists(path, error)) {
    auto here = std::filesystem::current_path(error);
    return "cannot open: no such file under " + (error ? std::string("the current folder") : here.string());
  }
  return "cannot open";
}

std::string read_file(const std::string& path) {
  // Open every file through zlib, because gzopen reads a plain file as it is and so one path
  // serves hd's .lib and hdll's .lib.gz.
  gzFile in = gzopen(path.c_str(), "rb");
  if (!in) fail(path, cannot_open(path));

  // Read the whole file
  std::string text;
  char buffer[1 << 16];
  int count = 0;
  while ((count = gzread(in, buffer, sizeof buffer)) > 0) text.append(buffer, static_cast<size_t>(count));

  // Report a read error
  int code = 0;
  const char* message = gzerror(in, &code);
  if (count < 0 || code < 0) {
    std::string why = message ? message : "read error";
    gzclose(in);
    fail(path, why);
  }
  gzclose(in);
  return text;
}

void write_file_atomic(const std::string& path, const std::string& text) {
  namespace fs = std::filesystem;
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());

  // Write the temporary file
  std::string temporary = path + ".part";
  {
    std::ofstream out(temporary, std::ios::binary);
    if (!out) fail(temporary, "cannot write");
    out << text;
    if (!out) fail(temporary, "write failed");
  }

  // Rename it into place
  fs::rename(temporary, target);
}

bool write_file_if_changed(const std::string& path, const std::string& text) {
  // Compare with the file on disk
  if (std::filesystem::exists(path)) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream old;
    old << in.rdbuf();
    if (old.str() == text) return false;
  }

  write_file_atomic(path, text);
  return true;
}

std::string lower(std::string s) {
  for (auto& letter : s) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  return s;
}

std::string trim(const std::string& s) {
  size_t first = s.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  size_t last = s.find_last_not_of(" \t\r\n");
  return s.substr(first, last - first + 1);
}

std::vector<std::string> csv_fields(const std::string& line) {
  std::vector<std::string> out;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) out.push_back(field);
  if (!line.empty() && line.back() == ',') out.push_back("");
  return out;
}

int for_each_csv_row(const std::string& text, const std::string& path, const std::string& head, size_t width,
                     const std::function<void(const std::vector<std::string>&, const std::string&)>& row) {
  std::istringstream in(text);
  std::string line;
  if (!std::getline(in, line)) fail(path + ":1", "empty file, expected the header '" + head + "'");
  if (trim(line) != head) fail(path + ":1", "the header is not '" + head + "'");

  int line_number = 1;
  while (std::getline(in, line)) {
    ++line_number;
    if (trim(line).empty()) continue;
    std::string where = path + ":" + std::to_string(line_number);
    auto columns = csv_fields(trim(line));
    if (columns.size() != width) fail(where, std::to_string(columns.size()) + " fields, expected " + std::to_string(width));
    row(columns, where);
  }
  return line_number;
}

std::vector<std::string> split_ws(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

bool starts_with(const std::string& s, const std::string& prefix) { return s.compare(0, prefix.size(), prefix) == 0; }

double spice_number(const std::string& word, const std::string& where) {
  // Read the number
  const char* begin = word.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin || !std::isfinite(value)) fail(where, "'" + word + "' is not a number");

  // Scale by the unit prefix
  std::string rest = lower(end);
  double scale = 1.0;
  if (starts_with(rest, "meg")) scale = 1e6;
  else if (!rest.empty()) {
    switch (rest[0]) {
      case 't': scale = 1e12; break;
      case 'g': scale = 1e9; break;
      case 'k': scale = 1e3; break;
      case 'm': scale = 1e-3; break;
      case 'u': scale = 1e-6; break;
      case 'n': scale = 1e-9; break;
      case 'p': scale = 1e-12; break;
      case 'f': scale = 1e-15; break;
      case 'a': scale = 1e-18; break;
      default: fail(where, "'" + word + "' has an unknown unit");
    }
  }
  return value * scale;
}

double parse_number(const std::string& word, const std::string& where) {
  const char* begin = word.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (word.empty() || end == begin || *end != '\0' || !std::isfinite(value)) fail(where, "'" + word + "' is not a number");
  return value;
}

std::string exact(double v) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", v);

  // Take the shortest form that reads back to the same double
  for (int digits = 6; digits < 17; ++digits) {
    char shorter[40];
    std::snprintf(shorter, sizeof shorter, "%.*g", digits, v);
    if (std::strtod(shorter, nullptr) == v) return shorter;
  }
  return buffer;
}

std::string expand_env(const std::string& s) {
  std::string out;
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] != '$') {
      out += s[i];
      continue;
    }

    // Read the name, braced or bare
    size_t start = i + 1;
    bool braced = start < s.size() && s[start] == '{';
    if (braced) ++start;
    size_t end = start;
    while (end < s.size() && (std::isalnum(static_cast<unsigned char>(s[end])) || s[end] == '_')) ++end;
    std::string name = s.substr(start, end - start);
    if (name.empty()) fail(s, "a lone '$'");

    // Substitute its value
    const char* value = std::getenv(name.c_str());
    if (!value) fail(s, "$" + name + " is not set");
    out += value;
    i = braced ? end : end - 1;
  }
  return out;
}

std::string fnv1a_hex(const std::string& text) {
  unsigned long long hash = 1469598103934665603ULL;
  for (unsigned char byte : text) {
    hash ^= byte;
    hash *= 1099511628211ULL;
  }
  char buffer[20];
  std::snprintf(buffer, sizeof buffer, "%016llx", hash);
  return buffer;
}

std::string g4(double v) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", v);
  return buffer;
}

std::string ps(double seconds) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", seconds * 1e12);
  return buffer;
}

std::string last_lines(const std::string& text, int count) {
  if (count <= 0) return "";

  // Step back over count line ends, the final newline aside
  size_t start = text.size();
  if (start > 0 && text[start - 1] == '\n') --start;
  for (int n = 0; n < count; ++n) {
    size_t at = start == 0 ? std::string::npos : text.rfind('\n', start - 1);
    if (at == std::string::npos) return text;
    start = at;
  }
  return text.substr(start + 1);
}

}  // namespace husk
