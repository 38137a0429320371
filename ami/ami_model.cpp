// IBIS-AMI entry points
#include "ami_model.h"

#include <exception>
#include <new>
#include <stdexcept>

using majolica::AmiModel;

namespace {

// Holds the message of a model that could not even be allocated
std::string& orphan_message() {
    static thread_local std::string text;
    return text;
}

struct Holder {
    std::unique_ptr<AmiModel> model;
    std::string message;
    std::string parameters_out;
};

void fail(Holder& holder, const std::string& what) {
    holder.message = "majolica_lock_rx: " + what;
    holder.parameters_out = majolica::status_string("error: " + what);
    if (holder.model)
        holder.model->failed = true;
}

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* parameters_in, char** parameters_out, void** memory_handle, char** message) {
    if (memory_handle != nullptr)
        *memory_handle = nullptr;
    Holder* holder = nullptr;
    try {
        holder = new Holder();
    } catch (const std::bad_alloc&) {
        orphan_message() = "majolica_lock_rx: out of memory";
        if (message != nullptr)
            *message = const_cast<char*>(orphan_message().c_str());
        return 0;
    }
    if (memory_handle != nullptr)
        *memory_handle = holder;

    long status = 1;
    try {
        if (memory_handle == nullptr || parameters_out == nullptr || message == nullptr)
            throw std::runtime_error("AMI_Init was given a null handle, message or parameter pointer");
        if (parameters_in == nullptr)
            throw std::runtime_error("AMI_Init was given no parameter string");
        if (impulse_matrix == nullptr || row_size < 1 || aggressors < 0)
            throw std::runtime_error("AMI_Init was given no impulse matrix");
        holder->model = majolica::create_model(sample_interval, bit_time, parameters_in);
        holder->model->init(impulse_matrix, row_size, aggressors);
        holder->message = holder->model->message;
        holder->parameters_out = holder->model->parameters_out;
    } catch (const std::exception& error) {
        fail(*holder, error.what());
        status = 0;
    }
    if (parameters_out != nullptr)
        *parameters_out = const_cast<char*>(holder->parameters_out.c_str());
    if (message != nullptr)
        *message = const_cast<char*>(holder->message.c_str());
    return status;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** parameters_out, void* memory) {
    Holder* holder = static_cast<Holder*>(memory);
    if (holder == nullptr) {
        orphan_message() = majolica::status_string("error: AMI_GetWave was called without a model from AMI_Init");
        if (parameters_out != nullptr)
            *parameters_out = const_cast<char*>(orphan_message().c_str());
        return 0;
    }
    if (!holder->model || holder->model->failed) {
        if (clock_times != nullptr)
            clock_times[0] = -1;
        if (parameters_out != nullptr)
            *parameters_out = const_cast<char*>(holder->parameters_out.c_str());
        return 0;
    }
    long status = 1;
    try {
        if (wave == nullptr || wave_size < 0)
            throw std::runtime_error("AMI_GetWave was given no wave");
        holder->model->get_wave(wave, wave_size, clock_times);
        holder->parameters_out = holder->model->parameters_out;
    } catch (const std::exception& error) {
        fail(*holder, error.what());
        if (clock_times != nullptr)
            clock_times[0] = -1;
        status = 0;
    }
    if (parameters_out != nullptr)
        *parameters_out = const_cast<char*>(holder->parameters_out.c_str());
    return status;
}

long AMI_Close(void* memory) {
    delete static_cast<Holder*>(memory);
    return 1;
}

}  // extern "C"
