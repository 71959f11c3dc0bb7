#include "figures.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace bdq {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// terms with the test knobs
struct Terms {
    const Model &model;
    double scale;

    double level(int symbol) const { return scale * model.channel.levels_now()[symbol]; }
    double step(int from, int to, double tau) const { return scale * model.channel.transition(from, to, tau); }
    double neighbour_end(int symbol) const { return scale * model.channel.crosstalk_end() * symbol / 3.0; }
    double neighbour_step(int from, int to, double tau) const
    {
        return from == to ? 0.0 : scale * (to - from) / 3.0 * model.channel.crosstalk(tau);
    }
};

struct Window {
    long settled;
    long latest;
};

Window window_at(const Model &model, double phase)
{
    const double ui = model.p.ui_s;
    return {static_cast<long>(std::floor((phase - model.channel.span()) / ui)),
            static_cast<long>(std::floor(phase / ui))};
}

// Worst case over every symbol sequence. The received value is a chain of terms that each depend on one
// symbol and the one before it, so the extreme over sequences follows by dynamic programming on the symbol.
double victim_extreme(const Terms &terms, const Model &model, double phase, int cursor, bool highest)
{
    Window window = window_at(model, phase);
    double worst = highest ? -infinity : infinity;
    auto better = [&](double a, double b) { return highest ? std::max(a, b) : std::min(a, b); };

    std::array<double, levels> best;
    for (int s = 0; s < levels; ++s)
        best[s] = window.settled == 0 && s != cursor ? worst : terms.level(s);
    for (long n = window.settled + 1; n <= window.latest; ++n) {
        double tau = phase - n * model.p.ui_s;
        std::array<double, levels> next;
        for (int s = 0; s < levels; ++s) {
            next[s] = worst;
            if (n == 0 && s != cursor)
                continue;
            for (int before = 0; before < levels; ++before)
                if (std::isfinite(best[before]))
                    next[s] = better(next[s], best[before] + terms.step(before, s, tau));
        }
        best = next;
    }
    double extreme = worst;
    for (double value : best)
        extreme = better(extreme, value);
    return extreme;
}

double neighbour_extreme(const Terms &terms, const Model &model, double phase, bool highest)
{
    Window window = window_at(model, phase);
    auto better = [&](double a, double b) { return highest ? std::max(a, b) : std::min(a, b); };

    std::array<double, levels> best;
    for (int s = 0; s < levels; ++s)
        best[s] = terms.neighbour_end(s);
    for (long n = window.settled + 1; n <= window.latest; ++n) {
        double tau = phase - n * model.p.ui_s;
        std::array<double, levels> next;
        for (int s = 0; s < levels; ++s) {
            next[s] = highest ? -infinity : infinity;
            for (int before = 0; before < levels; ++before)
                next[s] = better(next[s], best[before] + terms.neighbour_step(before, s, tau));
        }
        best = next;
    }
    double extreme = best[0];
    for (double value : best)
        extreme = better(extreme, value);
    return extreme;
}

size_t argmax(const std::vector<double> &values)
{
    return std::max_element(values.begin(), values.end()) - values.begin();
}

}

size_t pulse_centre(const Model &model, double step)
{
    const Channel &channel = model.channel;
    const double ui = model.p.ui_s;
    size_t phases = static_cast<size_t>(std::ceil(channel.span() / step));
    auto pulse = [&](size_t q) {
        double lowest = infinity;
        for (int k = 0; k < thresholds; ++k)
            lowest = std::min(lowest, channel.transition(k, k + 1, q * step) - channel.transition(k, k + 1, q * step - ui));
        return lowest;
    };
    std::vector<double> height(phases);
    for (size_t q = 0; q < phases; ++q)
        height[q] = pulse(q);
    size_t centre = argmax(height);

    // middle of a flat top
    size_t start = centre, end = centre;
    while (start > 0 && height[start - 1] >= height[centre] - 1e-12)
        --start;
    while (end + 1 < phases && height[end + 1] >= height[centre] - 1e-12)
        ++end;
    return (start + end) / 2;
}

double opening_width(const std::vector<double> &opening, size_t best)
{
    if (opening.empty() || opening[best] <= 0)
        return 0.0;
    double left = best, right = best;
    size_t i = best;
    while (i > 0 && opening[i - 1] > 0)
        --i;
    left = i > 0 ? i - opening[i] / (opening[i] - opening[i - 1]) : 0.0;
    i = best;
    while (i + 1 < opening.size() && opening[i + 1] > 0)
        ++i;
    right = i + 1 < opening.size() ? i + opening[i] / (opening[i] - opening[i + 1]) : static_cast<double>(i);
    return right - left;
}

Eyes sequence_eye(const Model &model, const Symbols &symbols)
{
    const double ui = model.p.ui_s;
    const double dt = model.p.dt_s;
    const long count = symbols.size();
    std::array<bool, levels> present{};
    for (uint8_t s : symbols)
        present[s] = true;
    for (int level = 0; level < levels; ++level)
        if (!present[level])
            throw std::runtime_error("level " + std::to_string(level) + " does not occur in the sequence");

    // waveform on the sample grid
    Symbols first, second;
    model.neighbours_of(symbols, first, second);
    double span = model.channel.span();
    size_t samples = static_cast<size_t>(std::ceil((count * ui + span) / dt)) + 2;
    std::vector<double> wave(samples);
    for (size_t j = 0; j < samples; ++j)
        wave[j] = model.waveform_at(symbols, first, second, j * dt);

    // level envelopes by phase
    const double step = dt / 4;
    size_t phases = static_cast<size_t>(std::ceil(span / step));
    std::array<std::vector<double>, levels> lowest, highest;
    for (int level = 0; level < levels; ++level) {
        lowest[level].assign(phases, infinity);
        highest[level].assign(phases, -infinity);
    }
    for (size_t q = 0; q < phases; ++q)
        for (long i = 0; i < count; ++i) {
            double position = (i * ui + q * step) / dt;
            size_t lower = static_cast<size_t>(position);
            double v = lower + 1 < samples ? wave[lower] + (position - lower) * (wave[lower + 1] - wave[lower])
                                           : wave.back();
            int s = symbols[i];
            lowest[s][q] = std::min(lowest[s][q], v);
            highest[s][q] = std::max(highest[s][q], v);
        }

    // cursor from the worst eye
    std::vector<double> worst(phases);
    for (size_t q = 0; q < phases; ++q) {
        worst[q] = infinity;
        for (int k = 0; k < thresholds; ++k)
            worst[q] = std::min(worst[q], lowest[k + 1][q] - highest[k][q]);
    }
    size_t cursor = argmax(worst);
    size_t reach = static_cast<size_t>(std::round(ui / 2 / step));
    size_t start = cursor > reach ? cursor - reach : 0;
    size_t stop = std::min(phases, cursor + reach + 1);

    Eyes eyes;
    for (int k = 0; k < thresholds; ++k) {
        size_t best = start;
        for (size_t q = start; q < stop; ++q)
            if (lowest[k + 1][q] - highest[k][q] > lowest[k + 1][best] - highest[k][best])
                best = q;
        double height = lowest[k + 1][best] - highest[k][best];
        double middle = (lowest[k + 1][best] + highest[k][best]) / 2;
        std::vector<double> clear(phases);
        for (size_t q = 0; q < phases; ++q)
            clear[q] = std::min(lowest[k + 1][q] - middle, middle - highest[k][q]);
        eyes.height_v[k] = height;
        eyes.width_ui[k] = std::min(1.0, opening_width(clear, best) * step / ui);
    }
    return eyes;
}

Eyes peak_distortion(const Model &model)
{
    Terms terms{model, model.level_scale};
    const double dt = std::min(model.p.dt_s, model.p.ui_s / 64);
    const double ui = model.p.ui_s;

    // phases around the pulse
    long centre = pulse_centre(model, dt);
    long reach = static_cast<long>(std::ceil(1.5 * ui / dt));
    long first = std::max<long>(0, centre - reach);
    long last = std::min<long>(static_cast<long>(std::ceil(model.channel.span() / dt)) - 1, centre + reach);
    size_t phases = last - first + 1;

    std::array<std::vector<double>, thresholds> upper, lower;
    for (int k = 0; k < thresholds; ++k) {
        upper[k].resize(phases);
        lower[k].resize(phases);
    }
    for (size_t q = 0; q < phases; ++q) {
        double phase = (first + q) * dt;
        // worst neighbour sequences
        double crosstalk_low = 2 * neighbour_extreme(terms, model, phase, false);
        double crosstalk_high = 2 * neighbour_extreme(terms, model, phase, true);
        std::array<double, levels> low, high;
        for (int c = 0; c < levels; ++c) {
            low[c] = victim_extreme(terms, model, phase, c, false) + crosstalk_low;
            high[c] = victim_extreme(terms, model, phase, c, true) + crosstalk_high;
        }
        for (int k = 0; k < thresholds; ++k) {
            upper[k][q] = low[k + 1];
            lower[k][q] = high[k];
        }
    }

    Eyes eyes;
    for (int k = 0; k < thresholds; ++k) {
        std::vector<double> opening(phases);
        for (size_t q = 0; q < phases; ++q)
            opening[q] = upper[k][q] - lower[k][q];
        size_t best = argmax(opening);
        double middle = (upper[k][best] + lower[k][best]) / 2;
        std::vector<double> clear(phases);
        for (size_t q = 0; q < phases; ++q)
            clear[q] = std::min(upper[k][q] - middle, middle - lower[k][q]);
        eyes.height_v[k] = opening[best];
        eyes.width_ui[k] = std::min(1.0, opening_width(clear, best) * dt / model.p.ui_s);
    }
    return eyes;
}

}
