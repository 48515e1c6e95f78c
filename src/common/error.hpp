// Error type
#pragma once
#include <stdexcept>
#include <string>

namespace husk {

// The one error type of husk. Every message names the file and line, or the deck and point.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// Throw "where: what", the form every message takes.
[[noreturn]] void fail(const std::string& where, const std::string& what);

}  // namespace husk
