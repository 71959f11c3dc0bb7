#include <cmath>
#include <cstring>
#include <stdexcept>
#include <string>

#include "breakoutdq_model.h"
#include "figures.h"
#include "model.h"

struct bdq_model {
    bdq::Model model;
    explicit bdq_model(const char *path) : model(path) {}
};

namespace {

thread_local std::string last_error;

template <typename Body>
int guarded(bdq_model *handle, Body body)
{
    try {
        if (!handle)
            throw std::runtime_error("no model (null handle)");
        return body(handle->model);
    } catch (const std::exception &error) {
        last_error = error.what();
        return -1;
    }
}

void require(bool condition, const std::string &what)
{
    if (!condition)
        throw std::runtime_error(what);
}

bdq::Symbols read_symbols(const int *symbols, int count)
{
    require(symbols != nullptr && count > 0, "need at least one symbol");
    bdq::Symbols out(count);
    for (int i = 0; i < count; ++i) {
        require(symbols[i] >= 0 && symbols[i] < bdq::levels,
                "symbol " + std::to_string(i) + " is " + std::to_string(symbols[i]) + ", not 0 to 3");
        out[i] = static_cast<uint8_t>(symbols[i]);
    }
    return out;
}

void need_receiver(const bdq::Model &model)
{
    require(model.p.receiver, "the parameter file has no receiver (slicer, clock and ladder)");
}

void check_trim(int trim)
{
    require(trim >= -bdq::trim_limit && trim <= bdq::trim_limit, "trims must be -31 to 31");
}

}

extern "C" {

bdq_model *bdq_open(const char *json_path)
{
    try {
        require(json_path != nullptr, "no parameter file given");
        return new bdq_model(json_path);
    } catch (const std::exception &error) {
        last_error = error.what();
        return nullptr;
    }
}

const char *bdq_error(void) { return last_error.c_str(); }

void bdq_close(bdq_model *model) { delete model; }

int bdq_set_tx_codes(bdq_model *handle, const int pu[4], const int pd[4])
{
    return guarded(handle, [&](bdq::Model &model) {
        require(pu && pd, "no codes given");
        model.set_tx_codes(pu, pd);
        return 0;
    });
}

int bdq_waveform(bdq_model *handle, const int *symbols, int count, double *out, int out_length)
{
    return guarded(handle, [&](bdq::Model &model) {
        bdq::Symbols sequence = read_symbols(symbols, count);
        require(out && out_length > 0, "no output buffer");
        bdq::Symbols first, second;
        model.neighbours_of(sequence, first, second);
        for (int j = 0; j < out_length; ++j)
            out[j] = model.waveform_at(sequence, first, second, j * model.p.dt_s);
        return out_length;
    });
}

int bdq_zq_compare(bdq_model *handle, int pu_a, int pd_a, int pu_b, int pd_b, int in_sel, int ref_sel, int trim)
{
    return guarded(handle, [&](bdq::Model &model) {
        for (int code : {pu_a, pd_a, pu_b, pd_b})
            require(code >= 0 && code < 256, "replica codes must be 0 to 255");
        require(in_sel == 0 || in_sel == 1, "in_sel must be 0 (pad) or 1 (internal node)");
        require(ref_sel >= 0 && ref_sel < 3, "ref_sel must be 0 to 2");
        check_trim(trim);

        model.zq_settle(model.now_s);
        model.zq_codes = {pu_a, pd_a, pu_b, pd_b};
        model.now_s += model.p.zq.cycle_s;
        model.zq_settle(model.now_s);
        return model.zq_decide(in_sel ? model.node_v : model.pad_v, ref_sel, trim);
    });
}

int bdq_zq_cal(bdq_model *handle, int ref_sel, int trim)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(ref_sel >= 0 && ref_sel < 3, "ref_sel must be 0 to 2");
        check_trim(trim);
        model.now_s += model.p.zq.cycle_s;
        return model.zq_decide(model.p.zq.refs_v[ref_sel], ref_sel, trim);
    });
}

int bdq_zq_set_fault(bdq_model *handle, int fault)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(fault >= 0 && fault <= 3, "fault must be 0 to 3");
        model.zq_settle(model.now_s);
        model.zq_fault = fault;
        return 0;
    });
}

int bdq_zq_set_offset(bdq_model *handle, double volts)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(std::isfinite(volts), "offset must be finite");
        model.zq_offset_v.fill(volts);
        return 0;
    });
}

int bdq_slicer_cal(bdq_model *handle, int slicer, int trim)
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(slicer >= 0 && slicer < bdq::slicers, "slicer must be 0 to 5");
        check_trim(trim);
        return model.slicer_decide(slicer, 0.0, model.slicer_offset(slicer, trim));
    });
}

int bdq_rx_set(bdq_model *handle, int strobe, const int refs[3], const int trims[6])
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(refs && trims, "no codes given");
        require(strobe >= 0 && strobe < bdq::driver_codes, "strobe code must be 0 to 63");
        for (int th = 0; th < bdq::thresholds; ++th)
            require(refs[th] >= 0 && refs[th] < bdq::driver_codes, "threshold codes must be 0 to 63");
        for (int s = 0; s < bdq::slicers; ++s)
            check_trim(trims[s]);

        model.strobe = strobe;
        for (int th = 0; th < bdq::thresholds; ++th) {
            if (refs[th] == model.ref_codes[th])
                continue;
            bdq::Tap &tap = model.taps[th];
            tap.start_v = tap.at(model.now_s);
            tap.start_s = model.now_s;
            tap.target_v = model.p.taps_v[th][refs[th]];
            model.ref_codes[th] = refs[th];
        }
        for (int s = 0; s < bdq::slicers; ++s)
            model.trims[s] = trims[s];
        return 0;
    });
}

int bdq_rx_run(bdq_model *handle, const int *symbols, int count, unsigned char *thermo)
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        bdq::Symbols fresh = read_symbols(symbols, count);
        require(thermo != nullptr, "no output buffer");
        model.receive(fresh, thermo);
        return count;
    });
}

int bdq_rx_latency(bdq_model *handle)
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        return model.latency;
    });
}

int bdq_advance(bdq_model *handle, double seconds)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(seconds >= 0 && std::isfinite(seconds), "time only moves forward");
        model.now_s += seconds;
        return 0;
    });
}

int bdq_set_phase(bdq_model *handle, double seconds)
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(std::isfinite(seconds) && std::fabs(seconds) <= model.phase_limit_s,
                "phase must be within one UI, which the receiver latency allows for");
        model.phase_s = seconds;
        return 0;
    });
}

int bdq_set_level_scale(bdq_model *handle, double scale)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(scale > 0 && std::isfinite(scale), "level scale must be positive");
        model.level_scale = scale;
        return 0;
    });
}

int bdq_set_threshold_shift(bdq_model *handle, double volts)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(std::isfinite(volts), "shift must be finite");
        model.threshold_shift_v = volts;
        return 0;
    });
}

int bdq_set_noise(bdq_model *handle, double noise_rms_v, double jitter_rms_s, unsigned seed)
{
    return guarded(handle, [&](bdq::Model &model) {
        require(noise_rms_v >= 0 && jitter_rms_s >= 0, "noise and jitter must not be negative");
        require(jitter_rms_s <= model.jitter_limit_s / 8, "jitter must be at most 1/16 UI rms");
        model.noise_rms_v = noise_rms_v;
        model.jitter_rms_s = jitter_rms_s;
        model.random.seed(seed);
        return 0;
    });
}

int bdq_eye(bdq_model *handle, const int *symbols, int count, double heights[3], double widths_ui[3])
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(heights && widths_ui, "no output buffer");
        bdq::Eyes eyes = bdq::sequence_eye(model, read_symbols(symbols, count));
        for (int k = 0; k < bdq::thresholds; ++k) {
            heights[k] = eyes.height_v[k];
            widths_ui[k] = eyes.width_ui[k];
        }
        return 0;
    });
}

int bdq_peak_distortion(bdq_model *handle, double heights[3], double widths_ui[3])
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(heights && widths_ui, "no output buffer");
        bdq::Eyes eyes = bdq::peak_distortion(model);
        for (int k = 0; k < bdq::thresholds; ++k) {
            heights[k] = eyes.height_v[k];
            widths_ui[k] = eyes.width_ui[k];
        }
        return 0;
    });
}

int bdq_margin(bdq_model *handle, double ber, double noise_rms_v, double jitter_rms_s, double *margin_ui,
               double *height_v)
{
    return guarded(handle, [&](bdq::Model &model) {
        need_receiver(model);
        require(margin_ui && height_v, "no output buffer");
        bdq::Margin margin = bdq::statistical_margin(model, ber, noise_rms_v, jitter_rms_s);
        *margin_ui = margin.margin_ui;
        *height_v = margin.height_v;
        return 0;
    });
}

}
