// Gated oscillator clock recovery
#include "gated_clock.h"

#include <cmath>
#include <stdexcept>

namespace majolica {

GatedOscillator::GatedOscillator(double sample_interval, double bit_time, double delay, double frequency_error)
    : sample_interval_(sample_interval), delay_(delay) {
    if (!(sample_interval > 0) || !(bit_time > 0) || !std::isfinite(sample_interval) || !std::isfinite(bit_time))
        throw std::runtime_error("sample interval and bit time must be positive");
    if (!(delay >= 0) || !(delay < 4 * bit_time))
        throw std::runtime_error("clock_delay must lie from 0 to 4 bit times");
    if (!(std::fabs(frequency_error) < 0.5))
        throw std::runtime_error("ring_frequency_error must lie within plus and minus 0.5");

    // Both ring edges sample, so edges are one UI apart at the ring's frequency
    period_ = bit_time / (1 + frequency_error);

    // The ring leaves reset at time zero with an edge one period later
    next_edge_ = period_;
}

void GatedOscillator::realign(double crossing, std::deque<double>& instants) {
    double start = crossing + delay_;

    // Keep the running stream's edges that come before the realigned one by more than half a period
    while (next_edge_ < start - period_ / 2) {
        instants.push_back(next_edge_);
        next_edge_ += period_;
    }
    next_edge_ = start;
}

void GatedOscillator::process(const double* wave, long size, std::deque<double>& instants) {
    for (long index = 0; index < size; ++index) {
        double value = wave[index];
        double time = samples_seen_ * sample_interval_;
        if (samples_seen_ > 0 && (previous_ > 0) != (value > 0))
            realign(time - sample_interval_ * value / (value - previous_), instants);
        previous_ = value;
        ++samples_seen_;

        // Emit edges that a crossing after this sample could no longer remove
        while (next_edge_ <= time + delay_ - period_ / 2) {
            instants.push_back(next_edge_);
            next_edge_ += period_;
        }
    }
}

}  // namespace majolica
