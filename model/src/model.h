// Lane model state
#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "parameters.h"

namespace bdq {

using Symbols = std::vector<uint8_t>;

// ZQ replica legs
class Legs {
public:
    explicit Legs(const ZqParameters &zq) : zq(zq) {}

    double pull_up(int code, double volts) const;
    double pull_down(int code, double volts) const;

    struct Node {
        double volts;
        double conductance;
    };
    // node balance, the load returning to rest_v
    Node balance(int up_code, int down_code, double load_siemens, double rest_v = 0.0) const;

private:
    const ZqParameters &zq;
    double table(const std::vector<Record> &on, const std::vector<Record> &off, int code, double volts) const;
};

// superposed transition steps
class Channel {
public:
    explicit Channel(const Parameters &p);

    void set_levels(const std::array<double, levels> &levels_v);
    const std::array<double, levels> &levels_now() const { return level; }

    double transition(int from, int to, double tau) const;
    double crosstalk(double tau) const;
    double crosstalk_end() const { return p.crosstalk_v.back(); }

    // voltage after symbol 0's boundary
    double victim(const Symbols &symbols, double t) const;
    double neighbour(const Symbols &symbols, double t) const;

    double span() const { return record_span; }

private:
    const Parameters &p;
    std::array<double, levels> level;
    std::array<std::array<double, levels>, levels> ratio{};
    double record_span = 0.0;
};

struct Tap {
    double start_v = 0.0;
    double start_s = 0.0;
    double target_v = 0.0;
    double tau_s = 1.0;
    double at(double time) const;
};

class Model {
public:
    explicit Model(const char *path);
    Model(const Model &) = delete;
    Model &operator=(const Model &) = delete;

    Parameters p;
    Legs legs;
    Channel channel;

    // transmitter
    std::array<int, levels> pu{}, pd{};
    void set_tx_codes(const int *pu_codes, const int *pd_codes);
    double driver_node(int level, const std::array<int, levels> &pu_codes,
                       const std::array<int, levels> &pd_codes) const;

    // knobs
    double phase_s = 0.0;
    double level_scale = 1.0;
    double threshold_shift_v = 0.0;
    double noise_rms_v = 0.0;
    double jitter_rms_s = 0.0;
    std::mt19937_64 random{1};
    double gaussian(double sigma);
    double received(double victim, double neighbours) const;

    // whole-sequence waveform
    void neighbours_of(const Symbols &symbols, Symbols &first, Symbols &second) const;
    double waveform_at(const Symbols &symbols, const Symbols &first, const Symbols &second, double t) const;

    // model time
    double now_s = 0.0;

    // ZQ
    int zq_fault = 0;
    std::array<double, 3> zq_offset_v{};
    double pad_v = 0.0;
    double node_v = 0.0;
    double zq_time_s = 0.0;
    std::array<int, 4> zq_codes{};
    int zq_last = 0;
    void zq_settle(double until);
    int zq_decide(double input, int ref_sel, int trim);

    // receiver
    int strobe = 0;
    std::array<int, thresholds> ref_codes{};
    std::array<Tap, thresholds> taps;
    std::array<int, slicers> trims{};
    std::array<int, slicers> last_decision{};
    int slicer_decide(int slicer, double input, double reference);
    Symbols stream, stream_first, stream_second;
    long stream_base = 0;
    double stream_origin_s = 0.0;
    double sampling_instant(long index) const;
    double driver_gain = 1.0;
    double stream_at(double t) const;
    void receive(const Symbols &fresh, unsigned char *thermo);

    // receiver pipeline
    double phase_limit_s = 0.0;
    double jitter_limit_s = 0.0;
    int latency = 0;
    long decided = 0;
    std::array<uint8_t, 3> first_symbols{};
    double stream_sample(double instant) const;

    // step samples at the sampling offsets
    bool use_tables = true;
    struct Window {
        int depth = 0;
        std::array<std::vector<double>, levels * levels> step;
        std::vector<double> crosstalk;
    };
    std::array<Window, 2> windows;
    int window_strobe = -1;
    double window_phase_s = 0.0;
    std::array<double, levels> window_levels{};
    void build_windows();
    double table_sample(long index) const;
    double threshold(int slicer, double time) const;
    double slicer_offset(int slicer, int trim) const;
};

}
