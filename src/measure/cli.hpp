// Command line of the leyphase tool
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

// Figures go to out as "name = number", and progress and errors to log. Returns the exit status.
int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& log);

}
