// Eye, peak-distortion and statistical figures
#pragma once

#include <array>

#include "model.h"

namespace bdq {

struct Eyes {
    std::array<double, thresholds> height_v{};
    std::array<double, thresholds> width_ui{};
};

Eyes sequence_eye(const Model &model, const Symbols &symbols);
Eyes peak_distortion(const Model &model);

struct Margin {
    Eyes eyes;
    double margin_ui = 0.0;
    double height_v = 0.0;
};

Margin statistical_margin(const Model &model, double ber, double noise_rms_v, double jitter_rms_s);

// middle of the tallest pulse, in steps
size_t pulse_centre(const Model &model, double step);

// passing run around the best point
double opening_width(const std::vector<double> &opening, size_t best);

}
