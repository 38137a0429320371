// majolica-lock receiver model
#include <cmath>
#include <deque>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "ami_model.h"
#include "ctle.h"
#include "gated_clock.h"
#include "parameter_tree.h"
#include "majolica_lock_rx_ctle.hpp"

namespace majolica {

namespace {

const char* const ROOT_NAME = "majolica_lock_rx";

Impulse table_impulse(const std::string& corner, long boost) {
    std::string corners;
    std::string codes;
    for (const views::CtleImpulse& entry : views::ctle_impulses) {
        if (corner == entry.corner && boost == entry.boost) {
            Impulse impulse;
            impulse.step = entry.step;
            impulse.values.assign(entry.values, entry.values + entry.size);
            return impulse;
        }

        // Collect the names for the message
        if (corner == entry.corner)
            codes += std::string(codes.empty() ? "" : ", ") + std::to_string(entry.boost);
        else if ((", " + corners + ", ").find(std::string(", ") + entry.corner + ", ") == std::string::npos)
            corners += std::string(corners.empty() ? "" : ", ") + entry.corner;
    }
    if (codes.empty())
        throw std::runtime_error("corner \"" + corner + "\" has no CTLE impulse; known: " + corners);
    throw std::runtime_error("boost code " + std::to_string(boost) + " has no CTLE impulse at " + corner +
                             "; known: " + codes);
}

class Receiver : public AmiModel {
public:
    Receiver(double sample_interval, double bit_time, const std::string& text)
        : sample_interval_(sample_interval), bit_time_(bit_time) {
        if (!(sample_interval > 0) || !std::isfinite(sample_interval))
            throw std::runtime_error("sample interval must be positive");
        if (!(bit_time >= 2 * sample_interval) || !std::isfinite(bit_time))
            throw std::runtime_error("bit time must hold at least two samples");

        // Read the parameters
        ParameterNode root = parse_parameters(text);
        if (root.name != ROOT_NAME)
            throw std::runtime_error("parameter root is " + root.name + ", not " + ROOT_NAME);
        ParameterSet parameters(root,
                                {"corner", "boost", "ctle_impulse_file", "clock_delay", "ring_frequency_error"});
        std::string corner = parameters.text("corner");
        long boost = parameters.integer("boost");
        std::string file = parameters.has("ctle_impulse_file") ? parameters.text("ctle_impulse_file") : "";
        double delay = parameters.number("clock_delay");
        double error = parameters.number("ring_frequency_error");

        // Build the filters
        Impulse impulse = file.empty() ? table_impulse(corner, boost) : read_impulse(file);
        ctle_ = std::make_unique<Ctle>(impulse, sample_interval);
        clock_ = std::make_unique<GatedOscillator>(sample_interval, bit_time, delay, error);
        source_ = file.empty() ? "the " + corner + " impulse at boost code " + std::to_string(boost) : file;
    }

    void init(double* matrix, long row_size, long aggressors) override {
        for (long row = 0; row <= aggressors; ++row)
            ctle_->convolve_row(matrix + row * row_size, row_size);
        message = std::string(ROOT_NAME) + ": CTLE of " + std::to_string(ctle_->taps().size()) + " taps from " +
                  source_ + ", ring period " + std::to_string(clock_->period() * 1e12) + " ps";
        parameters_out = status_string("ok");
    }

    long get_wave(double* wave, long size, double* clock_times) override {
        if (clock_times == nullptr)
            throw std::runtime_error("AMI_GetWave was given no clock_times array");
        for (long index = 0; index < size; ++index)
            if (!std::isfinite(wave[index]))
                throw std::runtime_error("input wave is not finite at sample " + std::to_string(index));
        ctle_->apply(wave, size);
        clock_->process(wave, size, pending_);

        // Report at most one instant a bit of this wave, plus one, and carry the rest
        long room = static_cast<long>(std::floor(size * sample_interval_ / bit_time_ + 1e-9)) + 1;
        long written = 0;
        while (!pending_.empty() && written < room) {
            clock_times[written++] = pending_.front() - bit_time_ / 2;
            pending_.pop_front();
        }
        clock_times[written] = -1;
        parameters_out = status_string("ok");
        return written;
    }

private:
    double sample_interval_;
    double bit_time_;
    std::unique_ptr<Ctle> ctle_;
    std::unique_ptr<GatedOscillator> clock_;
    std::deque<double> pending_;
    std::string source_;
};

}  // namespace

std::unique_ptr<AmiModel> create_model(double sample_interval, double bit_time, const std::string& parameters) {
    return std::make_unique<Receiver>(sample_interval, bit_time, parameters);
}

std::string status_string(const std::string& status) {
    std::string clean = status;
    for (char& character : clean)
        if (character == '"' || character == '(' || character == ')')
            character = '\'';
    return std::string("(") + ROOT_NAME + " (status \"" + clean + "\"))";
}

}  // namespace majolica
