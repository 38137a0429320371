// CTLE as a FIR filter
#pragma once

#include <string>
#include <vector>

namespace majolica {

struct Impulse {
    double step = 0;              // s between samples, the first at time zero
    std::vector<double> values;   // 1/s
};

Impulse read_impulse(const std::string& path);
void check_impulse(const Impulse& impulse, const std::string& source);

class Ctle {
public:
    Ctle(const Impulse& impulse, double sample_interval);

    void apply(double* wave, long size);
    void convolve_row(double* row, long size) const;

    const std::vector<double>& taps() const { return taps_; }

private:
    std::vector<double> taps_;
    std::vector<double> history_;   // newest input first
};

}  // namespace majolica
