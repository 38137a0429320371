// IBIS-AMI model base
#pragma once

#include <memory>
#include <string>

namespace majolica {

class AmiModel {
public:
    virtual ~AmiModel() = default;

    virtual void init(double* impulse_matrix, long row_size, long aggressors) = 0;

    // Returns the number of clock times written before the -1 that ends them
    virtual long get_wave(double* wave, long size, double* clock_times) = 0;

    std::string message;
    std::string parameters_out;
    bool failed = false;
};

// Throws std::runtime_error on a bad parameter; defined by the model
std::unique_ptr<AmiModel> create_model(double sample_interval, double bit_time, const std::string& parameters);

// Parameter string with one status leaf, for the model's root name
std::string status_string(const std::string& status);

}  // namespace majolica
