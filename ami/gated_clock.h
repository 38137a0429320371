// Gated oscillator clock recovery
#pragma once

#include <deque>

namespace majolica {

class GatedOscillator {
public:
    GatedOscillator(double sample_interval, double bit_time, double delay, double frequency_error);

    // Appends every sampling instant that no later crossing can move
    void process(const double* wave, long size, std::deque<double>& instants);

    double period() const { return period_; }

private:
    void realign(double crossing, std::deque<double>& instants);

    double sample_interval_;
    double period_;
    double delay_;
    long samples_seen_ = 0;
    double previous_ = 0;
    double next_edge_;
};

}  // namespace majolica
