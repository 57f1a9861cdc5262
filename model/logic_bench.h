#pragma once

#include <string>

#include "runs.h"

namespace model {

// every case of the logic bench on the tables in the folder; failed cases
// and listed misses are reported on stderr
Figures logic_bench(const std::string& folder);

}  // namespace model
