// Timing tables of a Liberty file
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "model/table.hpp"

namespace husk::liberty {

// Every cell_rise, cell_fall, rise_transition and fall_transition of a library in seconds and
// farads, keyed "cell/pin/related_pin/timing_sense[/when]/kind". A table without indices or
// values, a row that does not fit its index, or a key seen twice throws, naming the file and line.
std::map<std::string, model::Table> timing_tables(const Group& library, const Header& header, const std::string& where);

// What differs between two sets of tables, value for value: a key that one of them lacks, an
// index or a value that is not the same. Empty when they are equal.
std::vector<std::string> table_differences(const std::map<std::string, model::Table>& expected,
                                           const std::map<std::string, model::Table>& actual);

// The one timing table of a cell with this pin, related pin and kind (cell_rise, ...), whatever
// its sense. None, or two that differ in sense or when, throws naming where.
model::Table find_table(const Group& library, const Header& header, const std::string& cell, const std::string& pin,
                        const std::string& related, const std::string& kind, const std::string& where);

// An input pin's rise_capacitance or fall_capacitance (edge rise or fall) in farads. A missing
// pin or attribute, or a value that is not positive, throws naming the file and line.
double pin_capacitance(const Group& library, const Header& header, const std::string& cell, const std::string& pin,
                       const std::string& edge, const std::string& where);

}  // namespace husk::liberty
