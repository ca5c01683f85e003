// Waveform reader
#include "measure/waveform.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string_view>

namespace measure {

namespace {

// Split at white space without copying, since a loop record can run to millions of lines
std::vector<std::string_view> split_fields(std::string_view line) {
    std::vector<std::string_view> fields;
    std::size_t position = 0;
    while (true) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position == line.size())
            return fields;
        const std::size_t start = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        fields.push_back(line.substr(start, position - start));
    }
}

// The field must lie in a null-terminated line, so strtod stops at its end or at white space
bool parse_number(std::string_view field, double& value) {
    char* end = nullptr;
    value = std::strtod(field.data(), &end);
    return end == field.data() + field.size() && !field.empty() && std::isfinite(value);
}

std::string where(const std::string& source, std::size_t line) {
    return source + ":" + std::to_string(line) + ": ";
}

// ngspice names one vector both v(x) and x, and i(v1) and v1#branch
std::string bare_name(const std::string& name) {
    const bool wrapped = name.size() > 3 && name.back() == ')' && name[1] == '(';
    if (wrapped && (name[0] == 'v' || name[0] == 'V'))
        return name.substr(2, name.size() - 3);
    if (wrapped && (name[0] == 'i' || name[0] == 'I'))
        return name.substr(2, name.size() - 3) + "#branch";
    return name;
}

}

Waveform::Waveform(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : source_(std::move(source)), names_(std::move(names)), columns_(std::move(columns)) {
    if (names_.size() < 2)
        throw std::runtime_error(source_ + ": needs a time column and at least one signal");
    if (names_.size() != columns_.size())
        throw std::runtime_error(source_ + ": column names and columns differ in count");

    // Check shape and time order
    for (std::size_t c = 0; c < columns_.size(); ++c) {
        if (columns_[c].size() != columns_.front().size())
            throw std::runtime_error(source_ + ": column " + names_[c] + " has a different length");
        for (std::size_t d = 0; d < c; ++d)
            if (bare_name(names_[d]) == bare_name(names_[c]))
                throw std::runtime_error(source_ + ": column " + names_[c] + " appears twice");
    }
    if (rows() < 2)
        throw std::runtime_error(source_ + ": fewer than two rows of data");
    for (std::size_t r = 1; r < rows(); ++r)
        if (time()[r] < time()[r - 1])
            throw std::runtime_error(source_ + ": time runs backwards at data row " + std::to_string(r + 1));
}

int Waveform::find(const std::string& name) const {
    for (std::size_t c = 0; c < names_.size(); ++c)
        if (names_[c] == name)
            return static_cast<int>(c);
    for (std::size_t c = 0; c < names_.size(); ++c)
        if (bare_name(names_[c]) == bare_name(name))
            return static_cast<int>(c);
    return -1;
}

bool Waveform::has(const std::string& name) const {
    return find(name) >= 0;
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    const int index = find(name);
    if (index < 0)
        throw std::runtime_error(source_ + ": no column named " + name);
    return columns_[index];
}

Waveform parse_waveform(std::istream& input, const std::string& source) {
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(where(source, 1) + "empty file, no header line");
    std::vector<std::string> names;
    for (std::string_view field : split_fields(line))
        names.emplace_back(field);
    double value = 0.0;
    if (!names.empty() && parse_number(names.front(), value))
        throw std::runtime_error(where(source, 1) + "header holds numbers, not vector names (set wr_vecnames)");
    std::vector<std::vector<double>> columns(names.size());

    // Read rows strictly
    std::size_t number = 1;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string_view> fields = split_fields(line);
        if (fields.size() != names.size())
            throw std::runtime_error(where(source, number) + std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(names.size()));
        for (std::size_t c = 0; c < fields.size(); ++c) {
            if (!parse_number(fields[c], value))
                throw std::runtime_error(where(source, number) + "'" + std::string(fields[c]) + "' is not a finite number");
            columns[c].push_back(value);
        }
    }
    if (input.bad())
        throw std::runtime_error(source + ": read error");

    return Waveform(source, names, std::move(columns));
}

Waveform read_waveform(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return parse_waveform(input, path);
}

void require_window(const Waveform& wave, double t0, double t1) {
    if (!(t0 < t1))
        throw std::runtime_error("window start must lie before its end");
    if (t0 < wave.start() || t1 > wave.end()) {
        std::ostringstream message;
        message << "window " << t0 << " to " << t1 << " s lies outside the record of " << wave.source() << " ("
                << wave.start() << " to " << wave.end() << " s)";
        throw std::runtime_error(message.str());
    }
}

}
