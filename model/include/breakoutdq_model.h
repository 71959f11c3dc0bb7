/* breakoutdq lane model: C interface */
#ifndef BREAKOUTDQ_MODEL_H
#define BREAKOUTDQ_MODEL_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct bdq_model bdq_model;

/* life cycle */
bdq_model *bdq_open(const char *json_path);
const char *bdq_error(void);
void bdq_close(bdq_model *model);

/* transmitter */
int bdq_set_tx_codes(bdq_model *model, const int pu[4], const int pd[4]);
int bdq_waveform(bdq_model *model, const int *symbols, int count, double *out, int out_length);

/* ZQ front end */
int bdq_zq_compare(bdq_model *model, int pu_a, int pd_a, int pu_b, int pd_b, int in_sel, int ref_sel, int trim);
int bdq_zq_cal(bdq_model *model, int ref_sel, int trim);
int bdq_zq_set_fault(bdq_model *model, int fault);
int bdq_zq_set_offset(bdq_model *model, double volts);

/* receiver
   bdq_rx_run decides each symbol once L = bdq_rx_latency() more symbols have been sent, so call i's decision k
   is on stream symbol (sent before the call) + k - L. L covers the latest sampling instant the file allows
   (clock arrival, whole strobe range, clock-to-sample, half the aperture, 1 UI of phase knob, 1/2 UI of
   jitter), rounded up to even, and is 10 on the analytic tt file. Symbols before the stream read as its first
   level. */
int bdq_slicer_cal(bdq_model *model, int slicer, int trim);
int bdq_rx_set(bdq_model *model, int strobe, const int refs[3], const int trims[6]);
int bdq_rx_run(bdq_model *model, const int *symbols, int count, unsigned char *thermo);
int bdq_rx_latency(bdq_model *model);
int bdq_advance(bdq_model *model, double seconds);

/* test knobs */
int bdq_set_phase(bdq_model *model, double seconds);
int bdq_set_level_scale(bdq_model *model, double scale);
int bdq_set_threshold_shift(bdq_model *model, double volts);
int bdq_set_noise(bdq_model *model, double noise_rms_v, double jitter_rms_s, unsigned seed);

/* figures */
int bdq_eye(bdq_model *model, const int *symbols, int count, double heights[3], double widths_ui[3]);
int bdq_peak_distortion(bdq_model *model, double heights[3], double widths_ui[3]);
int bdq_margin(bdq_model *model, double ber, double noise_rms_v, double jitter_rms_s, double *margin_ui,
               double *height_v);

#ifdef __cplusplus
}
#endif

#endif
