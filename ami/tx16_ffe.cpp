// IBIS-AMI model of the tx16 transmitter's 3-tap FFE

#include <cmath>
#include <cstdlib>
#include <cstring>
#include <new>
#include <string>
#include <vector>

namespace {

struct Ffe {
    double taps[3];
    long samples_per_bit;
    std::vector<double> history;
    std::string parameters_out;
    std::string message;
};

// Value of "(name value)" in the parameter string, false when it is missing or not a number.
bool read_parameter(const char *text, const char *name, double *value)
{
    std::string key = std::string("(") + name;
    const char *at = text;
    while ((at = std::strstr(at, key.c_str())) != nullptr) {
        const char *after = at + key.size();
        if (*after == ' ' || *after == '\t' || *after == '\n' || *after == '\r') {
            char *end = nullptr;
            *value = std::strtod(after, &end);
            while (end && (*end == ' ' || *end == '\t' || *end == '\n' || *end == '\r')) {
                ++end;
            }
            return end != after && end && *end == ')' && std::isfinite(*value);
        }
        at = after;
    }
    return false;
}

// The filter is causal, so every output comes one UI late: the pre-cursor tap
// acts on the newest sample and the main cursor on the one a UI before it.
void filter(const Ffe &ffe, double *samples, long count, std::vector<double> &history)
{
    const long span = 2 * ffe.samples_per_bit;
    std::vector<double> extended(history);
    extended.insert(extended.end(), samples, samples + count);
    for (long n = 0; n < count; ++n) {
        samples[n] = ffe.taps[0] * extended[n + span]
                   + ffe.taps[1] * extended[n + ffe.samples_per_bit]
                   + ffe.taps[2] * extended[n];
    }
    history.assign(extended.end() - span, extended.end());
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg)
{
    static const char *refused = "tx16_ffe: AMI_Init was given no memory handle";
    if (AMI_memory_handle == nullptr) {
        if (msg) {
            *msg = const_cast<char *>(refused);
        }
        return 0;
    }
    Ffe *ffe = new (std::nothrow) Ffe();
    if (ffe == nullptr) {
        return 0;
    }
    *AMI_memory_handle = ffe;
    ffe->parameters_out = "(tx16_ffe)";
    if (AMI_parameters_out) {
        *AMI_parameters_out = const_cast<char *>(ffe->parameters_out.c_str());
    }

    double steps = sample_interval > 0 ? bit_time / sample_interval : 0;
    const char *names[3] = {"tap_pre", "tap_main", "tap_post"};
    bool ok = row_size > 0 && aggressors >= 0 && impulse_matrix != nullptr && AMI_parameters_in != nullptr
              && steps >= 1 && std::fabs(steps - std::round(steps)) < 1e-6 * steps;
    if (!ok) {
        ffe->message = "tx16_ffe: the bit time must be a whole number of sample intervals";
    }
    for (int k = 0; ok && k < 3; ++k) {
        if (!read_parameter(AMI_parameters_in, names[k], &ffe->taps[k])) {
            ffe->message = std::string("tx16_ffe: no value for ") + names[k];
            ok = false;
        }
    }
    if (msg) {
        *msg = const_cast<char *>(ffe->message.c_str());
    }
    if (!ok) {
        return 0;
    }
    ffe->samples_per_bit = std::lround(steps);
    ffe->history.assign(2 * ffe->samples_per_bit, 0.0);

    // Each row starts from rest, so it gets its own empty history.
    for (long row = 0; row <= aggressors; ++row) {
        std::vector<double> rest(2 * ffe->samples_per_bit, 0.0);
        filter(*ffe, impulse_matrix + row * row_size, row_size, rest);
    }
    ffe->message = "tx16_ffe: taps applied";
    if (msg) {
        *msg = const_cast<char *>(ffe->message.c_str());
    }
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory)
{
    (void)clock_times;
    Ffe *ffe = static_cast<Ffe *>(AMI_memory);
    if (ffe == nullptr || wave == nullptr || wave_size < 0) {
        return 0;
    }
    filter(*ffe, wave, wave_size, ffe->history);
    if (AMI_parameters_out) {
        *AMI_parameters_out = const_cast<char *>(ffe->parameters_out.c_str());
    }
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Ffe *>(AMI_memory);
    return 1;
}

}
