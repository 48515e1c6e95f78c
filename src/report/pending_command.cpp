// Pending list
#include "report/pending_command.hpp"

#include <iostream>

#include "common/text.hpp"
#include "report/checks.hpp"

namespace husk::report {

int pending_check(const PendingOptions& options) {
  auto rows = parse_pending(read_file(options.pending), options.pending);
  std::cout << read_file(options.pending);
  auto waived = waived_accuracy_rows(rows);
  for (auto& key : waived) std::cout << "FAIL " << key << ": an accuracy check never stands on the pending list\n";
  std::cout << options.pending << ": " << rows.size() << " rows open, " << waived.size() << " naming an accuracy check\n";
  return waived.empty() ? 0 : 1;
}

Command add_pending_check(CLI::App& husk) {
  auto options = std::make_shared<PendingOptions>();
  auto* app = husk.add_subcommand("pending-check", "print signoff/pending; fail on a row that names an accuracy check");
  app->add_option("--pending", options->pending)->capture_default_str();
  return bind(app, options, pending_check);
}

}  // namespace husk::report
