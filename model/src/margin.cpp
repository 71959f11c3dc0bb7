// Statistical eye at a target error rate
#include <algorithm>
#include <array>
#include <functional>
#include <cmath>
#include <stdexcept>

#include "figures.h"

namespace bdq {

namespace {

// Probability on a uniform voltage grid whose bin 0 sits at 0 V. Every term is rounded to the nearest bin:
// splitting values between two bins would spread the far tails by a bin a term, which is what sets the
// contour at 1e-12.
struct Density {
    std::vector<double> weight;
    long first = 0;
    long last = -1;

    explicit Density(size_t size = 0) : weight(size, 0.0) {}

    bool empty() const { return last < first; }

    // clear the written span
    void reset()
    {
        if (!empty())
            std::fill(weight.begin() + first, weight.begin() + last + 1, 0.0);
        first = 0;
        last = -1;
    }

    void add(long index, double w)
    {
        if (w == 0)
            return;
        if (index < 0 || index >= static_cast<long>(weight.size()))
            throw std::runtime_error("statistical eye: the voltage grid is too narrow");
        weight[index] += w;
        if (empty()) {
            first = last = index;
        } else {
            first = std::min(first, index);
            last = std::max(last, index);
        }
    }

    void shift_into(Density &out, long shift, double scale) const
    {
        for (long i = first; i <= last; ++i)
            if (weight[i] != 0)
                out.add(i + shift, weight[i] * scale);
    }

    void convolve_into(Density &out, const Density &other, long zero) const
    {
        for (long i = other.first; i <= other.last; ++i)
            if (other.weight[i] != 0)
                shift_into(out, i - zero, other.weight[i]);
    }
};

// A chain of terms that each depend on one symbol and the one before it, written as a residual about the
// symbols' own levels: value = end(last symbol) + sum of residuals. A term whose residual is below
// `negligible` for every pair leaves the value alone and only forgets the symbol.
struct Chain {
    long first_symbol;
    long last_symbol;
    std::function<double(int, int, long)> residual;
    std::function<double(int)> end;
};

class Statistics {
public:
    Statistics(size_t size, long zero, double bin) : size(size), zero(zero), bin(bin)
    {
        for (int s = 0; s < levels; ++s) {
            state[s] = Density(size);
            next[s] = Density(size);
        }
    }

    // density given the cursor
    void value(const Chain &chain, int cursor, Density &out)
    {
        const double negligible = bin / 100;
        for (int s = 0; s < levels; ++s) {
            state[s].reset();
            if (chain.first_symbol == 0 && cursor >= 0) {
                if (s == cursor)
                    state[s].add(zero, 1.0);
            } else {
                state[s].add(zero, 0.25);
            }
        }

        for (long n = chain.first_symbol + 1; n <= chain.last_symbol; ++n) {
            bool fixed = n == 0 && cursor >= 0;
            std::array<std::array<double, levels>, levels> term{};
            double largest = 0.0;
            for (int before = 0; before < levels; ++before)
                for (int s = 0; s < levels; ++s) {
                    term[before][s] = chain.residual(before, s, n);
                    largest = std::max(largest, std::fabs(term[before][s]));
                }

            for (int s = 0; s < levels; ++s)
                next[s].reset();
            if (largest < negligible && !fixed) {
                for (int before = 0; before < levels; ++before)
                    state[before].shift_into(next[0], 0, 0.25);
                for (int s = 1; s < levels; ++s)
                    next[0].shift_into(next[s], 0, 1.0);
            } else {
                for (int s = 0; s < levels; ++s) {
                    if (fixed && s != cursor)
                        continue;
                    double chance = fixed ? 1.0 : 0.25;
                    for (int before = 0; before < levels; ++before)
                        state[before].shift_into(next[s], std::lround(term[before][s] / bin), chance);
                }
            }
            std::swap(state, next);
        }

        out.reset();
        for (int s = 0; s < levels; ++s)
            state[s].shift_into(out, std::lround(chain.end(s) / bin), 1.0);
    }

private:
    size_t size;
    long zero;
    double bin;
    std::array<Density, levels> state, next;
};

double tail(double x, double sigma)
{
    if (sigma <= 0)
        return x < 0 ? 1.0 : (x == 0 ? 0.5 : 0.0);
    return 0.5 * std::erfc(x / (sigma * std::sqrt(2.0)));
}

}

Margin statistical_margin(const Model &model, double ber, double noise_rms_v, double jitter_rms_s)
{
    if (!(ber > 0 && ber < 0.5))
        throw std::runtime_error("the target error rate must lie between 0 and 0.5");
    if (!(noise_rms_v >= 0) || !(jitter_rms_s >= 0))
        throw std::runtime_error("noise and jitter must not be negative");

    const double ui = model.p.ui_s;
    // phase step
    const double step = std::min(model.p.dt_s, model.p.ui_s / 64);
    const double scale = model.level_scale;
    const double sigma = std::hypot(noise_rms_v, model.p.slicer.noise_v) / scale;
    const Channel &channel = model.channel;
    const auto &level = channel.levels_now();

    // phase window
    size_t span_phases = static_cast<size_t>(std::ceil(channel.span() / step));
    size_t centre = pulse_centre(model, step);

    long jitter_reach = jitter_rms_s > step / 4 ? static_cast<long>(std::ceil(8 * jitter_rms_s / step)) : 0;
    long reach = static_cast<long>(std::ceil(ui / step)) + jitter_reach;
    long first_phase = std::max<long>(0, static_cast<long>(centre) - reach);
    long last_phase = std::min<long>(span_phases - 1, static_cast<long>(centre) + reach);
    size_t phases = last_phase - first_phase + 1;

    // voltage grid, unscaled volts
    double swing = level[3] - level[0];
    double bin = sigma > 0 ? std::clamp(sigma / 8, 0.05e-3, 0.25e-3) : 0.05e-3 / scale;
    long zero = static_cast<long>(std::ceil((swing * 1.5 - level[0]) / bin)) + 1;
    size_t size = zero + static_cast<size_t>(std::ceil((level[3] + 1.5 * swing) / bin)) + 2;
    long from = static_cast<long>(std::floor(level[0] / bin)) + zero;
    long to = static_cast<long>(std::ceil(level[3] / bin)) + zero;
    Statistics statistics(size, zero, bin);

    long noise_reach = sigma > 0 ? static_cast<long>(std::ceil(8 * sigma / bin)) : 0;
    std::vector<double> kernel(2 * noise_reach + 1);
    for (long d = -noise_reach; d <= noise_reach; ++d)
        kernel[d + noise_reach] = tail(d * bin, sigma);

    // error rate per eye
    std::array<std::vector<std::vector<double>>, thresholds> rate;
    for (int k = 0; k < thresholds; ++k)
        rate[k].assign(phases, std::vector<double>(to - from + 1, 0.0));

    Density one(size), both(size), alone(size), total(size);
    std::vector<double> cumulative(size + 1, 0.0);
    for (size_t q = 0; q < phases; ++q) {
        double phase = (first_phase + q) * step;
        long settled = static_cast<long>(std::floor((phase - channel.span()) / ui));
        long latest = static_cast<long>(std::floor(phase / ui));
        // symbols not arrived yet
        const double negligible = bin / 100;
        auto arrived = [&](long n) {
            double tau = phase - n * ui;
            for (int a = 0; a < levels; ++a)
                for (int b = 0; b < levels; ++b)
                    if (std::fabs(channel.transition(a, b, tau)) >= negligible ||
                        std::fabs((b - a) / 3.0 * channel.crosstalk(tau)) >= negligible)
                        return true;
            return false;
        };
        while (latest > 0 && !arrived(latest))
            --latest;

        Chain victim{settled, latest,
                     [&](int before, int s, long n) {
                         return channel.transition(before, s, phase - n * ui) - (level[s] - level[before]);
                     },
                     [&](int s) { return level[s]; }};
        double crosstalk_end = channel.crosstalk_end();
        Chain neighbour{settled, latest,
                        [&](int before, int s, long n) {
                            return (s - before) / 3.0 * (channel.crosstalk(phase - n * ui) - crosstalk_end);
                        },
                        [&](int s) { return crosstalk_end * s / 3.0; }};

        // both neighbours
        statistics.value(neighbour, -1, one);
        both.reset();
        one.convolve_into(both, one, zero);

        for (int cursor = 0; cursor < levels; ++cursor) {
            statistics.value(victim, cursor, alone);
            total.reset();
            alone.convolve_into(total, both, zero);

            // wrong-side chances
            std::vector<double> above(to - from + 1), below(to - from + 1);
            for (size_t i = 0; i < size; ++i)
                cumulative[i + 1] = cumulative[i] + total.weight[i];
            for (long t = from; t <= to; ++t) {
                long low = std::max<long>(0, t - noise_reach);
                long high = std::min<long>(size - 1, t + noise_reach);
                double up = cumulative[size] - cumulative[high + 1];
                double down = cumulative[low];
                for (long j = std::max(low, total.first); j <= std::min(high, total.last); ++j) {
                    double w = total.weight[j];
                    if (w == 0)
                        continue;
                    up += w * (sigma > 0 ? kernel[t - j + noise_reach] : tail(static_cast<double>(t - j), 0.0));
                    down += w * (sigma > 0 ? kernel[j - t + noise_reach] : tail(static_cast<double>(j - t), 0.0));
                }
                above[t - from] = up;
                below[t - from] = down;
            }
            for (int k = 0; k < thresholds; ++k) {
                const auto &wrong = cursor > k ? below : above;
                for (long t = from; t <= to; ++t)
                    rate[k][q][t - from] += 0.25 * wrong[t - from];
            }
        }
    }

    // jitter along the phase
    if (jitter_reach > 0) {
        std::vector<double> weights(2 * jitter_reach + 1);
        double sum = 0.0;
        for (long r = -jitter_reach; r <= jitter_reach; ++r) {
            double x = r * step / jitter_rms_s;
            weights[r + jitter_reach] = std::exp(-0.5 * x * x);
            sum += weights[r + jitter_reach];
        }
        for (double &w : weights)
            w /= sum;
        for (int k = 0; k < thresholds; ++k) {
            auto smoothed = rate[k];
            for (size_t q = 0; q < phases; ++q)
                for (long t = 0; t <= to - from; ++t) {
                    double value = 0.0;
                    for (long r = -jitter_reach; r <= jitter_reach; ++r) {
                        long source = std::clamp<long>(static_cast<long>(q) + r, 0, phases - 1);
                        value += weights[r + jitter_reach] * rate[k][source][t];
                    }
                    smoothed[q][t] = value;
                }
            rate[k] = std::move(smoothed);
        }
    }

    // contour of each eye
    Margin margin;
    margin.margin_ui = 1.0;
    margin.height_v = 1e9;
    for (int k = 0; k < thresholds; ++k) {
        long eye_low = static_cast<long>(std::floor(level[k] / bin)) + zero - from;
        long eye_high = static_cast<long>(std::ceil(level[k + 1] / bin)) + zero - from;
        long best_run = 0, best_phase = -1, best_threshold = -1;
        for (size_t q = jitter_reach; q + jitter_reach < phases; ++q) {
            long run = 0;
            for (long t = std::max<long>(0, eye_low); t <= std::min(eye_high, to - from); ++t) {
                run = rate[k][q][t] <= ber ? run + 1 : 0;
                if (run > best_run) {
                    best_run = run;
                    best_phase = q;
                    best_threshold = t - (run - 1) / 2;
                }
            }
        }
        double height = best_run > 0 ? best_run * bin * scale : 0.0;
        double width = 0.0;
        if (best_run > 0) {
            std::vector<double> opening(phases);
            for (size_t q = 0; q < phases; ++q)
                opening[q] = std::log10(ber) - std::log10(std::max(rate[k][q][best_threshold], 1e-300));
            width = std::min(1.0, opening_width(opening, best_phase) * step / ui);
        }
        margin.eyes.height_v[k] = height;
        margin.eyes.width_ui[k] = width;
        margin.margin_ui = std::min(margin.margin_ui, width);
        margin.height_v = std::min(margin.height_v, height);
    }
    return margin;
}

}
