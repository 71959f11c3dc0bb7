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

// phase index, on a grid of `step` from the symbol boundary, of the middle of the tallest single-symbol pulse
size_t pulse_centre(const Model &model, double step);

// the run of passing points around the best one, with its edges interpolated on the openings
double opening_width(const std::vector<double> &opening, size_t best);

}
