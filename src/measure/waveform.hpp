// Waveform reader
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace measure {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    Waveform(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }
    const std::vector<double>& time() const { return columns_.front(); }
    double start() const { return time().front(); }
    double end() const { return time().back(); }

    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;

private:
    int find(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Waveform parse_waveform(std::istream& input, const std::string& source);
Waveform read_waveform(const std::string& path);

// Throws unless t0 < t1 and both lie inside the record
void require_window(const Waveform& wave, double t0, double t1);

}
