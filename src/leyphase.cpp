// Leyphase measurement tool
#include "measure/cli.hpp"

#include <iostream>

int main(int argc, char** argv) {
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return measure::run_command(arguments, std::cout, std::cerr);
}
