#include "parameters.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "json.h"

namespace bdq {

namespace {

void require(bool condition, const std::string &what)
{
    if (!condition)
        throw std::runtime_error(what);
}

double positive(const Json &value)
{
    double number = value.as_number();
    require(number > 0, value.path + " must be positive");
    return number;
}

double non_negative(const Json &value)
{
    double number = value.as_number();
    require(number >= 0, value.path + " must not be negative");
    return number;
}

int sign(const Json &value)
{
    int number = value.as_int();
    require(number == 1 || number == -1, value.path + " must be +1 or -1");
    return number;
}

std::array<int, levels> codes(const Json &value)
{
    std::array<int, levels> out{};
    require(value.size() == levels, value.path + " must have 4 codes");
    for (int level = 0; level < levels; ++level) {
        out[level] = value.at(level).as_int();
        require(out[level] >= 0 && out[level] < driver_codes, value.at(level).path + " must be a code 0 to 63");
    }
    return out;
}

std::vector<Record> leg_table(const Json &value, size_t points)
{
    auto table = value.as_table(replica_bits);
    for (size_t bit = 0; bit < table.size(); ++bit)
        require(table[bit].size() == points,
                value.path + "[" + std::to_string(bit) + "] must have one current for each of the " +
                    std::to_string(points) + " voltages");
    return table;
}

}

Parameters load_parameters(const std::string &path)
{
    Json root = Json::read_file(path);
    Parameters p;

    try {
        const Json &corner = root.at("corner");
        p.corner = corner.at("name").as_string();
        p.vdd = positive(corner.at("vdd"));
        p.temp = corner.at("temp").as_number();
        p.ui_s = positive(root.at("ui_s"));
        p.dt_s = positive(root.at("dt_s"));
        require(p.dt_s < p.ui_s, "dt_s must be shorter than ui_s");

        // driver
        const Json &driver = root.at("driver");
        p.pu = codes(driver.at("pu"));
        p.pd = codes(driver.at("pd"));
        if (const Json *load = driver.find("load_ohm"))
            p.load_ohm = positive(*load);
        // The level keys are top-level, but a file that nests them under "driver" reads the same.
        auto level_key = [&](const std::string &key) -> const Json & {
            const Json *nested = driver.find(key);
            const Json *top = root.find(key);
            require(!(nested && top), "key " + key + " is given twice, at the top and under driver");
            return nested ? *nested : root.at(key);
        };
        p.t0_note = level_key("t0_note").as_string();
        const Json &levels_json = level_key("levels_v");
        auto levels_v = levels_json.as_numbers(levels);
        for (int level = 0; level < levels; ++level) {
            p.levels_v[level] = levels_v[level];
            if (level > 0)
                require(levels_v[level] > levels_v[level - 1], "levels_v must rise from level 0 to level 3");
        }

        // step responses
        const Json &steps = level_key("step_v");
        require(steps.size() == levels, steps.path + " must be a 4 x 4 array");
        for (int a = 0; a < levels; ++a) {
            const Json &row = steps.at(a);
            require(row.size() == levels, row.path + " must have 4 entries");
            for (int b = 0; b < levels; ++b) {
                const Json &entry = row.at(b);
                Record record = entry.as_numbers();
                if (a == b) {
                    require(record.empty(), entry.path + " must be empty");
                    continue;
                }
                require(record.size() * p.dt_s >= 40 * p.ui_s, entry.path + " is shorter than 40 UI");
                double swing = p.levels_v[b] - p.levels_v[a];
                require(std::fabs(record.front() - p.levels_v[a]) <= 0.05 * std::fabs(swing),
                        entry.path + " does not start at levels_v[" + std::to_string(a) + "]");
                require(std::fabs(record.back() - p.levels_v[b]) <= 0.05 * std::fabs(swing),
                        entry.path + " does not settle at levels_v[" + std::to_string(b) + "]");
                p.step_v[a][b] = record;
            }
        }

        // crosstalk
        const Json &crosstalk = root.at("crosstalk");
        p.crosstalk_v = crosstalk.at("step_v").as_numbers();
        require(!p.crosstalk_v.empty(), "crosstalk.step_v is empty");
        require(crosstalk.at("shifts").size() == 2, "crosstalk.shifts must have 2 entries");
        for (int i = 0; i < 2; ++i) {
            p.shifts[i] = crosstalk.at("shifts").at(i).as_int();
            require(p.shifts[i] >= 0 && p.shifts[i] < 127, "crosstalk.shifts must lie within one PRBS7 period");
        }

        // ZQ
        const Json &zq = root.at("zq");
        p.zq.r_zq_ohm = positive(zq.at("r_zq_ohm"));
        p.zq.volts = zq.at("volts").as_numbers();
        require(p.zq.volts.size() >= 2, "zq.volts needs at least two points");
        for (size_t i = 1; i < p.zq.volts.size(); ++i)
            require(p.zq.volts[i] > p.zq.volts[i - 1], "zq.volts must rise");
        p.zq.up_on = leg_table(zq.at("up_on"), p.zq.volts.size());
        p.zq.up_off = leg_table(zq.at("up_off"), p.zq.volts.size());
        p.zq.down_on = leg_table(zq.at("down_on"), p.zq.volts.size());
        p.zq.down_off = leg_table(zq.at("down_off"), p.zq.volts.size());
        p.zq.pad_cap_f = positive(zq.at("pad_cap_f"));
        p.zq.node_cap_f = positive(zq.at("node_cap_f"));
        p.zq.open_leak_s = positive(zq.at("open_leak_s"));
        if (const Json *rest = zq.find("open_rest_v"))
            p.zq.open_rest_v = rest->as_number();
        auto refs = zq.at("refs_v").as_numbers(3);
        for (int i = 0; i < 3; ++i)
            p.zq.refs_v[i] = refs[i];
        p.zq.offset_v = zq.at("offset_v").as_number();
        p.zq.offsets_by_ref_v.fill(p.zq.offset_v);
        if (const Json *by_ref = zq.find("offsets_by_ref_v")) {
            auto offsets = by_ref->as_numbers(3);
            std::copy(offsets.begin(), offsets.end(), p.zq.offsets_by_ref_v.begin());
        }
        p.zq.trim_step_v = non_negative(zq.at("trim_step_v"));
        p.zq.trim_sign = sign(zq.at("trim_sign"));
        p.zq.hysteresis_v = non_negative(zq.at("hysteresis_v"));
        if (const Json *cycle = zq.find("cycle_s"))
            p.zq.cycle_s = positive(*cycle);

        // receiver
        const Json *slicer_entry = root.find("slicer");
        const Json *clock_entry = root.find("clock");
        const Json *ladder_entry = root.find("ladder");
        p.receiver = slicer_entry || clock_entry || ladder_entry;
        if (p.receiver) {
            require(slicer_entry && clock_entry && ladder_entry,
                    "slicer, clock and ladder come together, or none of them for a transmit-side file");

            // slicers
            const Json &slicer = *slicer_entry;
            auto offsets = slicer.at("offset_v").as_numbers(slicers);
            for (int i = 0; i < slicers; ++i)
                p.slicer.offset_v[i] = offsets[i];
            p.slicer.trim_step_v = non_negative(slicer.at("trim_step_v"));
            p.slicer.trim_sign = sign(slicer.at("trim_sign"));
            p.slicer.clk_to_sample_s = slicer.at("clk_to_sample_s").as_number();
            p.slicer.clk_to_sample_by_interleave_s.fill(p.slicer.clk_to_sample_s);
            if (const Json *by_interleave = slicer.find("clk_to_sample_by_interleave_s")) {
                auto delays = by_interleave->as_numbers(2);
                std::copy(delays.begin(), delays.end(), p.slicer.clk_to_sample_by_interleave_s.begin());
            }
            p.slicer.aperture_s = non_negative(slicer.at("aperture_s"));
            p.slicer.noise_v = non_negative(slicer.at("noise_v"));
            if (const Json *hysteresis = slicer.find("hysteresis_v"))
                p.slicer.hysteresis_v = non_negative(*hysteresis);

            // clock
            const Json &clock = *clock_entry;
            auto arrival = clock.at("arrival_s").as_numbers(2);
            p.arrival_s = {arrival[0], arrival[1]};
            p.strobe_delay_s = clock.at("strobe_delay_s").as_numbers(driver_codes);

            // ladder
            const Json &ladder = *ladder_entry;
            auto taps = ladder.at("taps_v").as_table(thresholds);
            for (int i = 0; i < thresholds; ++i) {
                require(taps[i].size() == driver_codes, "ladder.taps_v[" + std::to_string(i) + "] must have 64 codes");
                p.taps_v[i] = taps[i];
            }
            auto tau = ladder.at("tau_s").as_numbers(thresholds);
            for (int i = 0; i < thresholds; ++i) {
                require(tau[i] > 0, "ladder.tau_s must be positive");
                p.tau_s[i] = tau[i];
            }
        }
    } catch (const std::runtime_error &error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    return p;
}

}
