// husk's one error type: every failure names the file and line, or the deck and point.
#pragma once
#include <stdexcept>
#include <string>

namespace husk {

class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// "where: what", the form every message takes.
[[noreturn]] void fail(const std::string& where, const std::string& what);

}  // namespace husk
