// Plain numeric tables
#include "jitter/table.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jitter {

double parse_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a finite number");
    return value;
}

std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(path + ": empty file");
    std::vector<std::vector<double>> rows;
    std::size_t number = 1;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field)
            row.push_back(parse_number(field, path + ":" + std::to_string(number)));
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) +
                                     " fields, expected " + std::to_string(columns));
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no rows");
    return rows;
}

std::map<std::string, double> read_values(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected key = number");
        std::istringstream key_stream(line.substr(0, equals));
        std::istringstream value_stream(line.substr(equals + 1));
        std::string key, value, extra;
        key_stream >> key;
        value_stream >> value;
        if (key.empty() || value.empty() || (value_stream >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected key = number");
        values[key] = parse_number(value, path + ":" + std::to_string(number));
    }
    return values;
}

}
