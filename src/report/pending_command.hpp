// Pending list
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct PendingOptions {
  std::string pending = "signoff/pending";
};

// Print signoff/pending; a row that names an accuracy check fails.
int pending_check(const PendingOptions& options);
Command add_pending_check(CLI::App& husk);

}  // namespace husk::report
