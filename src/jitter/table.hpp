// Plain numeric tables
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jitter {

// Rows of numbers after one header line, every row exactly columns wide
std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns);

// Lines of "key = number", with # comments
std::map<std::string, double> read_values(const std::string& path);

double parse_number(const std::string& text, const std::string& what);

}
