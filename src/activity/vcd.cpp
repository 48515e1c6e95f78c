// VCD reader
#include "activity/vcd.hpp"

#include <cmath>
#include <cstring>
#include <limits>
#include <memory>
#include <string_view>
#include <unordered_map>

#include "common/error.hpp"

namespace husk::activity {

namespace {

bool is_space(char c) { return c == ' ' || c == '\n' || c == '\t' || c == '\r' || c == '\v' || c == '\f'; }

// Whitespace-separated tokens of a file, read a block at a time
class Scanner {
 public:
  Scanner(std::FILE* in, const std::string& source) : in_(in), source_(source), buffer_(1 << 20) {}

  // The next token, valid until the next call; false at the end of the file
  bool next(std::string_view& token) {
    // Skip whitespace, counting lines
    for (;;) {
      while (begin_ < end_ && is_space(buffer_[begin_])) {
        if (buffer_[begin_] == '\n') ++line_;
        ++begin_;
      }
      if (begin_ < end_) break;
      if (!fill()) return false;
    }

    // Take the token, reading on where it reaches the end of the block
    token_line_ = line_;
    size_t end = begin_;
    for (;;) {
      while (end < end_ && !is_space(buffer_[end])) ++end;
      if (end < end_) break;
      size_t length = end - begin_;
      bool more = fill();
      end = begin_ + length;
      if (!more) {
        cut_ = true;
        break;
      }
    }
    token = std::string_view(buffer_.data() + begin_, end - begin_);
    begin_ = end;
    return true;
  }

  int line() const { return token_line_; }
  int lines() const { return line_; }
  // The last token ran into the end of the file with no line end after it
  bool cut() const { return cut_; }
  std::string where() const { return source_ + ":" + std::to_string(token_line_); }

 private:
  // Move the unread tail to the front and read more after it
  bool fill() {
    if (eof_) return false;
    if (begin_ > 0) {
      std::memmove(buffer_.data(), buffer_.data() + begin_, end_ - begin_);
      end_ -= begin_;
      begin_ = 0;
    }
    if (end_ == buffer_.size()) buffer_.resize(2 * buffer_.size());
    size_t count = std::fread(buffer_.data() + end_, 1, buffer_.size() - end_, in_);
    if (count == 0) {
      if (std::ferror(in_)) fail(source_, "read error");
      eof_ = true;
      return false;
    }
    end_ += count;
    return true;
  }

  std::FILE* in_;
  std::string source_;
  std::vector<char> buffer_;
  size_t begin_ = 0, end_ = 0;
  int line_ = 1, token_line_ = 1;
  bool eof_ = false, cut_ = false;
};

// Bits of one $var: net index per bit, most significant first, -1 for a bit outside the top scope.
// Vars that share an identifier code are chained.
struct Signal {
  std::vector<int> bits;
  int next = -1;
};

struct NetState {
  Level level = Level::x;
  std::int64_t since = 0;
};

Level level_of(char c) {
  switch (c) {
    case '0': return Level::zero;
    case '1': return Level::one;
    case 'x': case 'X': return Level::x;
    case 'z': case 'Z': return Level::z;
    default: return static_cast<Level>(255);
  }
}

bool is_level(char c) { return static_cast<int>(level_of(c)) != 255; }

// Identifier codes of up to three printable characters indexed directly, the rest kept in a map
class Codes {
 public:
  Codes() : dense_(94 + 94 * 94 + 94 * 94 * 94, -1) {}

  int* find(std::string_view code) {
    long slot = dense_slot(code);
    if (slot >= 0) return dense_[slot] < 0 ? nullptr : &dense_[slot];
    auto it = sparse_.find(std::string(code));
    return it == sparse_.end() ? nullptr : &it->second;
  }
  int& operator[](std::string_view code) {
    long slot = dense_slot(code);
    if (slot >= 0) return dense_[slot];
    return sparse_.emplace(std::string(code), -1).first->second;
  }

 private:
  static long dense_slot(std::string_view code) {
    if (code.empty() || code.size() > 3) return -1;
    long value = 0;
    for (char c : code) {
      if (c < '!' || c > '~') return -1;
      value = 94 * value + (c - '!');
    }
    static const long offset[] = {0, 0, 94, 94 + 94 * 94};
    return offset[code.size()] + value;
  }
  std::vector<int> dense_;
  std::unordered_map<std::string, int> sparse_;
};

// Power of ten of a time unit, or 1 for a word that is none
int unit_power(const std::string& unit) {
  static const std::pair<const char*, int> units[] = {{"s", 0}, {"ms", -3}, {"us", -6}, {"ns", -9}, {"ps", -12}, {"fs", -15}};
  for (auto& [name, power] : units)
    if (unit == name) return power;
  return 1;
}

// "1 ps", "10ns" as a multiple and a power of ten; anything else throws
void read_timescale(const std::string& text, const std::string& where, VcdResult& result) {
  size_t digits = 0;
  while (digits < text.size() && text[digits] >= '0' && text[digits] <= '9') ++digits;
  std::string count = text.substr(0, digits), unit = text.substr(digits);
  while (!unit.empty() && unit.front() == ' ') unit.erase(0, 1);
  int power = unit_power(unit);
  if ((count != "1" && count != "10" && count != "100") || power > 0) fail(where, "timescale '" + text + "' is not 1, 10 or 100 of s, ms, us, ns, ps or fs");
  result.tick_multiple = std::stoi(count);
  result.tick_power = power;
  result.tick_s = result.tick_multiple * std::pow(10.0, power);
}

std::int64_t time_of(std::string_view token, const std::string& where) {
  if (token.size() < 2 || token.size() > 19) fail(where, "bad time stamp '" + std::string(token) + "'");
  std::int64_t t = 0;
  for (char c : token.substr(1)) {
    if (c < '0' || c > '9') fail(where, "bad time stamp '" + std::string(token) + "'");
    t = 10 * t + (c - '0');
  }
  return t;
}

class Reader {
 public:
  Reader(std::FILE* in, const std::string& source, const VcdOptions& options) : scan_(in, source), source_(source), options_(options) {
    std::string path = options.scope;
    for (size_t dot; (dot = path.find('.')) != std::string::npos; path.erase(0, dot + 1)) top_.push_back(path.substr(0, dot));
    top_.push_back(path);
  }

  VcdResult read() {
    header();
    body();
    finish();
    return std::move(result_);
  }

 private:
  // Read the declarations up to $enddefinitions
  void header() {
    std::string_view token;
    bool scope_seen = false;
    while (scan_.next(token)) {
      if (token == "$enddefinitions") {
        until_end("$enddefinitions");
        if (!scope_seen) fail(source_, "scope " + options_.scope + " is not in the file");
        if (result_.timescale.empty()) fail(source_, "no $timescale before $enddefinitions");
        if (!options_.reset.empty()) {
          reset_ = net_index(options_.reset);
          if (reset_ < 0) fail(source_, "reset " + options_.reset + " is not a net of scope " + options_.scope);
        }
        states_.resize(result_.nets.size());
        if (options_.listener) {
          stamp_before_.assign(result_.nets.size(), Level::x);
          touched_.assign(result_.nets.size(), false);
          options_.listener->declared(result_);
        }
        return;
      } else if (token == "$scope") {
        auto words = until_end("$scope");
        if (words.size() != 2) fail(scan_.where(), "$scope needs a type and a name");
        scopes_.push_back(words[1]);
        if (scopes_ == top_) scope_seen = true;
      } else if (token == "$upscope") {
        until_end("$upscope");
        if (scopes_.empty()) fail(scan_.where(), "$upscope outside any scope");
        scopes_.pop_back();
      } else if (token == "$var") {
        variable();
      } else if (token == "$timescale") {
        int line = scan_.line();
        auto words = until_end("$timescale");
        std::string text;
        for (auto& word : words) text += (text.empty() ? "" : " ") + word;
        read_timescale(text, source_ + ":" + std::to_string(line), result_);
        result_.timescale = text;
        if (text.find(' ') == std::string::npos) {
          size_t digits = text.find_first_not_of("0123456789");
          result_.timescale = text.substr(0, digits) + " " + text.substr(digits);
        }
      } else if (token[0] == '$') {
        until_end(std::string(token));
      } else {
        fail(scan_.where(), "'" + std::string(token) + "' before $enddefinitions");
      }
    }
    fail(source_ + ":" + std::to_string(scan_.lines()), "file ends in the declarations (truncated)");
  }

  // Words up to $end; a file that ends first is truncated
  std::vector<std::string> until_end(const std::string& keyword) {
    int line = scan_.line();
    std::vector<std::string> words;
    std::string_view token;
    while (scan_.next(token)) {
      if (token == "$end") return words;
      words.emplace_back(token);
    }
    fail(source_ + ":" + std::to_string(line), keyword + " has no $end (truncated)");
  }

  // $var TYPE SIZE CODE REFERENCE [RANGE] $end
  void variable() {
    int line = scan_.line();
    std::string where = source_ + ":" + std::to_string(line);
    auto words = until_end("$var");
    if (words.size() < 4 || words.size() > 5) fail(where, "$var needs a type, size, code and name");
    int width = 0;
    try {
      size_t used = 0;
      width = std::stoi(words[1], &used);
      if (used != words[1].size() || width < 1) throw std::invalid_argument("size");
    } catch (const std::exception&) {
      fail(where, "$var size '" + words[1] + "' is not a positive count");
    }
    std::string name = words[3];
    if (!name.empty() && name[0] == '\\') name.erase(0, 1);
    std::string range = words.size() == 5 ? words[4] : "";

    // Name each bit, most significant first
    std::vector<std::string> names;
    if (range.empty()) {
      if (width == 1) names.push_back(name);
      else
        for (int bit = width - 1; bit >= 0; --bit) names.push_back(name + "[" + std::to_string(bit) + "]");
    } else {
      int msb = 0, lsb = 0;
      char close = 0;
      if (std::sscanf(range.c_str(), "[%d:%d%c", &msb, &lsb, &close) == 3 && close == ']') {
      } else if (std::sscanf(range.c_str(), "[%d%c", &msb, &close) == 2 && close == ']') {
        lsb = msb;
      } else {
        fail(where, "bad range '" + range + "'");
      }
      int count = (msb > lsb ? msb - lsb : lsb - msb) + 1;
      if (count != width) fail(where, "range " + range + " holds " + std::to_string(count) + " bits, size says " + std::to_string(width));
      int step = msb >= lsb ? -1 : 1;
      for (int bit = msb;; bit += step) {
        names.push_back(name + "[" + std::to_string(bit) + "]");
        if (bit == lsb) break;
      }
    }

    // Keep the bits of the top scope as nets
    Signal signal;
    bool in_top = scopes_ == top_;
    for (auto& bit : names) {
      if (!in_top) {
        signal.bits.push_back(-1);
        continue;
      }
      if (net_index(bit) >= 0) fail(where, "net " + bit + " is declared twice in scope " + options_.scope);
      index_.emplace(bit, static_cast<int>(result_.nets.size()));
      signal.bits.push_back(static_cast<int>(result_.nets.size()));
      result_.nets.push_back({bit, line, {}});
    }

    // Chain vars that share a code
    int& head = codes_[words[2]];
    if (head >= 0 && signals_[head].bits.size() != signal.bits.size())
      fail(where, "code " + words[2] + " names vars of different sizes");
    signal.next = head;
    head = static_cast<int>(signals_.size());
    signals_.push_back(std::move(signal));
  }

  int net_index(const std::string& name) const {
    auto it = index_.find(name);
    return it == index_.end() ? -1 : it->second;
  }

  // Read the value changes
  void body() {
    std::string_view token;
    bool timed = false;
    while (scan_.next(token)) {
      if (scan_.cut()) fail(scan_.where(), "file ends mid-line (truncated)");
      char c = token[0];
      if (c == '#') {
        std::int64_t t = time_of(token, scan_.where());
        if (timed && t < now_) fail(scan_.where(), "time goes backwards from " + std::to_string(now_) + " to " + std::to_string(t));
        if (timed && t != now_) flush();
        now_ = t;
        if (!timed && reset_ < 0) open(t);
        timed = true;
      } else if (c == '$') {
        if (token == "$dumpvars" || token == "$dumpall" || token == "$dumpon" || token == "$dumpoff") {
          if (section_) fail(scan_.where(), std::string(token) + " inside another section");
          section_ = true;
        } else if (token == "$end") {
          if (!section_) fail(scan_.where(), "$end outside a section");
          section_ = false;
        } else if (token == "$comment") {
          until_end("$comment");
        } else {
          fail(scan_.where(), "unexpected " + std::string(token) + " after $enddefinitions");
        }
      } else if (is_level(c)) {
        if (!timed) fail(scan_.where(), "value change before the first time stamp");
        if (token.size() < 2) fail(scan_.where(), "value change '" + std::string(token) + "' has no identifier code");
        change(token.substr(0, 1), token.substr(1));
      } else if (c == 'b' || c == 'B') {
        if (!timed) fail(scan_.where(), "value change before the first time stamp");
        std::string value(token.substr(1));
        for (char v : value)
          if (!is_level(v)) fail(scan_.where(), "bad vector value '" + std::string(token) + "'");
        if (value.empty()) fail(scan_.where(), "empty vector value");
        int line = scan_.line();
        if (!scan_.next(token) || scan_.line() != line) fail(source_ + ":" + std::to_string(line), "vector change has no identifier code");
        if (scan_.cut()) fail(scan_.where(), "file ends mid-line (truncated)");
        change(value, token);
      } else if (c == 'r' || c == 'R') {
        int line = scan_.line();
        if (!scan_.next(token) || scan_.line() != line) fail(source_ + ":" + std::to_string(line), "real change has no identifier code");
        if (!codes_.find(token)) fail(scan_.where(), "unknown identifier code " + std::string(token));
      } else {
        fail(scan_.where(), "unparsed token '" + std::string(token) + "'");
      }
    }
    if (section_) fail(source_ + ":" + std::to_string(scan_.lines()), "file ends inside a dump section (truncated)");
    if (!timed) fail(source_, "no time stamp after $enddefinitions");
    flush();
  }

  // Tell the listener of the stamp just over
  void flush() {
    if (!options_.listener) return;
    stamp_changes_.clear();
    for (int net : stamp_nets_) {
      touched_[net] = false;
      if (states_[net].level != stamp_before_[net]) stamp_changes_.emplace_back(net, states_[net].level);
    }
    stamp_nets_.clear();
    options_.listener->stamp(now_, stamp_changes_, opens_now_);
    opens_now_ = false;
  }

  // Open the window here
  void open(std::int64_t time) {
    open_ = true;
    opens_now_ = true;
    result_.start = time;
    for (auto& other : states_) other.since = time;
  }

  // Apply one change to every var of a code. A vector value shorter than the var is extended
  // to the left with 0, or with x or z where it starts with one.
  void change(std::string_view value, std::string_view code) {
    int* head = codes_.find(code);
    if (!head) fail(scan_.where(), "unknown identifier code " + std::string(code));
    ++result_.changes;

    // Take the common case, one bit to one var, straight
    const Signal& first = signals_[*head];
    if (value.size() == 1 && first.next < 0 && first.bits.size() == 1) {
      if (first.bits[0] >= 0) apply(first.bits[0], level_of(value[0]));
      return;
    }
    for (int s = *head; s >= 0; s = signals_[s].next) {
      const auto& bits = signals_[s].bits;
      if (value.size() > bits.size()) fail(scan_.where(), "value " + std::string(value) + " is wider than its var");
      size_t pad = bits.size() - value.size();
      Level fill = value[0] == '1' ? Level::zero : level_of(value[0]);
      for (size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] < 0) continue;
        apply(bits[k], k < pad ? fill : level_of(value[k - pad]));
      }
    }
  }

  void apply(int net, Level level) {
    auto& state = states_[net];
    if (level == state.level) return;
    if (options_.listener && !touched_[net]) {
      touched_[net] = true;
      stamp_before_[net] = state.level;
      stamp_nets_.push_back(net);
    }
    if (open_) {
      add(result_.nets[net].activity, state.level, now_ - state.since);
      bool edge = (state.level == Level::zero && level == Level::one) || (state.level == Level::one && level == Level::zero);
      if (edge && now_ > result_.start) ++result_.nets[net].activity.toggles;
    }

    // Open the window where the reset is released
    if (!open_ && net == reset_ && state.level == Level::zero && level == Level::one) open(now_);
    state.level = level;
    state.since = now_;
  }

  static void add(Activity& activity, Level level, std::int64_t span) {
    switch (level) {
      case Level::zero: activity.t0 += span; break;
      case Level::one: activity.t1 += span; break;
      case Level::x: activity.tx += span; break;
      case Level::z: activity.tz += span; break;
    }
  }

  // Close the window at the last time stamp and check each net
  void finish() {
    result_.lines = scan_.lines();
    if (!open_ && reset_ < 0) fail(source_, "no time stamp after $enddefinitions");
    if (!open_) {
      const char* at = states_[reset_].level == Level::zero ? "0" : states_[reset_].level == Level::one ? "1, never 0 first" : "x or z";
      fail(source_ + ":" + std::to_string(result_.nets[reset_].line), "reset " + options_.reset + " is never released (it ends at " + at + ")");
    }
    result_.end = now_;
    if (result_.duration() <= 0 && reset_ < 0) fail(source_ + ":" + std::to_string(scan_.lines()), "the file holds one time stamp, " + std::to_string(now_));
    if (result_.duration() <= 0) fail(source_ + ":" + std::to_string(scan_.lines()), "reset " + options_.reset + " is released at the last time stamp, " + std::to_string(now_));
    for (size_t n = 0; n < states_.size(); ++n) add(result_.nets[n].activity, states_[n].level, now_ - states_[n].since);
    for (auto& net : result_.nets)
      if (net.activity.known() == 0)
        fail(source_ + ":" + std::to_string(net.line), "net " + net.name + " has no known time in the window (x " + std::to_string(net.activity.tx) +
                                                        ", z " + std::to_string(net.activity.tz) + " ticks)");
  }

  Scanner scan_;
  std::string source_;
  VcdOptions options_;
  std::vector<std::string> top_, scopes_;
  Codes codes_;
  std::vector<Signal> signals_;
  std::unordered_map<std::string, int> index_;
  std::vector<NetState> states_;
  VcdResult result_;
  int reset_ = -1;
  std::int64_t now_ = 0;
  bool section_ = false, open_ = false;

  // Nets changed in the present stamp, for the listener
  std::vector<Level> stamp_before_;
  std::vector<bool> touched_;
  std::vector<int> stamp_nets_;
  std::vector<std::pair<int, Level>> stamp_changes_;
  bool opens_now_ = false;
};

}  // namespace

const VcdNet* VcdResult::find(const std::string& name) const {
  for (auto& net : nets)
    if (net.name == name) return &net;
  return nullptr;
}

VcdResult read_vcd(std::FILE* in, const std::string& source, const VcdOptions& options) { return Reader(in, source, options).read(); }

VcdResult read_vcd(const std::string& path, const VcdOptions& options) {
  std::unique_ptr<std::FILE, int (*)(std::FILE*)> in(std::fopen(path.c_str(), "rb"), std::fclose);
  if (!in) fail(path, "cannot open");
  return read_vcd(in.get(), path, options);
}

Time parse_time(const std::string& text, const std::string& where) {
  Time time;
  time.text = text;
  auto bad = [&] { fail(where, "time '" + text + "' is not a number and a unit of s, ms, us, ns, ps or fs (\"20ns\")"); };

  // Take the digits, with a decimal point at most once
  size_t position = 0;
  int decimals = 0, count = 0;
  bool point = false;
  for (; position < text.size(); ++position) {
    char c = text[position];
    if (c == '.' && !point) {
      point = true;
    } else if (c >= '0' && c <= '9') {
      if (++count > 18) fail(where, "time '" + text + "' has more than 18 digits");
      time.digits = 10 * time.digits + (c - '0');
      decimals += point;
    } else {
      break;
    }
  }
  if (count == 0 || (point && (decimals == 0 || decimals == count))) bad();

  // Take the unit, after one space at most
  std::string unit = text.substr(position);
  if (!unit.empty() && unit.front() == ' ') unit.erase(0, 1);
  int power = unit_power(unit);
  if (power > 0) bad();
  time.power = power - decimals;
  return time;
}

std::int64_t to_ticks(const Time& time, const VcdResult& vcd, const std::string& where) {
  const std::int64_t most = std::numeric_limits<std::int64_t>::max();
  std::string what = "time " + time.text;

  // Scale to units of 10^tick_power s
  std::int64_t value = time.digits;
  for (int shift = time.power - vcd.tick_power; shift > 0; --shift) {
    if (value > most / 10) fail(where, what + " overflows in ticks of " + vcd.timescale);
    value *= 10;
  }
  for (int shift = vcd.tick_power - time.power; shift > 0; --shift) {
    if (value % 10 != 0) fail(where, what + " is not a whole number of ticks of " + vcd.timescale);
    value /= 10;
  }

  // Divide by the tick's multiple
  if (value % vcd.tick_multiple != 0) fail(where, what + " is not a whole number of ticks of " + vcd.timescale);
  return value / vcd.tick_multiple;
}

void check_window(const VcdResult& vcd, const std::string& source, const Time& start, const Time& end) {
  std::int64_t first = to_ticks(start, vcd, source + ", window start"), last = to_ticks(end, vcd, source + ", window end");
  bool start_differs = first != vcd.start, end_differs = last != vcd.end;
  if (!start_differs && !end_differs) return;
  const char* which = start_differs && end_differs ? "both ends differ" : start_differs ? "the start differs" : "the end differs";
  fail(source, "window read is " + std::to_string(vcd.start) + " to " + std::to_string(vcd.end) + " ticks of " + vcd.timescale + ", expected " +
                   std::to_string(first) + " to " + std::to_string(last) + " (" + start.text + " to " + end.text + "): " + which);
}

}  // namespace husk::activity
