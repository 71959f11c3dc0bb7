// Known-answer tests of the lane model
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "breakoutdq_model.h"
#include "figures.h"
#include "model.h"

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string &what)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string &what)
{
    char text[256];
    std::snprintf(text, sizeof text, "%s: %.9g, expected %.9g +- %.3g", what.c_str(), value, expected, tolerance);
    check(std::fabs(value - expected) <= tolerance, text);
}

std::string folder;

// Parameter file with a response shape shared by every transition (a linear lane) and resistor legs
struct Case {
    double dt = 1e-12;
    int ui_samples = 10;
    int record_ui = 40;
    double levels[4] = {0.0, 0.1, 0.2, 0.3};
    std::function<double(int)> shape = [](int j) { return j >= 1 ? 1.0 : 0.0; };
    std::function<double(int)> crosstalk = [](int) { return 0.0; };
    double vdd = 0.7;
    double leg_siemens = 1.0 / 2000;
    double refs[3] = {0.7 / 6, 0.7 / 3, 0.35};
    double zq_offset = 0.0;
    double zq_hysteresis = 0.0;
    double slicer_offsets[6] = {0, 0, 0, 0, 0, 0};
    double trim_step = 1.6e-3;
    int trim_sign = -1;
    double aperture = 0.0;
    double tau = 25e-9;
    double arrival = 0.0;
    std::string drop;
    bool transmit_only = false;
    std::vector<std::pair<std::string, std::string>> replacements;

    std::string json() const
    {
        std::ostringstream out;
        out.precision(17);
        int record = ui_samples * record_ui;
        auto list = [&](const std::function<double(int)> &value, int count) {
            std::ostringstream text;
            text.precision(17);
            text << "[";
            for (int j = 0; j < count; ++j)
                text << (j ? ", " : "") << value(j);
            text << "]";
            return text.str();
        };
        std::vector<std::pair<std::string, std::string>> keys;
        keys.push_back({"corner", "{\"name\": \"test\", \"vdd\": 0.7, \"temp\": 25}"});
        std::ostringstream ui;
        ui.precision(17);
        ui << ui_samples * dt;
        keys.push_back({"ui_s", ui.str()});
        keys.push_back({"dt_s", "1e-12"});
        keys.push_back({"t0_note", "\"t = 0 at the driver input edge\""});
        keys.push_back({"driver", "{\"pu\": [0, 10, 20, 30], \"pd\": [30, 20, 10, 0]}"});
        keys.push_back({"levels_v", list([&](int k) { return levels[k]; }, 4)});
        std::string steps = "[";
        for (int a = 0; a < 4; ++a) {
            steps += a ? ", [" : "[";
            for (int b = 0; b < 4; ++b) {
                steps += b ? ", " : "";
                if (a == b)
                    steps += "[]";
                else
                    steps += list([&](int j) { return levels[a] + (levels[b] - levels[a]) * shape(j); }, record);
            }
            steps += "]";
        }
        keys.push_back({"step_v", steps + "]"});
        keys.push_back({"crosstalk", "{\"step_v\": " + list(crosstalk, record) + ", \"shifts\": [43, 86]}"});

        // resistor legs: weight times the unit conductance, bits 0 and 1 a quarter and a half
        int points = 71;
        auto volts = [&](int i) { return vdd * i / (points - 1); };
        auto weight = [](int bit) { return bit == 0 ? 0.25 : bit == 1 ? 0.5 : double(1 << (bit - 2)); };
        auto table = [&](bool up, bool on) {
            std::string rows = "[";
            for (int bit = 0; bit < 8; ++bit)
                rows += (bit ? ", " : "") + list([&](int i) {
                    if (!on)
                        return 0.0;
                    return weight(bit) * leg_siemens * (up ? vdd - volts(i) : volts(i));
                }, points);
            return rows + "]";
        };
        std::ostringstream zq;
        zq.precision(17);
        zq << "{\"r_zq_ohm\": 50, \"volts\": " << list(volts, points) << ", \"up_on\": " << table(true, true)
           << ", \"up_off\": " << table(true, false) << ", \"down_on\": " << table(false, true)
           << ", \"down_off\": " << table(false, false) << ", \"pad_cap_f\": 250e-15, \"node_cap_f\": 60e-15"
           << ", \"open_leak_s\": 50e-9, \"refs_v\": [" << refs[0] << ", " << refs[1] << ", " << refs[2]
           << "], \"offset_v\": " << zq_offset << ", \"trim_step_v\": " << trim_step
           << ", \"trim_sign\": " << trim_sign << ", \"hysteresis_v\": " << zq_hysteresis << "}";
        keys.push_back({"zq", zq.str()});
        std::ostringstream slicer;
        slicer.precision(17);
        slicer << "{\"offset_v\": " << list([&](int i) { return slicer_offsets[i]; }, 6)
               << ", \"trim_step_v\": " << trim_step << ", \"trim_sign\": " << trim_sign
               << ", \"clk_to_sample_s\": 0, \"aperture_s\": " << aperture << ", \"noise_v\": 0}";
        keys.push_back({"slicer", slicer.str()});
        std::ostringstream clock;
        clock.precision(17);
        clock << "{\"arrival_s\": [" << arrival << ", " << arrival << "], \"strobe_delay_s\": "
              << list([&](int code) { return code * 2e-12; }, 64) << "}";
        keys.push_back({"clock", clock.str()});
        std::ostringstream ladder;
        ladder.precision(17);
        std::string tap = list([&](int code) { return code * 0.005; }, 64);
        ladder << "{\"taps_v\": [" << tap << ", " << tap << ", " << tap << "], \"tau_s\": [" << tau << ", " << tau
               << ", " << tau << "]}";
        keys.push_back({"ladder", ladder.str()});

        out << "{";
        bool first = true;
        for (auto &key : keys) {
            if (key.first == drop)
                continue;
            if (transmit_only && (key.first == "slicer" || key.first == "clock" || key.first == "ladder"))
                continue;
            out << (first ? "" : ",\n") << "\"" << key.first << "\": " << key.second;
            first = false;
        }
        out << "}\n";
        std::string text = out.str();
        for (auto &[from, to] : replacements) {
            size_t at = text.find(from);
            if (at != std::string::npos)
                text.replace(at, from.size(), to);
        }
        return text;
    }

    std::string write(const std::string &name) const
    {
        std::string path = folder + "/" + name + ".json";
        std::ofstream(path) << json();
        return path;
    }
};

bdq_model *open_case(const Case &c, const std::string &name)
{
    bdq_model *model = bdq_open(c.write(name).c_str());
    check(model != nullptr, name + ": opens (" + bdq_error() + ")");
    return model;
}

// a sequence with every one of the 16 transitions, twice
std::vector<int> every_transition()
{
    std::vector<int> once = {0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3};
    std::vector<int> twice = once;
    twice.insert(twice.end(), once.begin(), once.end());
    twice.push_back(0);
    return twice;
}

// decisions on these symbols, the pipeline flushed with the last one
std::vector<unsigned char> decide(bdq_model *model, std::vector<int> symbols)
{
    int latency = bdq_rx_latency(model);
    size_t count = symbols.size();
    symbols.insert(symbols.end(), latency, symbols.back());
    std::vector<unsigned char> thermo(3 * symbols.size());
    bdq_rx_run(model, symbols.data(), symbols.size(), thermo.data());
    return std::vector<unsigned char>(thermo.begin() + 3 * latency, thermo.begin() + 3 * (latency + count));
}

void test_linear_waveform_is_the_hand_sum()
{
    Case c;
    c.shape = [](int j) { return 1 - std::exp(-j / 7.0); };
    c.crosstalk = [](int j) { return j < 30 ? -0.004 * std::sin(j / 9.5) : -0.004 * std::sin(30 / 9.5); };
    bdq_model *model = open_case(c, "linear");
    if (!model)
        return;
    std::vector<int> symbols;
    unsigned state = 7;
    for (int i = 0; i < 140; ++i) {
        state = state * 1103515245u + 12345u;
        symbols.push_back((state >> 16) & 3);
    }
    int samples = 140 * c.ui_samples + 600;
    std::vector<double> wave(samples);
    check(bdq_waveform(model, symbols.data(), symbols.size(), wave.data(), samples) == samples, "linear: count");

    // hand sum: every change of symbol adds the shared shape, and each neighbour its own
    int record = c.ui_samples * c.record_ui;
    auto shape = [&](int j) { return j < record - 1 ? c.shape(j) : 1.0; };
    auto crosstalk = [&](int j) { return j < record ? c.crosstalk(j) : c.crosstalk(record - 1); };
    size_t period = 127;
    double worst = 0.0;
    for (int j = 0; j < samples; ++j) {
        double v = c.levels[symbols[0]];
        for (int which = 0; which < 2; ++which) {
            int shift = which ? 86 : 43;
            auto neighbour = [&](int n) { return symbols[(n + shift) % period]; };
            v += crosstalk(record - 1) * neighbour(0) / 3.0;
            for (int n = 1; n < int(symbols.size()) && n * c.ui_samples <= j; ++n)
                v += (neighbour(n) - neighbour(n - 1)) / 3.0 * crosstalk(j - n * c.ui_samples);
        }
        for (int n = 1; n < int(symbols.size()) && n * c.ui_samples <= j; ++n)
            v += (c.levels[symbols[n]] - c.levels[symbols[n - 1]]) * shape(j - n * c.ui_samples);
        worst = std::max(worst, std::fabs(v - wave[j]));
    }
    near(worst, 0.0, 1e-12, "linear: largest difference from the hand sum (V)");
    bdq_close(model);
}

void test_single_pole_eye()
{
    // levels 100 mV apart and a single pole of 2 samples in a 10-sample UI: the worst symbol after a run at
    // the far level misses by 4 exp(-T/tau) of a step
    Case c;
    c.shape = [](int j) { return 1 - std::exp(-j / 2.0); };
    bdq_model *model = open_case(c, "single_pole");
    if (!model)
        return;
    double expected = 0.1 * (1 - 4 * std::exp(-5.0));
    std::vector<int> symbols;
    for (int k = 0; k < 3; ++k) {
        for (int run = 0; run < 8; ++run)
            symbols.push_back(0);
        symbols.push_back(k + 1);
        for (int run = 0; run < 8; ++run)
            symbols.push_back(0);
        for (int run = 0; run < 8; ++run)
            symbols.push_back(3);
        symbols.push_back(k);
        for (int run = 0; run < 8; ++run)
            symbols.push_back(3);
    }
    double heights[3], widths[3];
    check(bdq_eye(model, symbols.data(), symbols.size(), heights, widths) == 0, "single pole: eye runs");
    for (int k = 0; k < 3; ++k)
        near(heights[k], expected, 1e-6, "single pole: sequence eye " + std::to_string(k) + " height (V)");
    check(bdq_peak_distortion(model, heights, widths) == 0, "single pole: peak distortion runs");
    for (int k = 0; k < 3; ++k)
        near(heights[k], expected, 1e-9, "single pole: peak-distortion eye " + std::to_string(k) + " height (V)");
    bdq_close(model);
}

void test_ramp_widths()
{
    // a linear ramp of R = 24 samples in a 40-sample UI: the middle eye is open for T - R/2 at its middle,
    // the outer eyes for T - 2R/3
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return std::min(1.0, j / 24.0); };
    bdq_model *model = open_case(c, "ramp");
    if (!model)
        return;
    double expected[3] = {16.0 / 40, 28.0 / 40, 16.0 / 40};
    expected[0] = expected[2] = (40 - 16.0) / 40;
    auto symbols = every_transition();
    double heights[3], widths[3];
    check(bdq_eye(model, symbols.data(), symbols.size(), heights, widths) == 0, "ramp: eye runs");
    for (int k = 0; k < 3; ++k) {
        near(widths[k], expected[k], 1e-3, "ramp: sequence eye " + std::to_string(k) + " width (UI)");
        near(heights[k], 0.1, 1e-9, "ramp: sequence eye " + std::to_string(k) + " height (V)");
    }
    check(bdq_peak_distortion(model, heights, widths) == 0, "ramp: peak distortion runs");
    for (int k = 0; k < 3; ++k)
        near(widths[k], expected[k], 1e-3, "ramp: peak-distortion eye " + std::to_string(k) + " width (UI)");
    double margin = 0, height = 0;
    check(bdq_margin(model, 1e-12, 0.0, 0.0, &margin, &height) == 0, "ramp: margin runs");
    near(margin, 0.6, 1.0 / 40, "ramp: statistical width without noise (UI)");
    near(height, 0.1, 0.5e-3, "ramp: statistical height without noise (V)");
    bdq_close(model);
}

void test_margin_picks_the_worst_eye()
{
    // no ISI, so each contour is its level gap less the noise tails: 1/4 Q(x / sigma) = 1e-12 at x = 6.835 sigma
    const double gaps[2][3] = {{0.05, 0.1, 0.15}, {0.15, 0.1, 0.05}};
    for (int order = 0; order < 2; ++order) {
        Case c;
        c.levels[1] = gaps[order][0];
        c.levels[2] = c.levels[1] + gaps[order][1];
        c.levels[3] = c.levels[2] + gaps[order][2];
        bdq_model *model = open_case(c, "unequal_" + std::to_string(order));
        if (!model)
            continue;
        double margin = 0, height = 0;
        check(bdq_margin(model, 1e-12, 1e-3, 0.0, &margin, &height) == 0, "unequal: margin runs");
        near(height, 0.05 - 2 * 6.835e-3, 0.6e-3, "unequal order " + std::to_string(order) + ": worst height (V)");
        // The one-sample edges cross the small eye's middle 0.917 sample late at worst (a 3 to 0 fall) and
        // 0.083 early (a 0 to 3 rise), so the noise-free width is 0.917 UI and the noise trims a little off.
        // Each edge is placed within one phase step (1/64 UI here).
        check(margin > 0.85 && margin <= 0.917 + 2.0 / 64,
              "unequal order " + std::to_string(order) + ": width " + std::to_string(margin) + " UI within 0.85 to 0.948");

        double heights[3], widths[3];
        auto symbols = every_transition();
        bdq_eye(model, symbols.data(), symbols.size(), heights, widths);
        int smallest = order == 0 ? 0 : 2;
        near(heights[smallest], 0.05, 1e-9, "unequal order " + std::to_string(order) + ": smallest eye in its place");
        bdq_close(model);
    }
}

void test_margin_jitter_on_sharp_edges()
{
    // One-sample edges in a 40-sample UI: the error rate jumps to about 1/16 at an edge, so 1 ps of Gaussian
    // jitter closes the 1e-12 contour by Q^-1(1.6e-11) = 6.63 ps at each side.
    Case c;
    c.ui_samples = 40;
    bdq_model *model = open_case(c, "jitter");
    if (!model)
        return;
    double still = 0, jittered = 0, height = 0;
    bdq_margin(model, 1e-12, 1e-3, 0.0, &still, &height);
    bdq_margin(model, 1e-12, 1e-3, 1e-12, &jittered, &height);
    near(still - jittered, 2 * 6.63 / 40, 0.03, "jitter: width lost to 1 ps rms (UI)");
    bdq_close(model);
}

void test_zq_node_balance()
{
    // resistor legs of 2 kOhm a unit weight: pull-up code q (quarter steps) is 8000/q Ohm
    Case c;
    bdq_model *handle = open_case(c, "zq");
    if (!handle)
        return;
    auto read_node = [&](int pu_a, int pd_a, int pu_b, int pd_b, int in_sel) {
        double low = -0.7, high = 0.7;
        for (int step = 0; step < 40; ++step) {
            double middle = (low + high) / 2;
            bdq_zq_set_offset(handle, middle);
            if (bdq_zq_compare(handle, pu_a, pd_a, pu_b, pd_b, in_sel, 0, 0))
                low = middle;
            else
                high = middle;
        }
        return c.refs[0] + (low + high) / 2;
    };
    // replica A, pull-up 160 quarters = 50 Ohm into R_ZQ: half of VDD
    near(read_node(160, 0, 0, 0, 0), 0.35, 1e-6, "zq: 50 Ohm pull-up into R_ZQ (V)");
    // replica A, pull-up 80 (100 Ohm) and pull-down 80 (100 Ohm) with R_ZQ: 0.7 * 25 / 125
    near(read_node(80, 80, 0, 0, 0), 0.7 * (1.0 / 100) / (1.0 / 100 + 1.0 / 100 + 1.0 / 50), 1e-6,
         "zq: both arrays and R_ZQ on the pad (V)");
    // replica B, pull-up 160 against pull-down 80 on the unloaded node: 0.7 * 100 / 150
    near(read_node(0, 0, 160, 80, 1), 0.7 * 100.0 / 150, 1e-6, "zq: replica B divider (V)");
    // the two extra legs: code 3 is three quarters of a unit leg
    near(read_node(3, 0, 0, 0, 0), 0.7 * (3.0 / 8000) / (3.0 / 8000 + 1.0 / 50), 1e-6, "zq: quarter and half legs (V)");

    // the driver's levels follow its codes through the node balance into 50 Ohm
    bdq::Model model(c.write("zq_levels").c_str());
    std::array<int, 4> pu = {0, 10, 20, 30}, pd = {30, 20, 10, 0};
    double node = model.driver_node(1, pu, pd);
    near(node, 0.7 * (10.0 / 2000) / (10.0 / 2000 + 20.0 / 2000 + 1.0 / 50), 1e-9, "zq: driver level 1 node (V)");
    bdq_close(handle);
}

void test_comparator_offset()
{
    Case c;
    c.zq_offset = 0.005;
    bdq_model *model = open_case(c, "comparator");
    if (!model)
        return;
    // replica B at 0.7 * 100 / 150 = 0.4667 V against the top reference plus offset
    double node = 0.7 * 100.0 / 150;
    double ref = c.refs[2];
    bdq_zq_set_offset(model, node - ref - 0.001);
    check(bdq_zq_compare(model, 0, 0, 160, 80, 1, 2, 0) == 1, "comparator: node 1 mV above reference plus offset reads 1");
    bdq_zq_set_offset(model, node - ref + 0.001);
    check(bdq_zq_compare(model, 0, 0, 160, 80, 1, 2, 0) == 0, "comparator: node 1 mV below reference plus offset reads 0");

    // tied to its reference, the decision is the sign of the offset after trim
    bdq_zq_set_offset(model, 0.005);
    check(bdq_zq_cal(model, 0, 0) == 0, "comparator: +5 mV offset reads 0 on its reference");
    bdq_zq_set_offset(model, -0.005);
    check(bdq_zq_cal(model, 0, 0) == 1, "comparator: -5 mV offset reads 1 on its reference");
    // trim sign -1 and 1.6 mV a code: +3 lowers the offset by 4.8 mV, +4 by 6.4 mV
    bdq_zq_set_offset(model, 0.005);
    check(bdq_zq_cal(model, 0, 3) == 0, "comparator: trim +3 leaves +0.2 mV");
    check(bdq_zq_cal(model, 0, 4) == 1, "comparator: trim +4 gives -1.4 mV");
    check(bdq_zq_cal(model, 0, -4) == 0, "comparator: trim -4 adds to the offset");
    bdq_close(model);

    // hysteresis of 4 mV: a 1 mV offset is held by the previous decision
    c.zq_offset = 0.001;
    c.zq_hysteresis = 0.004;
    model = open_case(c, "hysteresis");
    if (!model)
        return;
    bdq_zq_set_offset(model, -0.005);
    check(bdq_zq_cal(model, 0, 0) == 1, "hysteresis: first decision 1");
    bdq_zq_set_offset(model, 0.001);
    check(bdq_zq_cal(model, 0, 0) == 1, "hysteresis: +1 mV offset held at 1 after a 1");
    bdq_zq_set_offset(model, 0.005);
    check(bdq_zq_cal(model, 0, 0) == 0, "hysteresis: +5 mV offset reads 0");
    bdq_zq_set_offset(model, -0.001);
    check(bdq_zq_cal(model, 0, 0) == 0, "hysteresis: -1 mV offset held at 0 after a 0");
    bdq_close(model);
}

void test_zq_faults()
{
    Case c;
    bdq_model *model = open_case(c, "faults");
    if (!model)
        return;
    // the pull-up of code 255 drives the pad well above VDD/2 with R_ZQ in place
    check(bdq_zq_compare(model, 255, 0, 0, 0, 0, 2, 0) == 1, "faults: pad above VDD/2 with R_ZQ");
    bdq_zq_set_fault(model, 1);
    check(bdq_zq_compare(model, 255, 0, 0, 0, 0, 0, 0) == 0, "faults: shorted pad below VDD/6");

    // open pad holding its charge: driven up, then every leg off, it stays up
    bdq_zq_set_fault(model, 2);
    bdq_zq_compare(model, 255, 0, 0, 0, 0, 2, 0);
    for (int cycle = 0; cycle < 100; ++cycle)
        bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0);
    check(bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0) == 1, "faults: open pad holds VDD after 100 cycles");

    // open pad decaying with 50 ns: from 0.7 V it passes VDD/2 after 50 ns x ln(2) = 35 ns; each comparison
    // is one 1.33 ns cycle
    bdq_zq_set_fault(model, 3);
    bdq_zq_compare(model, 255, 0, 0, 0, 0, 2, 0);
    bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0);
    bdq_advance(model, 28e-9);
    check(bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0) == 1, "faults: decaying pad above VDD/2 after 30.7 ns");
    bdq_advance(model, 8e-9);
    check(bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0) == 0, "faults: decaying pad below VDD/2 after 40 ns");
    // the same pad with its charge held stays up over the same time
    bdq_zq_set_fault(model, 2);
    bdq_zq_compare(model, 255, 0, 0, 0, 0, 2, 0);
    bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0);
    bdq_advance(model, 36e-9);
    check(bdq_zq_compare(model, 0, 0, 0, 0, 0, 2, 0) == 1, "faults: held pad above VDD/2 after 40 ns");
    check(bdq_zq_set_fault(model, 4) < 0, "faults: fault 4 is refused");
    bdq_close(model);

    // an open pad resting at 0.6 V: from 0 V with every leg off it covers 1 - 1/e of the way in 50 ns
    c.replacements = {{"\"open_leak_s\": 50e-9", "\"open_leak_s\": 50e-9, \"open_rest_v\": 0.6"}};
    bdq::Model rest(c.write("faults_rest").c_str());
    rest.zq_fault = 3;
    rest.pad_v = 0.0;
    rest.zq_settle(50e-9);
    near(rest.pad_v, 0.6 * (1 - std::exp(-1.0)), 1e-6, "faults: open pad towards its rest after one time constant (V)");
    rest.zq_settle(1e-6);
    near(rest.pad_v, 0.6, 1e-6, "faults: open pad at its rest (V)");
    near(rest.zq_decide(rest.pad_v, 2, 0), 1, 0, "faults: a pad resting at 0.6 V reads above VDD/2");
}

void test_ladder_settling()
{
    Case c;
    bdq::Model model(c.write("ladder").c_str());
    int refs[3] = {63, 40, 20};
    // the same state change as bdq_rx_set
    auto set = [&](const int codes[3]) {
        for (int th = 0; th < 3; ++th) {
            bdq::Tap &tap = model.taps[th];
            tap.start_v = tap.at(model.now_s);
            tap.start_s = model.now_s;
            tap.target_v = model.p.taps_v[th][codes[th]];
        }
    };
    set(refs);
    double start = model.taps[0].at(model.now_s);
    double target = 63 * 0.005;
    double after_one = model.taps[0].at(model.now_s + c.tau);
    double after_five = model.taps[0].at(model.now_s + 5 * c.tau);
    near(start, 0.0, 1e-12, "ladder: tap starts at code 0");
    near((target - after_one) / target, std::exp(-1.0), 1e-9, "ladder: one tau leaves 1/e of the step");
    check(std::fabs(after_five - target) <= 0.01 * target, "ladder: within 1 % after 5 tau");
}

void test_ladder_through_decisions()
{
    // a settled level of 0.2 V against a tap moving from 0 to 0.3 V with tau 25 ns: the slicer of threshold 0
    // reads 1 until the tap passes 0.2 V at 25 ns x ln(3) = 27.5 ns
    Case c;
    bdq_model *model = open_case(c, "ladder_decisions");
    if (!model)
        return;
    int refs[3] = {60, 0, 0};
    int trims[6] = {0, 0, 0, 0, 0, 0};
    std::vector<int> level_two(8, 2);
    unsigned char thermo[24];
    bdq_rx_run(model, level_two.data(), 8, thermo);
    bdq_rx_set(model, 0, refs, trims);
    bdq_advance(model, 25e-9);
    bdq_rx_run(model, level_two.data(), 8, thermo);
    check(thermo[0] == 1, "ladder: threshold still below 0.2 V at 25 ns");
    bdq_advance(model, 5e-9);
    bdq_rx_run(model, level_two.data(), 8, thermo);
    check(thermo[0] == 0, "ladder: threshold above 0.2 V at 30 ns");
    bdq_close(model);
}

void test_slicer_timing()
{
    // a step from level 0 to 3 at symbol 5 with a 20-sample ramp: the slicers decide at boundary + arrival + strobe
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return std::min(1.0, j / 20.0); };
    c.arrival = 10e-12;
    bdq_model *model = open_case(c, "timing");
    if (!model)
        return;
    int refs[3] = {30, 30, 30};
    int trims[6] = {0, 0, 0, 0, 0, 0};
    bdq_rx_set(model, 0, refs, trims);
    bdq_advance(model, 1e-6);
    // threshold 0.15 V is half the ramp, 10 ps after the boundary: at strobe 0 the sample is on it
    std::vector<int> symbols = {0, 0, 0, 0, 0, 3, 3, 3};
    bdq_set_phase(model, 1e-12);
    std::vector<unsigned char> thermo = decide(model, symbols);
    check(thermo[3 * 5] == 1, "timing: 1 ps after the crossing reads 1");
    check(thermo[3 * 4] == 0, "timing: the symbol before reads 0");
    bdq_close(model);

    model = open_case(c, "timing_early");
    bdq_rx_set(model, 0, refs, trims);
    bdq_advance(model, 1e-6);
    bdq_set_phase(model, -1e-12);
    thermo = decide(model, symbols);
    check(thermo[3 * 5] == 0, "timing: 1 ps before the crossing reads 0");
    bdq_close(model);

    // strobe code 1 is 2 ps later
    model = open_case(c, "timing_strobe");
    bdq_rx_set(model, 1, refs, trims);
    bdq_advance(model, 1e-6);
    bdq_set_phase(model, -1e-12);
    thermo = decide(model, symbols);
    check(thermo[3 * 5] == 1, "timing: strobe code 1 moves the sample past the crossing");
    bdq_close(model);
}

void test_optional_keys()
{
    // per-tap comparator offsets, per-interleave clock-to-sample delays and slicer hysteresis
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return std::min(1.0, j / 20.0); };
    c.arrival = 10e-12;
    c.replacements = {{"\"hysteresis_v\": 0}", "\"hysteresis_v\": 0, \"offsets_by_ref_v\": [0.002, -0.003, 0.004]}"},
                      {"\"noise_v\": 0}", "\"noise_v\": 0, \"hysteresis_v\": 0.004, "
                                          "\"clk_to_sample_by_interleave_s\": [0, 3e-12]}"}};
    bdq_model *model = open_case(c, "optional");
    if (!model)
        return;
    check(bdq_zq_cal(model, 0, 0) == 0, "optional: tap 0 offset +2 mV reads 0");
    check(bdq_zq_cal(model, 1, 0) == 1, "optional: tap 1 offset -3 mV reads 1");
    check(bdq_zq_cal(model, 2, 2) == 0, "optional: tap 2 offset +4 mV, trim +2 leaves +0.8 mV");
    check(bdq_zq_cal(model, 2, 3) == 1, "optional: tap 2 offset +4 mV, trim +3 leaves -0.8 mV");

    // the slicer holds its last decision within half its hysteresis
    check(bdq_slicer_cal(model, 0, 3) == 1, "optional: trim +3 (-4.8 mV) reads 1");
    check(bdq_slicer_cal(model, 0, -1) == 1, "optional: +1.6 mV held at 1 by 2 mV of half hysteresis");
    check(bdq_slicer_cal(model, 0, -2) == 0, "optional: +3.2 mV reads 0");
    check(bdq_slicer_cal(model, 0, 1) == 0, "optional: -1.6 mV held at 0");

    // a ramp crossing the thresholds 10 ps after each boundary: interleave 1 samples 3 ps later
    int refs[3] = {30, 30, 30};
    int trims[6] = {0, 0, 0, 0, 0, 0};
    bdq_rx_set(model, 0, refs, trims);
    bdq_advance(model, 1e-6);
    bdq_set_phase(model, -2e-12);
    std::vector<int> symbols = {0, 0, 0, 0, 3, 0, 0, 3, 0, 0};
    std::vector<unsigned char> thermo = decide(model, symbols);
    check(thermo[3 * 4] == 0, "optional: interleave 0 samples 2 ps before the crossing");
    check(thermo[3 * 7 + 1] == 1, "optional: interleave 1 samples 1 ps after it");
    bdq_close(model);
}

void test_long_stream_in_words()
{
    // a long stream cut into 8-symbol words, with old history dropped, decides as one call does
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return 1 - std::exp(-j / 8.0); };
    c.crosstalk = [](int j) { return j < 60 ? -0.01 * std::sin(j / 19.0) : -0.01 * std::sin(60 / 19.0); };
    c.arrival = 35e-12;
    bdq_model *whole = open_case(c, "stream_whole");
    bdq_model *words = open_case(c, "stream_words");
    if (!whole || !words)
        return;
    int refs[3] = {10, 30, 50};
    int trims[6] = {0, 0, 0, 0, 0, 0};
    for (bdq_model *model : {whole, words}) {
        bdq_rx_set(model, 0, refs, trims);
        bdq_advance(model, 1e-6);
    }
    std::vector<int> symbols;
    unsigned state = 3;
    for (int i = 0; i < 12000; ++i) {
        state = state * 1103515245u + 12345u;
        symbols.push_back((state >> 16) & 3);
    }
    std::vector<unsigned char> at_once(3 * symbols.size()), in_words(3 * symbols.size());
    bdq_rx_run(whole, symbols.data(), symbols.size(), at_once.data());
    for (size_t start = 0; start < symbols.size(); start += 8)
        bdq_rx_run(words, symbols.data() + start, 8, in_words.data() + 3 * start);
    int differ = 0, errors = 0;
    for (size_t i = 0; i < at_once.size(); ++i)
        differ += at_once[i] != in_words[i];
    size_t latency = bdq_rx_latency(whole);
    for (size_t i = latency; i < symbols.size(); ++i)
        errors += at_once[3 * i] + at_once[3 * i + 1] + at_once[3 * i + 2] != symbols[i - latency];
    check(differ == 0, "stream: words and one call agree (" + std::to_string(differ) + " differ)");
    check(errors == 0, "stream: decodes without error (" + std::to_string(errors) + " errors)");
    bdq_close(whole);
    bdq_close(words);
}

void test_receiver_pipeline()
{
    // latency from the latest sampling instant: 126 ps of strobe range, 35 ps arrival, 4 ps of half aperture,
    // one UI of phase and half a UI of jitter on a 40 ps UI give 226 ps, so 6 symbols
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return 1 - std::exp(-j / 30.0); };
    c.crosstalk = [](int j) { return j < 200 ? -0.01 * std::sin(j / 37.0) : -0.01 * std::sin(200 / 37.0); };
    c.arrival = 35e-12;
    c.aperture = 8e-12;
    bdq_model *whole = open_case(c, "pipeline_whole");
    bdq_model *cut = open_case(c, "pipeline_cut");
    if (!whole || !cut)
        return;
    check(bdq_rx_latency(whole) == 6, "pipeline: latency " + std::to_string(bdq_rx_latency(whole)) + ", 6 expected");
    check(bdq_set_phase(whole, 41e-12) < 0, "pipeline: a phase past one UI is refused");
    check(bdq_set_noise(whole, 0.0, 3e-12, 1) < 0, "pipeline: jitter past 1/16 UI rms is refused");

    // latest strobe code and largest phase, cut at every word length from 1 to 13
    int refs[3] = {10, 30, 50};
    int trims[6] = {0, 0, 0, 0, 0, 0};
    for (bdq_model *model : {whole, cut}) {
        bdq_rx_set(model, 63, refs, trims);
        bdq_advance(model, 1e-6);
        bdq_set_phase(model, 40e-12);
    }
    std::vector<int> symbols;
    unsigned state = 7;
    for (int i = 0; i < 3000; ++i) {
        state = state * 1103515245u + 12345u;
        symbols.push_back((state >> 16) & 3);
    }
    std::vector<unsigned char> at_once(3 * symbols.size()), in_pieces(3 * symbols.size());
    bdq_rx_run(whole, symbols.data(), symbols.size(), at_once.data());
    size_t start = 0;
    for (int length = 1; start < symbols.size(); length = length % 13 + 1) {
        int count = std::min<int>(length, symbols.size() - start);
        bdq_rx_run(cut, symbols.data() + start, count, in_pieces.data() + 3 * start);
        start += count;
    }
    int differ = 0;
    for (size_t i = 0; i < at_once.size(); ++i)
        differ += at_once[i] != in_pieces[i];
    check(differ == 0, "pipeline: pieces and one call agree (" + std::to_string(differ) + " differ)");

    // the first decisions are the settled first level
    int before = 0;
    for (int i = 0; i < 6; ++i)
        before += at_once[3 * i] + at_once[3 * i + 1] + at_once[3 * i + 2] != symbols[0];
    check(before == 0, "pipeline: symbols before the stream decide as its first level");
    bdq_close(whole);
    bdq_close(cut);
}

void test_tables_match_the_waveform()
{
    // the precomputed step samples give the decisions of the summed waveform at every strobe code
    Case c;
    c.ui_samples = 40;
    c.shape = [](int j) { return 1 - std::exp(-j / 30.0); };
    c.crosstalk = [](int j) { return j < 200 ? -0.02 * std::sin(j / 37.0) : -0.02 * std::sin(200 / 37.0); };
    c.arrival = 35e-12;
    c.aperture = 8e-12;
    std::string path = c.write("tables");
    std::vector<uint8_t> symbols;
    unsigned state = 11;
    for (int i = 0; i < 6000; ++i) {
        state = state * 1103515245u + 12345u;
        symbols.push_back((state >> 16) & 3);
    }
    int differ = 0, decisions = 0;
    for (int strobe : {0, 9, 21, 40, 63}) {
        bdq::Model fast(path.c_str()), reference(path.c_str());
        reference.use_tables = false;
        std::vector<unsigned char> answers[2];
        int which = 0;
        for (bdq::Model *model : {&fast, &reference}) {
            model->strobe = strobe;
            model->phase_s = strobe % 2 ? 13e-12 : -7e-12;
            for (int k = 0; k < 3; ++k)
                model->taps[k].start_v = model->taps[k].target_v = model->p.taps_v[k][10 + 20 * k] + 0.003 * k;
            answers[which].resize(3 * symbols.size());
            for (size_t first = 0; first < symbols.size(); first += 8) {
                bdq::Symbols word(symbols.begin() + first, symbols.begin() + first + 8);
                model->receive(word, answers[which].data() + 3 * first);
            }
            ++which;
        }
        for (size_t i = 0; i < answers[0].size(); ++i)
            differ += answers[0][i] != answers[1][i];
        decisions += answers[0].size();
    }
    check(differ == 0, "tables: " + std::to_string(differ) + " of " + std::to_string(decisions) +
                           " decisions differ from the summed waveform");
}

void test_slicer_offsets_and_knobs()
{
    Case c;
    c.slicer_offsets[4] = 0.01;
    bdq_model *model = open_case(c, "slicer_cal");
    if (!model)
        return;
    check(bdq_slicer_cal(model, 4, 0) == 0, "slicer cal: +10 mV offset reads 0");
    check(bdq_slicer_cal(model, 4, 6) == 0, "slicer cal: trim +6 leaves +0.4 mV");
    check(bdq_slicer_cal(model, 4, 7) == 1, "slicer cal: trim +7 gives -1.2 mV");
    check(bdq_slicer_cal(model, 1, 0) == 0, "slicer cal: zero offset reads 0 without noise");
    check(bdq_slicer_cal(model, 6, 0) < 0, "slicer cal: slicer 6 is refused");
    check(bdq_slicer_cal(model, 0, 32) < 0, "slicer cal: trim 32 is refused");

    // with 2 mV of noise and a -1 mV offset the decisions split about 69 / 31
    bdq_set_noise(model, 2e-3, 0.0, 5);
    int ones = 0;
    for (int i = 0; i < 4000; ++i)
        ones += bdq_slicer_cal(model, 0, 0);
    near(ones / 4000.0, 0.5, 0.03, "slicer cal: zero offset with noise splits evenly");
    bdq_close(model);

    // level scale and threshold shift
    model = open_case(c, "knobs");
    std::vector<int> symbols(40, 3);
    std::vector<double> wave(300);
    bdq_set_level_scale(model, 1.08);
    bdq_waveform(model, symbols.data(), symbols.size(), wave.data(), wave.size());
    near(wave[200], 0.3 * 1.08, 1e-12, "knobs: level scale");
    bdq_set_level_scale(model, 1.0);
    bdq_set_threshold_shift(model, -0.03);
    bdq_waveform(model, symbols.data(), symbols.size(), wave.data(), wave.size());
    near(wave[200], 0.27, 1e-12, "knobs: threshold shift");
    check(bdq_set_level_scale(model, 0.0) < 0, "knobs: zero scale is refused");
    bdq_close(model);
}

void test_tx_codes_move_levels()
{
    Case c;
    // fitted levels that are exactly the node balance into 50 Ohm
    bdq::Model probe(c.write("codes_probe").c_str());
    std::array<int, 4> pu = {0, 10, 20, 30}, pd = {30, 20, 10, 0};
    for (int k = 0; k < 4; ++k)
        c.levels[k] = probe.driver_node(k, pu, pd);
    bdq_model *model = open_case(c, "codes");
    if (!model)
        return;
    int up[4] = {0, 10, 20, 40}, down[4] = {30, 20, 10, 0};
    check(bdq_set_tx_codes(model, up, down) == 0, "codes: accepted");
    std::vector<int> symbols(40, 3);
    std::vector<double> wave(300);
    bdq_waveform(model, symbols.data(), symbols.size(), wave.data(), wave.size());
    // pull-up of 40 units alone into 50 Ohm: 50 Ohm against 50 Ohm
    near(wave[0], 0.35, 1e-9, "codes: level 3 at pull-up 40 (V)");
    int bad[4] = {0, 10, 20, 64};
    check(bdq_set_tx_codes(model, bad, down) < 0, "codes: 64 is refused");
    bdq_close(model);
}

// the blocks bench's file: driver, crosstalk and zq, no receiver
void test_transmit_side_file()
{
    Case c;
    c.transmit_only = true;
    bdq_model *model = open_case(c, "transmit_side");
    if (!model)
        return;
    std::vector<int> symbols = every_transition();
    int samples = int(symbols.size()) * c.ui_samples;
    std::vector<double> wave(samples);
    check(bdq_waveform(model, symbols.data(), symbols.size(), wave.data(), samples) == samples,
          "transmit side: waveform runs");
    near(wave[c.ui_samples / 2], c.levels[symbols[0]], 1e-9, "transmit side: first level (V)");
    check(bdq_zq_cal(model, 0, 0) >= 0, "transmit side: ZQ comparator runs");

    int refs[3] = {10, 20, 30}, trims[6] = {0, 0, 0, 0, 0, 0};
    check(bdq_rx_set(model, 0, refs, trims) == -1, "transmit side: rx_set refused");
    check(std::string(bdq_error()).find("no receiver") != std::string::npos, "transmit side: message names it");
    check(bdq_rx_latency(model) == -1, "transmit side: latency refused");
    check(bdq_slicer_cal(model, 0, 0) == -1, "transmit side: slicer refused");
    double margin = 0.0, height = 0.0;
    check(bdq_margin(model, 1e-12, 1e-3, 0.0, &margin, &height) == -1, "transmit side: margin refused");
    bdq_close(model);
}

void test_bad_files()
{
    struct Bad {
        std::string name;
        std::function<void(Case &)> spoil;
        std::string message;
    };
    std::vector<Bad> cases = {
        {"missing_ladder", [](Case &c) { c.drop = "ladder"; },
         "slicer, clock and ladder come together, or none of them"},
        {"missing_zq", [](Case &c) { c.drop = "zq"; }, "missing key $.zq"},
        {"string_ui", [](Case &c) { c.replacements = {{"\"ui_s\": ", "\"ui_s\": \"fast\", \"x\": "}}; },
         "$.ui_s must be a number"},
        {"short_levels", [](Case &c) { c.replacements = {{"\"levels_v\": [", "\"levels_v\": [0.4, "}}; },
         "$.levels_v must have 4 entries"},
        {"garbled", [](Case &c) { c.replacements = {{"\"corner\"", "\"corner"}}; }, "JSON syntax error"},
        {"trim_sign", [](Case &c) { c.trim_sign = 2; }, "trim_sign must be +1 or -1"},
    };
    for (auto &bad : cases) {
        Case c;
        bad.spoil(c);
        bdq_model *model = bdq_open(c.write(bad.name).c_str());
        std::string error = bdq_error();
        check(model == nullptr, bad.name + ": refused");
        check(error.find(bad.message) != std::string::npos, bad.name + ": message names it (" + error + ")");
        bdq_close(model);
    }
    check(bdq_open((folder + "/no_such_file.json").c_str()) == nullptr, "missing file: refused");
    check(std::string(bdq_error()).find("cannot open") != std::string::npos, "missing file: message");
}

}

int main(int argc, char **argv)
{
    folder = argc > 1 ? argv[1] : ".";
    std::system(("mkdir -p " + folder).c_str());

    test_linear_waveform_is_the_hand_sum();
    test_single_pole_eye();
    test_ramp_widths();
    test_margin_picks_the_worst_eye();
    test_margin_jitter_on_sharp_edges();
    test_zq_node_balance();
    test_comparator_offset();
    test_zq_faults();
    test_ladder_settling();
    test_ladder_through_decisions();
    test_slicer_timing();
    test_optional_keys();
    test_long_stream_in_words();
    test_receiver_pipeline();
    test_tables_match_the_waveform();
    test_slicer_offsets_and_knobs();
    test_tx_codes_move_levels();
    test_transmit_side_file();
    test_bad_files();

    std::printf("%d checks, %d failed\n", checks, failures);
    return failures ? 1 : 0;
}
