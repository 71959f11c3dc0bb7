// Lane parameters of one corner
#pragma once

#include <array>
#include <string>
#include <vector>

namespace bdq {

constexpr int levels = 4;
constexpr int thresholds = 3;
constexpr int slicers = 6;
constexpr int driver_codes = 64;
constexpr int replica_bits = 8;
constexpr int trim_limit = 31;

using Record = std::vector<double>;

struct ZqParameters {
    double r_zq_ohm = 50.0;
    std::vector<double> volts;
    std::vector<Record> up_on, up_off, down_on, down_off;
    double pad_cap_f = 0.0;
    double node_cap_f = 0.0;
    double open_leak_s = 0.0;
    double open_rest_v = 0.0;
    std::array<double, 3> refs_v{};
    double offset_v = 0.0;
    std::array<double, 3> offsets_by_ref_v{};
    double trim_step_v = 0.0;
    int trim_sign = 1;
    double hysteresis_v = 0.0;
    double cycle_s = 1.0 / 750e6;
};

struct SlicerParameters {
    std::array<double, slicers> offset_v{};
    double trim_step_v = 0.0;
    int trim_sign = 1;
    double clk_to_sample_s = 0.0;
    std::array<double, 2> clk_to_sample_by_interleave_s{};
    double aperture_s = 0.0;
    double noise_v = 0.0;
    double hysteresis_v = 0.0;
};

struct Parameters {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;
    double ui_s = 0.0;
    double dt_s = 0.0;
    std::string t0_note;

    std::array<int, levels> pu{}, pd{};
    std::array<double, levels> levels_v{};
    std::array<std::array<Record, levels>, levels> step_v;
    double load_ohm = 50.0;

    Record crosstalk_v;
    std::array<int, 2> shifts{};

    ZqParameters zq;

    // A transmit-side file (the blocks bench's) has no slicer, clock or ladder.
    bool receiver = true;
    SlicerParameters slicer;

    std::array<double, 2> arrival_s{};
    std::vector<double> strobe_delay_s;

    std::array<std::vector<double>, thresholds> taps_v;
    std::array<double, thresholds> tau_s{};
};

Parameters load_parameters(const std::string &path);

}
