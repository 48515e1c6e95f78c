// Unit test support
#pragma once
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/error.hpp"
#include "liberty/cells.hpp"
#include "liberty/parser.hpp"

namespace husk_test {

// The message of the husk::Error that f throws; a call that throws nothing fails the test.
template <typename F>
std::string error_of(F f) {
  try {
    f();
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "no husk::Error thrown";
  return "(no error)";
}

// Input pins and one output pin of a hand-made cell, in that order
void add_pins(husk::liberty::Cell& cell, const std::vector<std::string>& inputs, const std::string& output);

// The project's root, where the tests find their cases and fixtures
std::string source_dir();

// A kit file under $PDK_ROOT. An unset $PDK_ROOT throws, so a test fails rather than skips.
std::string kit_path(const std::string& relative);

// Each kit Liberty is parsed once per test run; the header and cell tests share it.
const husk::liberty::Group& kit_library(const std::string& relative);

}  // namespace husk_test
