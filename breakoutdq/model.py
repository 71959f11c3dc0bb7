"""ctypes wrapper of the C++ lane model (build/model/libbreakoutdq_model.so, built by `make model`)."""

import ctypes
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "model" / "libbreakoutdq_model.so"
AMI_LIBRARIES = {side: ROOT / "build" / "model" / f"libbreakoutdq_ami_{side}.so" for side in ("tx", "rx")}

_int_p = ctypes.POINTER(ctypes.c_int)
_double_p = ctypes.POINTER(ctypes.c_double)
_uchar_p = ctypes.POINTER(ctypes.c_ubyte)

_SIGNATURES = {
    "bdq_open": (ctypes.c_void_p, [ctypes.c_char_p]),
    "bdq_error": (ctypes.c_char_p, []),
    "bdq_close": (None, [ctypes.c_void_p]),
    "bdq_set_tx_codes": (ctypes.c_int, [ctypes.c_void_p, _int_p, _int_p]),
    "bdq_waveform": (ctypes.c_int, [ctypes.c_void_p, _int_p, ctypes.c_int, _double_p, ctypes.c_int]),
    "bdq_zq_compare": (ctypes.c_int, [ctypes.c_void_p] + [ctypes.c_int] * 7),
    "bdq_zq_cal": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]),
    "bdq_zq_set_fault": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int]),
    "bdq_zq_set_offset": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
    "bdq_slicer_cal": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]),
    "bdq_rx_set": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_int, _int_p, _int_p]),
    "bdq_rx_run": (ctypes.c_int, [ctypes.c_void_p, _int_p, ctypes.c_int, _uchar_p]),
    "bdq_rx_latency": (ctypes.c_int, [ctypes.c_void_p]),
    "bdq_advance": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
    "bdq_set_phase": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
    "bdq_set_level_scale": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
    "bdq_set_threshold_shift": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double]),
    "bdq_set_noise": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double, ctypes.c_double, ctypes.c_uint]),
    "bdq_eye": (ctypes.c_int, [ctypes.c_void_p, _int_p, ctypes.c_int, _double_p, _double_p]),
    "bdq_peak_distortion": (ctypes.c_int, [ctypes.c_void_p, _double_p, _double_p]),
    "bdq_margin": (ctypes.c_int, [ctypes.c_void_p, ctypes.c_double, ctypes.c_double, ctypes.c_double, _double_p, _double_p]),
}

_library = None


class ModelError(RuntimeError):
    pass


def load(path=None):
    """The shared library, loaded once. A missing library is an error, never a skip."""
    global _library
    if _library is None or path is not None:
        path = Path(path) if path is not None else LIBRARY
        if not path.exists():
            raise ModelError(f"{path} is missing; run `make model`")
        library = ctypes.CDLL(str(path))
        for name, (result, arguments) in _SIGNATURES.items():
            function = getattr(library, name)
            function.restype = result
            function.argtypes = arguments
        _library = library
    return _library


def _ints(values, name, length=None):
    given = np.asarray(values)
    if given.ndim != 1 or (length is not None and given.size != length):
        raise ValueError(f"{name}: expected {length or 'a 1-D array of'} integers, got shape {given.shape}")
    if given.dtype.kind not in "biu" and not np.all(np.mod(given, 1) == 0):
        raise ValueError(f"{name}: expected integers, got {given.dtype}")
    return np.ascontiguousarray(given, dtype=np.intc)


def _pointer(array, kind):
    return array.ctypes.data_as(kind)


class Model:
    """One lane model at one corner, opened from its parameter file."""

    def __init__(self, json_path):
        self.library = load()
        self.handle = None
        self.open(json_path)

    def open(self, json_path):
        self.close()
        handle = self.library.bdq_open(str(json_path).encode())
        if not handle:
            raise ModelError(self.library.bdq_error().decode())
        self.handle = handle
        return self

    def close(self):
        if self.handle:
            self.library.bdq_close(self.handle)
            self.handle = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __del__(self):
        try:
            self.close()
        except Exception:
            pass

    def _call(self, name, *arguments):
        if not self.handle:
            raise ModelError("the model is closed")
        result = getattr(self.library, name)(self.handle, *arguments)
        if result < 0:
            raise ModelError(f"{name}: {self.library.bdq_error().decode()}")
        return result

    # transmitter

    def set_tx_codes(self, pu, pd):
        pu, pd = _ints(pu, "pu", 4), _ints(pd, "pd", 4)
        self._call("bdq_set_tx_codes", _pointer(pu, _int_p), _pointer(pd, _int_p))

    def waveform(self, symbols, samples):
        """The slicer-input voltage every dt_s from the boundary of symbol 0."""
        symbols = _ints(symbols, "symbols")
        out = np.zeros(int(samples))
        self._call("bdq_waveform", _pointer(symbols, _int_p), symbols.size, _pointer(out, _double_p), out.size)
        return out

    # ZQ

    def zq_compare(self, pu_a, pd_a, pu_b, pd_b, in_sel, ref_sel, trim):
        return self._call("bdq_zq_compare", pu_a, pd_a, pu_b, pd_b, in_sel, ref_sel, trim)

    def zq_cal(self, ref_sel, trim):
        return self._call("bdq_zq_cal", ref_sel, trim)

    def zq_set_fault(self, fault):
        self._call("bdq_zq_set_fault", fault)

    def zq_set_offset(self, volts):
        self._call("bdq_zq_set_offset", volts)

    # receiver

    def slicer_cal(self, slicer, trim):
        return self._call("bdq_slicer_cal", slicer, trim)

    def rx_set(self, strobe, refs, trims):
        refs, trims = _ints(refs, "refs", 3), _ints(trims, "trims", 6)
        self._call("bdq_rx_set", strobe, _pointer(refs, _int_p), _pointer(trims, _int_p))

    @property
    def latency(self):
        """Symbols between one being sent and its decision coming out of rx_run."""
        return self._call("bdq_rx_latency")

    def rx_run(self, symbols):
        """Decisions on as many symbols as are sent, shape (n, 3), each ``latency`` symbols behind the symbols
        sent: [i, k] is threshold k on stream symbol (sent count + i - latency)."""
        symbols = _ints(symbols, "symbols")
        thermo = np.zeros(3 * symbols.size, dtype=np.ubyte)
        self._call("bdq_rx_run", _pointer(symbols, _int_p), symbols.size, _pointer(thermo, _uchar_p))
        return thermo.reshape(-1, 3)

    def rx_word(self, symbols):
        """rx_run on a short list of symbols, its decisions packed as an integer with bit 3 i + k for [i, k]."""
        count = len(symbols)
        sent = (ctypes.c_int * count)(*symbols)
        thermo = (ctypes.c_ubyte * (3 * count))()
        self._call("bdq_rx_run", sent, count, thermo)
        return sum(bit << index for index, bit in enumerate(thermo))

    def advance(self, seconds):
        self._call("bdq_advance", seconds)

    # knobs

    def set_phase(self, seconds):
        self._call("bdq_set_phase", seconds)

    def set_level_scale(self, scale):
        self._call("bdq_set_level_scale", scale)

    def set_threshold_shift(self, volts):
        self._call("bdq_set_threshold_shift", volts)

    def set_noise(self, noise_rms_v, jitter_rms_s, seed):
        self._call("bdq_set_noise", noise_rms_v, jitter_rms_s, seed)

    # figures

    def eye(self, symbols):
        """Heights (V) and widths (UI) of the three eyes of the slicer-input waveform on these symbols."""
        symbols = _ints(symbols, "symbols")
        heights, widths = np.zeros(3), np.zeros(3)
        self._call("bdq_eye", _pointer(symbols, _int_p), symbols.size, _pointer(heights, _double_p),
                   _pointer(widths, _double_p))
        return heights, widths

    def peak_distortion(self):
        heights, widths = np.zeros(3), np.zeros(3)
        self._call("bdq_peak_distortion", _pointer(heights, _double_p), _pointer(widths, _double_p))
        return heights, widths

    def margin(self, ber, noise_rms_v, jitter_rms_s):
        """Width (UI) and height (V) of the worst eye's contour at the error rate, an estimate."""
        margin, height = ctypes.c_double(), ctypes.c_double()
        self._call("bdq_margin", ber, noise_rms_v, jitter_rms_s, ctypes.byref(margin), ctypes.byref(height))
        return margin.value, height.value


def main():
    import argparse
    import time

    from . import prbs

    parser = argparse.ArgumentParser(description="Figures of the lane model on one parameter file.")
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--ber", type=float, default=1e-12)
    parser.add_argument("--noise", type=float, default=1.5e-3, help="rms noise at the slicer input, V")
    parser.add_argument("--jitter", type=float, default=1e-12, help="rms jitter of the sampling instant, s")
    args = parser.parse_args()

    start = time.process_time()
    with Model(args.params) as model:
        symbols = prbs.to_symbols(prbs.prbs7(2 * prbs.PERIOD))
        heights, widths = model.eye(symbols)
        print(f"prbs7_eye_height_mv = {1e3 * heights.min():.2f}  ({', '.join(f'{1e3 * h:.2f}' for h in heights)})")
        print(f"prbs7_eye_width_ui = {widths.min():.3f}  ({', '.join(f'{w:.3f}' for w in widths)})")
        heights, widths = model.peak_distortion()
        print(f"peak_distortion_height_mv = {1e3 * heights.min():.2f}  ({', '.join(f'{1e3 * h:.2f}' for h in heights)})")
        print(f"peak_distortion_width_ui = {widths.min():.3f}  ({', '.join(f'{w:.3f}' for w in widths)})")
        margin, height = model.margin(args.ber, args.noise, args.jitter)
        print(f"timing_margin_ui = {margin:.3f}  (estimate at {args.ber:g}, {1e3 * args.noise:g} mV rms noise, "
              f"{1e12 * args.jitter:g} ps rms jitter)")
        print(f"statistical_height_mv = {1e3 * height:.2f}")
    print(f"model_cpu_s = {time.process_time() - start:.2f}")


if __name__ == "__main__":
    main()
