"""Crossed corners inside the specification's ranges, for runs by hand outside sign-off."""

import dataclasses
from pathlib import Path

from .spice import Corner

CROSSINGS = {
    "xa": Corner("xa", "ss", 0.665, 0, 1.15, 1.15),
    "xb": Corner("xb", "ff", 0.665, 100, 0.85, 0.85),
    "xc": Corner("xc", "ss", 0.665, 100, 0.85, 0.85),
    "xd": Corner("xd", "ff", 0.735, 0, 1.15, 1.15),
}

TITLES = {
    "xa": "slow cold",
    "xb": "fast hot low supply",
    "xc": "slow transistors, fast passives",
    "xd": "fast transistors, slow passives",
}

SLOW = ("xa", "xc")
FAST = ("xb", "xd")
EVERY = tuple(CROSSINGS)


@dataclasses.dataclass(frozen=True)
class Check:
    """A figure's limit at the crossings where it holds. A limit set at the slow corner holds at xa and xc, one set
    at the fast corner at xb and xd, any other at all four. With magnitude the limit is on |figure| times scale,
    and with per_vdd the bounds are fractions of the crossing's supply."""

    label: str
    figure: str
    low: float | None = None
    high: float | None = None
    at: tuple = EVERY
    magnitude: bool = False
    scale: float = 1.0
    per_vdd: bool = False

    def value(self, figures):
        value = figures[self.figure] * self.scale
        return abs(value) if self.magnitude else value

    def bounds(self, crossing):
        factor = CROSSINGS[crossing].vdd if self.per_vdd else 1.0
        return (None if self.low is None else self.low * factor), (None if self.high is None else self.high * factor)

    def met(self, figures, crossing):
        low, high = self.bounds(crossing)
        value = self.value(figures)
        return (low is None or value >= low) and (high is None or value <= high)


@dataclasses.dataclass(frozen=True)
class Bench:
    """A block's shortest bench: how it is run (a deck through breakoutdq.deck, or a script), its checks and the
    figures that are only reported, as (label, figure)."""

    name: str
    block: str
    kind: str
    checks: tuple
    reported: tuple = ()


def _codes(names, high):
    return tuple(Check(f"{name} code", name, high=high) for name in names)


BENCHES = (
    Bench("tx_driver_dc", "tx_driver", "deck",
          _codes(["code50_pu", "code50_pd", "pu1_code", "pu2_code", "pu3_code", "pd0_code", "pd1_code", "pd2_code"], 63)
          + (Check("worst leg, small-signal over chord", "ratio_worst", high=1.10),
             Check("smallest resistor share", "share_min", low=0.667),
             Check("pad capacitance, driving (fF, pending)", "c_pad_ff", high=30)),
          (("pull-up 40 at vdd/2 (Ohm)", "r_pu40_half_ohm"), ("pull-down 40 at 0 (Ohm)", "r_pd40_zero_ohm"),
           ("pad capacitance, off (fF)", "c_pad_off_ff"))),
    Bench("tx_serialiser", "tx_retime, tx_mux4", "deck",
          (Check("bit errors", "bit_errors", high=0), Check("bits checked", "bits_checked", low=160),
           Check("jitter, peak to peak (ps)", "jitter_pp_ps", high=4, at=SLOW),
           Check("out rise (ps)", "out_rise_ps", high=25, at=SLOW), Check("out fall (ps)", "out_fall_ps", high=25, at=SLOW),
           Check("power of both blocks (uW)", "power_uw", high=1000),
           Check("power of the clock buffers (uW)", "clock_power_uw", high=2000)),
          (("duty error (ps)", "dcd_ps"), ("runt (mV)", "runt_mv"), ("latency (UI)", "latency_ui"),
           ("smallest setup (ps)", "setup_margin_ps"), ("smallest hold (ps)", "hold_margin_ps"))),
    Bench("clk_rx", "clk_rx", "deck",
          (Check("duty error, worst of nine (ps)", "duty_error_worst_ps", high=1.5, magnitude=True),
           Check("power (uW)", "power_uw", high=1000)),
          (("pad swing, differential peak (mV)", "pad_peak_mv"), ("delay, rising ck (ps)", "delay_ps"))),
    Bench("strobe_dly_codes", "strobe_dly", "strobe",
          (Check("largest step (ps)", "delay_step_ps", high=3, at=SLOW),
           Check("range, code 0 to 63 (ps)", "delay_range_ps", low=84, at=FAST),
           Check("monotonic", "monotonic", low=1),
           Check("worst duty error (ps)", "duty_error_ps", high=1),
           Check("runts and missing edges", "runts", high=0),
           Check("power at code 63 (uW)", "power_uw", high=1800)),
          (("smallest step (ps)", "step_min_ps"), ("delay at code 0 (ps)", "delay_min_ps"),
           ("first period after a step down, worst (ps)", "first_period_ps"))),
    Bench("clk_buf", "clk_buf", "deck",
          (Check("difference between the two sampling intervals (ps)", "spacing_error_ps", high=2, magnitude=True, scale=2),
           Check("skew, worst (ps)", "skew_ps", high=2, magnitude=True),
           Check("added duty error, worst (ps)", "duty_error_ps", high=1, magnitude=True),
           Check("power (uW)", "power_uw", high=800)),
          (("rise (ps)", "rise_ps"), ("fall (ps)", "fall_ps"), ("ck edge, 20-80 % (ps)", "ck_edge_ps"),
           ("delay, ck to ck_s (ps)", "delay_ps"))),
    Bench("slicer_switch", "slicer", "deck",
          (Check("input load, vdd/12 (fF)", "in_load_bottom_ff", high=1.5),
           Check("input load, 5 vdd/12 (fF)", "in_load_top_ff", high=1.5)),
          (("clock-to-sample delay, vdd/12 (ps)", "instant_bottom_ps"),
           ("clock-to-sample delay, 5 vdd/12 (ps)", "instant_top_ps"))),
    Bench("ref_ladder", "ref_ladder", "deck",
          (Check("largest step (mV)", "step_max_mv", high=6),),
          (("smallest step (mV)", "step_min_mv"), ("code 0 (mV)", "ref_code0_mv"), ("code 63 (mV)", "ref_code63_mv"),
           ("one tap against another (mV)", "tap_spread_mv"), ("static power (uW)", "power_uw"))),
    Bench("rx_deser", "rx_deser", "deck",
          (Check("bit errors", "bit_errors", high=0), Check("bits compared", "bits_compared", low=132)),
          (("setup, odd flop (ps)", "setup_margin_odd_ps"), ("hold, d1_sample (ps)", "hold_margin_d1_sample_ps"),
           ("setup, d3_master (ps)", "setup_margin_d3_master_ps"), ("hold, d3_master (ps)", "hold_margin_d3_master_ps"),
           ("power, PRBS7 (uW)", "power_uw"))),
    Bench("clk_div", "clk_div", "deck",
          (Check("slips", "slips", high=0),),
          (("ck3 delay, mean (ps)", "ck3_delay_ps"), ("ck3 delay, worst (ps)", "ck3_delay_max_ps"),
           ("ck1p5 delay, mean (ps)", "ck1p5_delay_ps"), ("ck1p5 delay, worst (ps)", "ck1p5_delay_max_ps"),
           ("power of one divider (uW)", "power_uw"))),
    Bench("zq_block", "zq", "zq",
          _codes(["c1", "c2", "c3", "d1", "d2"], 255)
          + (Check("pad at pull-up 255, over vdd", "pad_top_v", low=0.5, per_vdd=True),
             Check("open pad decisions reading 1", "open_reads_high", low=3),
             Check("shorted pad decisions reading 1", "short_reads_high", high=0),
             Check("misses of the bench's own checks", "misses", high=0)),
          (("memory, vdd/3 tap (mV)", "memory_mv"), ("decision time at the turn, worst tap (ps)", "decision_ps"),
           ("open pad time constant (ns)", "open_leak_ns"))),
)


def hashed_files():
    """What the crossed sweep's runs read: every cell, the block decks and the scripts that write or run them."""
    root = Path(__file__).resolve().parent.parent
    files = [path for path in (root / "cells").rglob("*") if path.is_file()]
    files += [path for path in (root / "benches" / "blocks").iterdir() if path.is_file()]
    files += [root / "breakoutdq" / f"{name}.py" for name in ("zq_block", "lane", "zq", "spice", "kit", "deck", "crossed")]
    return files
