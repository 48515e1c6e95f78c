// VCD reader
#pragma once
#include <cstdint>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

namespace husk::activity {

enum class Level : std::uint8_t { zero, one, x, z };

// Time a net spends at each level over the window, in ticks of the VCD's timescale, and its
// toggles (changes between 0 and 1 after the window opens).
struct Activity {
  std::int64_t t0 = 0, t1 = 0, tx = 0, tz = 0;
  std::int64_t toggles = 0;

  std::int64_t known() const { return t0 + t1; }
  // Alpha is the time at 0 over the known time, the pMOS stress probability of a gate at this net
  double alpha() const { return static_cast<double>(t0) / static_cast<double>(known()); }
};

// One bit of the top scope, named as the netlist names it ("x[3]", "_042_")
struct VcdNet {
  std::string name;
  int line = 0;  // of its $var
  Activity activity;
};

struct VcdResult;

// Told of every time stamp while the reader streams the file
class StampListener {
 public:
  virtual ~StampListener() = default;

  // Once, after $enddefinitions, with the nets and the timescale
  virtual void declared(const VcdResult& vcd) = 0;

  // Once per time stamp when it is over: each net whose level differs from the end of the stamp
  // before, with its new level. opens is set at the stamp where the window opens.
  virtual void stamp(std::int64_t time, const std::vector<std::pair<int, Level>>& changes, bool opens) = 0;
};

struct VcdOptions {
  std::string scope;  // dotted path of the top scope, "fir_tb.dut"
  std::string reset;  // active-low net of that scope; the window opens where it rises, or at the first time stamp when empty
  StampListener* listener = nullptr;
};

struct VcdResult {
  std::string timescale;        // as written, "1 ps"
  double tick_s = 0;            // one tick in seconds
  int tick_multiple = 1;        // one tick is tick_multiple * 10^tick_power s exactly
  int tick_power = 0;
  std::int64_t start = 0, end = 0;  // window in ticks
  std::vector<VcdNet> nets;     // in declaration order
  std::int64_t changes = 0;     // value changes read in the whole file
  int lines = 0;

  std::int64_t duration() const { return end - start; }
  const VcdNet* find(const std::string& name) const;  // or null
};

// Read a VCD as a stream, keeping one record per net. Bad input throws "source:line: what".
VcdResult read_vcd(std::FILE* in, const std::string& source, const VcdOptions& options);
VcdResult read_vcd(const std::string& path, const VcdOptions& options);

// A time as the user gives it ("20ns", "1.5 us"): digits * 10^power seconds, kept exactly
struct Time {
  std::int64_t digits = 0;
  int power = 0;
  std::string text;
};

// Read a time with its unit (s, ms, us, ns, ps or fs). Anything else throws naming where.
Time parse_time(const std::string& text, const std::string& where);

// The time in ticks of the VCD's timescale. A time that falls between ticks throws.
std::int64_t to_ticks(const Time& time, const VcdResult& vcd, const std::string& where);

// The window read must be exactly the expected one. A difference throws naming the VCD, both
// windows and the end that differs.
void check_window(const VcdResult& vcd, const std::string& source, const Time& start, const Time& end);

}  // namespace husk::activity
