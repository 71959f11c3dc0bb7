// IBIS-AMI entry points: a pass-through of the channel impulse, built once for the Tx and once for the Rx
#include <cctype>
#include <cstring>
#include <string>
#include <vector>

#ifndef BDQ_AMI_SIDE
#error "BDQ_AMI_SIDE must name the model (tx or rx)"
#endif

#define BDQ_TEXT(x) #x
#define BDQ_NAME(x) BDQ_TEXT(x)

namespace {

const std::string side = BDQ_NAME(BDQ_AMI_SIDE);

struct Memory {
    std::string parameters_out;
    std::string message;
    long row_size = 0;
    double sample_interval = 0.0;
    double bit_time = 0.0;
};

// The parameter string is a tree of parenthesised lists. It is checked and its leaf names are kept for the
// message; no parameter changes what the model does.
bool parse_tree(const char *text, std::vector<std::string> &names, std::string &error)
{
    if (!text) {
        error = "no parameter string";
        return false;
    }
    int depth = 0;
    bool opened = false;
    const char *c = text;
    while (*c) {
        if (std::isspace(static_cast<unsigned char>(*c))) {
            ++c;
        } else if (*c == '(') {
            ++depth;
            opened = true;
            ++c;
            while (std::isspace(static_cast<unsigned char>(*c)))
                ++c;
            const char *start = c;
            while (*c && *c != '(' && *c != ')' && !std::isspace(static_cast<unsigned char>(*c)))
                ++c;
            if (c == start) {
                error = "a list without a name";
                return false;
            }
            names.emplace_back(start, c - start);
        } else if (*c == ')') {
            if (--depth < 0) {
                error = "unbalanced ')'";
                return false;
            }
            ++c;
        } else if (*c == '"') {
            ++c;
            while (*c && *c != '"')
                ++c;
            if (!*c) {
                error = "unterminated string";
                return false;
            }
            ++c;
        } else {
            if (depth == 0) {
                error = "text outside the parameter tree";
                return false;
            }
            while (*c && *c != '(' && *c != ')' && !std::isspace(static_cast<unsigned char>(*c)))
                ++c;
        }
    }
    if (!opened || depth != 0) {
        error = opened ? "unbalanced '('" : "an empty parameter string";
        return false;
    }
    return true;
}

thread_local std::string init_message;

}

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    std::vector<std::string> names;
    std::string error;
    if (AMI_memory_handle)
        *AMI_memory_handle = nullptr;
    if (!impulse_matrix || row_size <= 0 || aggressors < 0 || !(sample_interval > 0) || !(bit_time > 0))
        error = "bad impulse matrix, sample interval or bit time";
    else
        parse_tree(AMI_parameters_in, names, error);
    if (!error.empty()) {
        init_message = "breakoutdq " + side + ": " + error;
        if (msg)
            *msg = const_cast<char *>(init_message.c_str());
        if (AMI_parameters_out)
            *AMI_parameters_out = nullptr;
        return 0;
    }

    auto *memory = new Memory;
    memory->row_size = row_size;
    memory->sample_interval = sample_interval;
    memory->bit_time = bit_time;
    memory->parameters_out = "(" + names.front() + ")";
    memory->message = "breakoutdq " + side +
                      ": pass-through, the impulse response is returned unchanged and no equalisation is modelled";
    if (names.size() > 1) {
        memory->message += "; parameters read and not used:";
        for (size_t i = 1; i < names.size(); ++i)
            memory->message += " " + names[i];
    }
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(memory->parameters_out.c_str());
    if (msg)
        *msg = const_cast<char *>(memory->message.c_str());
    if (AMI_memory_handle)
        *AMI_memory_handle = memory;
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    auto *memory = static_cast<Memory *>(AMI_memory);
    if (!memory || !wave || wave_size < 0)
        return 0;
    // no clock recovery is modelled, so no clock times are returned
    if (clock_times)
        clock_times[0] = -1.0;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(memory->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Memory *>(AMI_memory);
    return 1;
}

}
