// Transition of the slowest side state
#pragma once
#include <string>
#include <vector>

#include "model/table.hpp"

namespace husk::report {

// One direct run of a hand deck: a table entry (index slew, load) in one side state.
struct StateRun {
  std::string state;  // side pins and levels, "A1=1&A2=0"
  double slew_s = 0, load_f = 0, delay_s = 0, transition_s = 0;
};

// The RUN lines of a hand deck's log, each "RUN slew=<s> load=<F> delay=<s> transition=<s>
// PIN=<V> ...", with every side pin at 0 V or at vdd. No RUN line, a missing or empty value (a
// failed meas), a word that is not a number, a side pin at another level or a run given twice
// throws, naming where.
std::vector<StateRun> read_state_runs(const std::string& log, double vdd, const std::string& where);

// One table entry judged against the run of its slowest side state, the one with the largest
// run delay. Where states tie exactly on delay, the entry is judged against each of them and
// keeps the larger miss.
struct TransitionVerdict {
  double slew_s = 0, load_f = 0;
  std::string slowest;            // the state judged against
  double delay_s = 0;             // its run delay
  double run_s = 0, table_s = 0;  // its run transition, and the table's at the entry
  double error = 0;               // (table - run) / run
  double of_bound = 0;            // |table - run| over max(5%, 2 ps) of the run
  bool pass = false;
};

// Judge every entry of the runs, in the order of their first run. Every entry must hold the
// same side states as the first, at least two, and lie inside the table's indices, which are
// looked up bilinearly as OpenSTA does. Anything else throws, naming where.
std::vector<TransitionVerdict> judge_transitions(const std::vector<StateRun>& runs, const model::Table& table,
                                                 const std::string& where);

// The committed record of the runs, as TOML, and its reader. A missing key, a value that is not a
// finite number or an empty record throws, naming the file.
std::string state_runs_text(const std::vector<StateRun>& runs, const std::string& deck, const std::string& run_words);
std::vector<StateRun> read_state_runs_record(const std::string& text, const std::string& source);

// How a run differs from the record: a run that one of them lacks, or a delay or transition more
// than tolerance_s apart. Empty when they agree.
std::vector<std::string> state_run_differences(const std::vector<StateRun>& record, const std::vector<StateRun>& run,
                                               double tolerance_s);

}  // namespace husk::report
