#include "model.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace bdq {

namespace {

constexpr int prbs7_period = 127;

double interpolate(const Record &record, double index)
{
    size_t lower = static_cast<size_t>(index);
    if (lower + 1 >= record.size())
        return record.back();
    double fraction = index - lower;
    return record[lower] + fraction * (record[lower + 1] - record[lower]);
}

}

// Legs

double Legs::table(const std::vector<Record> &on, const std::vector<Record> &off, int code, double volts) const
{
    const auto &grid = zq.volts;
    double position;
    if (volts <= grid.front()) {
        position = 0.0;
    } else if (volts >= grid.back()) {
        position = grid.size() - 1;
    } else {
        size_t upper = std::upper_bound(grid.begin(), grid.end(), volts) - grid.begin();
        position = upper - 1 + (volts - grid[upper - 1]) / (grid[upper] - grid[upper - 1]);
    }
    double current = 0.0;
    for (int bit = 0; bit < replica_bits; ++bit)
        current += interpolate((code >> bit) & 1 ? on[bit] : off[bit], position);
    return current;
}

double Legs::pull_up(int code, double volts) const { return table(zq.up_on, zq.up_off, code, volts); }

double Legs::pull_down(int code, double volts) const { return table(zq.down_on, zq.down_off, code, volts); }

Legs::Node Legs::balance(int up_code, int down_code, double load_siemens, double rest_v) const
{
    // The tables are linear between grid points, so the balance is too and its root is exact.
    const auto &grid = zq.volts;
    auto excess = [&](size_t i) {
        return pull_up(up_code, grid[i]) - pull_down(down_code, grid[i]) - load_siemens * (grid[i] - rest_v);
    };
    auto slope = [&](size_t i) { return -(excess(i + 1) - excess(i)) / (grid[i + 1] - grid[i]); };

    size_t last = grid.size() - 1;
    if (excess(last) >= 0)
        return {grid[last], std::max(0.0, slope(last - 1))};
    double previous = excess(0);
    if (previous <= 0)
        return {grid[0], std::max(0.0, slope(0))};
    for (size_t i = 1; i <= last; ++i) {
        double current = excess(i);
        if (current < 0) {
            double fraction = previous / (previous - current);
            return {grid[i - 1] + fraction * (grid[i] - grid[i - 1]), std::max(0.0, slope(i - 1))};
        }
        previous = current;
    }
    return {grid[last], 0.0};
}

// Channel

Channel::Channel(const Parameters &p) : p(p), level(p.levels_v)
{
    for (int a = 0; a < levels; ++a)
        for (int b = 0; b < levels; ++b) {
            ratio[a][b] = 1.0;
            if (a != b)
                record_span = std::max(record_span, (p.step_v[a][b].size() - 1) * p.dt_s);
        }
    record_span = std::max(record_span, (p.crosstalk_v.size() - 1) * p.dt_s);
}

void Channel::set_levels(const std::array<double, levels> &levels_v)
{
    level = levels_v;
    for (int a = 0; a < levels; ++a)
        for (int b = 0; b < levels; ++b)
            if (a != b)
                ratio[a][b] = (level[b] - level[a]) / (p.levels_v[b] - p.levels_v[a]);
}

double Channel::transition(int from, int to, double tau) const
{
    if (from == to || tau < 0)
        return 0.0;
    const Record &record = p.step_v[from][to];
    double index = tau / p.dt_s;
    // past its record a step sits at its settled level, so that settled steps telescope
    if (index >= record.size() - 1)
        return level[to] - level[from];
    return ratio[from][to] * (interpolate(record, index) - p.levels_v[from]);
}

double Channel::crosstalk(double tau) const
{
    if (tau < 0)
        return 0.0;
    return interpolate(p.crosstalk_v, tau / p.dt_s);
}

double Channel::victim(const Symbols &symbols, double t) const
{
    long count = symbols.size();
    if (t < 0)
        return level[symbols[0]];
    long latest = std::min<long>(static_cast<long>(std::floor(t / p.ui_s)), count - 1);
    long settled = std::clamp<long>(static_cast<long>(std::floor((t - record_span) / p.ui_s)), 0, latest);

    double v = level[symbols[settled]];
    for (long n = settled + 1; n <= latest; ++n)
        v += transition(symbols[n - 1], symbols[n], t - n * p.ui_s);
    return v;
}

double Channel::neighbour(const Symbols &symbols, double t) const
{
    long count = symbols.size();
    double end = crosstalk_end() / 3.0;
    if (t < 0)
        return end * symbols[0];
    long latest = std::min<long>(static_cast<long>(std::floor(t / p.ui_s)), count - 1);
    long settled = std::clamp<long>(static_cast<long>(std::floor((t - record_span) / p.ui_s)), 0, latest);

    double v = end * symbols[settled];
    for (long n = settled + 1; n <= latest; ++n)
        if (symbols[n] != symbols[n - 1])
            v += (symbols[n] - symbols[n - 1]) / 3.0 * crosstalk(t - n * p.ui_s);
    return v;
}

// Tap

double Tap::at(double time) const
{
    if (time <= start_s)
        return start_v;
    return target_v + (start_v - target_v) * std::exp(-(time - start_s) / tau_s);
}

// Model

Model::Model(const char *path) : p(load_parameters(path)), legs(p.zq), channel(p)
{
    pu = p.pu;
    pd = p.pd;
    zq_offset_v = p.zq.offsets_by_ref_v;
    if (p.receiver) {
        for (int th = 0; th < thresholds; ++th) {
            taps[th].start_v = taps[th].target_v = p.taps_v[th][0];
            taps[th].tau_s = p.tau_s[th];
        }
    }

    // driver gain to the RX pad
    double cross = 0.0, square = 0.0;
    for (int level = 0; level < levels; ++level) {
        double node = driver_node(level, p.pu, p.pd);
        cross += node * p.levels_v[level];
        square += node * node;
    }
    if (!(square > 0))
        throw std::runtime_error(std::string(path) + ": the ZQ leg tables give no driver level at the fitted codes");
    driver_gain = cross / square;

    // receiver latency, even so that every decision keeps its interleave
    phase_limit_s = p.ui_s;
    jitter_limit_s = p.ui_s / 2;
    if (!p.receiver)
        return;
    double reach = std::max(p.arrival_s[0], p.arrival_s[1]) +
                   *std::max_element(p.strobe_delay_s.begin(), p.strobe_delay_s.end()) - p.strobe_delay_s.front() +
                   std::max(p.slicer.clk_to_sample_by_interleave_s[0], p.slicer.clk_to_sample_by_interleave_s[1]) +
                   p.slicer.aperture_s / 2 + phase_limit_s + jitter_limit_s;
    latency = std::max(0, static_cast<int>(std::ceil(reach / p.ui_s - 1e-9)));
    latency += latency % 2;
}

double Model::driver_node(int level, const std::array<int, levels> &pu_codes,
                          const std::array<int, levels> &pd_codes) const
{
    return legs.balance(pu_codes[level] << 2, pd_codes[level] << 2, 1.0 / p.load_ohm).volts;
}

void Model::set_tx_codes(const int *pu_codes, const int *pd_codes)
{
    std::array<int, levels> up{}, down{};
    for (int level = 0; level < levels; ++level) {
        if (pu_codes[level] < 0 || pu_codes[level] >= driver_codes || pd_codes[level] < 0 ||
            pd_codes[level] >= driver_codes)
            throw std::runtime_error("driver codes must be 0 to 63");
        up[level] = pu_codes[level];
        down[level] = pd_codes[level];
    }
    std::array<double, levels> moved{};
    for (int level = 0; level < levels; ++level)
        moved[level] = p.levels_v[level] +
                       driver_gain * (driver_node(level, up, down) - driver_node(level, p.pu, p.pd));
    for (int a = 0; a < levels; ++a)
        for (int b = a + 1; b < levels; ++b)
            if (moved[a] == moved[b])
                throw std::runtime_error("these codes give levels " + std::to_string(a) + " and " +
                                         std::to_string(b) + " the same voltage");
    pu = up;
    pd = down;
    channel.set_levels(moved);
}

double Model::gaussian(double sigma)
{
    if (sigma <= 0)
        return 0.0;
    return std::normal_distribution<double>(0.0, sigma)(random);
}

double Model::received(double victim, double neighbours) const
{
    return level_scale * (victim + neighbours) + threshold_shift_v;
}

void Model::neighbours_of(const Symbols &symbols, Symbols &first, Symbols &second) const
{
    size_t period = std::min<size_t>(symbols.size(), prbs7_period);
    first.resize(symbols.size());
    second.resize(symbols.size());
    for (size_t n = 0; n < symbols.size(); ++n) {
        first[n] = symbols[(n + p.shifts[0]) % period];
        second[n] = symbols[(n + p.shifts[1]) % period];
    }
}

double Model::waveform_at(const Symbols &symbols, const Symbols &first, const Symbols &second, double t) const
{
    return received(channel.victim(symbols, t), channel.neighbour(first, t) + channel.neighbour(second, t));
}

// ZQ

void Model::zq_settle(double until)
{
    double elapsed = until - zq_time_s;
    zq_time_s = std::max(zq_time_s, until);
    if (elapsed <= 0)
        return;

    auto relax = [&](double &volts, const Legs::Node &node, double capacitance) {
        volts = node.volts + (volts - node.volts) * std::exp(-elapsed * node.conductance / capacitance);
    };

    if (zq_fault == 1) {
        pad_v = 0.0;
    } else {
        // an open pad leaks towards the rest voltage of its off legs
        double load = 0.0, rest = 0.0;
        if (zq_fault == 0) {
            load = 1.0 / p.zq.r_zq_ohm;
        } else if (zq_fault == 3) {
            load = p.zq.pad_cap_f / p.zq.open_leak_s;
            rest = p.zq.open_rest_v;
        }
        relax(pad_v, legs.balance(zq_codes[0], zq_codes[1], load, rest), p.zq.pad_cap_f);
    }
    relax(node_v, legs.balance(zq_codes[2], zq_codes[3], 0.0), p.zq.node_cap_f);
}

int Model::zq_decide(double input, int ref_sel, int trim)
{
    double hysteresis = zq_last ? -p.zq.hysteresis_v / 2 : p.zq.hysteresis_v / 2;
    double reference = p.zq.refs_v[ref_sel] + zq_offset_v[ref_sel] + p.zq.trim_sign * trim * p.zq.trim_step_v + hysteresis;
    double noise = gaussian(std::hypot(p.slicer.noise_v, noise_rms_v));
    zq_last = input + noise > reference ? 1 : 0;
    return zq_last;
}

// Receiver

double Model::slicer_offset(int slicer, int trim) const
{
    return p.slicer.offset_v[slicer] + p.slicer.trim_sign * trim * p.slicer.trim_step_v;
}

int Model::slicer_decide(int slicer, double input, double reference)
{
    // hysteresis
    double hysteresis = last_decision[slicer] ? -p.slicer.hysteresis_v / 2 : p.slicer.hysteresis_v / 2;
    double noise = gaussian(std::hypot(p.slicer.noise_v, noise_rms_v));
    last_decision[slicer] = input + noise > reference + hysteresis ? 1 : 0;
    return last_decision[slicer];
}

double Model::threshold(int slicer, double time) const
{
    return taps[slicer % thresholds].at(time) + slicer_offset(slicer, trims[slicer]);
}

double Model::sampling_instant(long index) const
{
    return index * p.ui_s + p.arrival_s[index & 1] + p.strobe_delay_s[strobe] - p.strobe_delay_s[0] +
           p.slicer.clk_to_sample_by_interleave_s[index & 1] + phase_s;
}

double Model::stream_at(double t) const
{
    double local = t - stream_base * p.ui_s;
    return received(channel.victim(stream, local),
                    channel.neighbour(stream_first, local) + channel.neighbour(stream_second, local));
}

double Model::stream_sample(double instant) const
{
    double aperture = p.slicer.aperture_s;
    int points = aperture > 0 ? std::max(2, static_cast<int>(std::ceil(aperture / p.dt_s)) + 1) : 1;
    double sum = 0.0;
    for (int a = 0; a < points; ++a) {
        double offset = points > 1 ? aperture * (static_cast<double>(a) / (points - 1) - 0.5) : 0.0;
        sum += stream_at(instant + offset);
    }
    return sum / points;
}

void Model::build_windows()
{
    const double ui = p.ui_s;
    double aperture = p.slicer.aperture_s;
    int points = aperture > 0 ? std::max(2, static_cast<int>(std::ceil(aperture / p.dt_s)) + 1) : 1;
    for (int interleave = 0; interleave < 2; ++interleave) {
        Window &window = windows[interleave];
        double offset = sampling_instant(interleave) - interleave * ui;
        double earliest = offset - aperture / 2;
        window.depth = std::max(1, static_cast<int>(std::ceil((channel.span() - earliest) / ui)) + 1);
        int size = latency + window.depth;

        // mean over the aperture of every step, d symbols after the one it is sampled for
        auto mean = [&](auto &&response, int d) {
            double sum = 0.0;
            for (int a = 0; a < points; ++a) {
                double shift = points > 1 ? aperture * (static_cast<double>(a) / (points - 1) - 0.5) : 0.0;
                sum += response(d * ui + offset + shift);
            }
            return sum / points;
        };
        for (int from = 0; from < levels; ++from)
            for (int to = 0; to < levels; ++to) {
                auto &step = window.step[from * levels + to];
                step.assign(size, 0.0);
                if (from == to)
                    continue;
                for (int d = -latency; d < window.depth; ++d)
                    step[d + latency] = mean([&](double tau) { return channel.transition(from, to, tau); }, d);
            }
        window.crosstalk.assign(size, 0.0);
        for (int d = -latency; d < window.depth; ++d)
            window.crosstalk[d + latency] = mean([&](double tau) { return channel.crosstalk(tau); }, d);
    }
    window_strobe = strobe;
    window_phase_s = phase_s;
    window_levels = channel.levels_now();
}

double Model::table_sample(long index) const
{
    const Window &window = windows[index & 1];
    long local = index - stream_base;
    long settled = std::max<long>(local - window.depth, 0);
    long last = local + latency;

    // settled part
    double victim = channel.levels_now()[stream[settled]];
    double neighbours = channel.crosstalk_end() / 3.0 * (stream_first[settled] + stream_second[settled]);

    // transitions since
    for (long m = settled + 1; m <= last; ++m) {
        long row = local - m + latency;
        if (stream[m] != stream[m - 1])
            victim += window.step[stream[m - 1] * levels + stream[m]][row];
        int change = (stream_first[m] - stream_first[m - 1]) + (stream_second[m] - stream_second[m - 1]);
        if (change)
            neighbours += change / 3.0 * window.crosstalk[row];
    }
    return received(victim, neighbours);
}

void Model::receive(const Symbols &fresh, unsigned char *thermo)
{
    const double ui = p.ui_s;

    // neighbours send the victim's PRBS7 delayed, which is the same as ahead by their shift
    long first = stream_base + static_cast<long>(stream.size());
    for (uint8_t s : fresh) {
        long index = stream_base + static_cast<long>(stream.size());
        stream.push_back(s);
        for (int which = 0; which < 2; ++which) {
            long source = index + p.shifts[which] - prbs7_period - stream_base;
            (which ? stream_second : stream_first).push_back(source >= 0 ? stream[source] : 0);
        }
        if (index == 0)
            first_symbols = {stream[0], stream_first[0], stream_second[0]};
    }
    stream_origin_s = now_s - first * ui;

    bool tables = use_tables && jitter_rms_s == 0.0;
    if (tables && (window_strobe != strobe || window_phase_s != phase_s || window_levels != channel.levels_now()))
        build_windows();

    // Symbol n is decided once symbol n + latency is sent. Symbols before the stream see its first level.
    for (size_t j = 0; j < fresh.size(); ++j) {
        long index = first + static_cast<long>(j) - latency;
        double jitter = std::clamp(gaussian(jitter_rms_s), -jitter_limit_s, jitter_limit_s);
        double instant = sampling_instant(index) + jitter;
        double sample;
        if (index < 0)
            sample = received(channel.levels_now()[first_symbols[0]],
                              channel.crosstalk_end() / 3.0 * (first_symbols[1] + first_symbols[2]));
        else if (tables)
            sample = table_sample(index);
        else
            sample = stream_sample(instant);
        int interleave = index & 1;
        for (int k = 0; k < thresholds; ++k) {
            int slicer = 3 * interleave + k;
            thermo[3 * j + k] = slicer_decide(slicer, sample, threshold(slicer, stream_origin_s + instant));
        }
        ++decided;
    }
    now_s += fresh.size() * ui;

    // Drop settled history, keeping a PRBS7 period for the neighbours.
    size_t keep = static_cast<size_t>(std::ceil(channel.span() / ui)) + prbs7_period + latency + 64;
    if (stream.size() > keep + 4096) {
        size_t drop = stream.size() - keep;
        for (Symbols *history : {&stream, &stream_first, &stream_second})
            history->erase(history->begin(), history->begin() + drop);
        stream_base += static_cast<long>(drop);
    }
}

}
