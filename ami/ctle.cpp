// CTLE as a FIR filter
#include "ctle.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace majolica {

namespace {

// Step response of the impulse at time t. Sample k carries its area over
// (k - 1/2, k + 1/2) steps, so a tool sampling on the file's own grid gets
// exactly value k times step as tap k.
double step_response(const Impulse& impulse, const std::vector<double>& cumulative, double t) {
    double position = t / impulse.step + 0.5;
    if (position <= 0)
        return 0;
    std::size_t whole = static_cast<std::size_t>(std::floor(position));
    if (whole >= impulse.values.size())
        return cumulative.back();
    double below = whole == 0 ? 0 : cumulative[whole - 1];
    return below + (position - whole) * impulse.values[whole] * impulse.step;
}

}  // namespace

Impulse read_impulse(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open the CTLE impulse file " + path);
    std::vector<double> times;
    Impulse impulse;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::string text = line.substr(0, line.find('#'));
        std::istringstream fields(text);
        double time, value;
        std::string rest;
        if (!(fields >> time)) {
            if (text.find_first_not_of(" \t\r") != std::string::npos)
                throw std::runtime_error(path + ":" + std::to_string(number) + ": not a time and a value");
            continue;
        }
        if (!(fields >> value) || (fields >> rest))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a time and a value");
        times.push_back(time);
        impulse.values.push_back(value);
    }
    if (times.size() < 2)
        throw std::runtime_error(path + ": fewer than two samples");

    // Demand a uniform grid from zero
    impulse.step = times[1] - times[0];
    if (times[0] != 0 || !(impulse.step > 0))
        throw std::runtime_error(path + ": times must start at zero and rise");
    for (std::size_t index = 1; index < times.size(); ++index)
        if (std::fabs(times[index] - index * impulse.step) > 1e-6 * impulse.step * index)
            throw std::runtime_error(path + ": times are not on a uniform grid at line of time " +
                                     std::to_string(times[index]));
    check_impulse(impulse, path);
    return impulse;
}

void check_impulse(const Impulse& impulse, const std::string& source) {
    if (!(impulse.step > 0) || !std::isfinite(impulse.step))
        throw std::runtime_error(source + ": impulse step must be positive");
    if (impulse.values.size() < 2)
        throw std::runtime_error(source + ": impulse has fewer than two samples");
    for (double value : impulse.values)
        if (!std::isfinite(value))
            throw std::runtime_error(source + ": impulse holds a value that is not finite");
}

Ctle::Ctle(const Impulse& impulse, double sample_interval) {
    if (!(sample_interval > 0) || !std::isfinite(sample_interval))
        throw std::runtime_error("sample interval must be positive");
    check_impulse(impulse, "CTLE");
    std::vector<double> cumulative(impulse.values.size());
    double sum = 0;
    for (std::size_t index = 0; index < impulse.values.size(); ++index) {
        sum += impulse.values[index] * impulse.step;
        cumulative[index] = sum;
    }

    // Resample through the step response, which keeps the DC gain exact. Tap 0 also takes
    // the half sample before time zero, so a finer grid loses none of the first sample.
    double length = (impulse.values.size() - 0.5) * impulse.step;
    long count = static_cast<long>(std::ceil(length / sample_interval + 0.5)) + 1;
    if (count > 1000000)
        throw std::runtime_error("CTLE impulse of " + std::to_string(length) + " s needs over a million taps");
    taps_.resize(count);
    double below = 0;
    for (long index = 0; index < count; ++index) {
        double above = step_response(impulse, cumulative, (index + 0.5) * sample_interval);
        taps_[index] = above - below;
        below = above;
    }
    history_.assign(taps_.size(), 0.0);
}

void Ctle::apply(double* wave, long size) {
    const long taps = static_cast<long>(taps_.size());
    for (long sample = 0; sample < size; ++sample) {
        std::rotate(history_.rbegin(), history_.rbegin() + 1, history_.rend());
        history_[0] = wave[sample];
        double sum = 0;
        for (long tap = 0; tap < taps; ++tap)
            sum += taps_[tap] * history_[tap];
        wave[sample] = sum;
    }
}

void Ctle::convolve_row(double* row, long size) const {
    std::vector<double> input(row, row + size);
    const long taps = static_cast<long>(taps_.size());
    for (long sample = 0; sample < size; ++sample) {
        double sum = 0;
        for (long tap = 0; tap < taps && tap <= sample; ++tap)
            sum += taps_[tap] * input[sample - tap];
        row[sample] = sum;
    }
}

}  // namespace majolica
