// husk subcommands
#pragma once
#include <CLI/CLI.hpp>
#include <functional>
#include <memory>
#include <string>

namespace husk {

// A subcommand and the call that runs it on its parsed options.
struct Command {
  CLI::App* app = nullptr;
  std::function<int()> run;
};

// Bind a subcommand's options to its function; the options outlive the parse.
template <class Options>
Command bind(CLI::App* app, std::shared_ptr<Options> options, int (*run)(const Options&)) {
  return {app, [options, run] { return run(*options); }};
}

// Add --cells, the cell and kit list that most subcommands read.
inline void add_cells_option(CLI::App* app, std::string& cells) {
  app->add_option("--cells", cells, "cell and kit list")->capture_default_str();
}

}  // namespace husk
