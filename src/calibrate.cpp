// Loop calibration tool
#include "calibration.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return calibration::run(arguments, std::cout, std::cerr);
}
