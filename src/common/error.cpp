// Error type
#include "common/error.hpp"

namespace husk {

void fail(const std::string& where, const std::string& what) { throw Error(where + ": " + what); }

}  // namespace husk
