"""The lane model around pin 0 of dq_top: register bus, ZQ front end and receiver loops."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from breakoutdq.model import Model
from breakoutdq.prbs import prbs7, to_symbols

# Registers
CONTROL, STATUS, PIN_ENABLE, HOLD, ZQ_CONFIG, ZQ_STATUS, MEASURE, VREF_SETTLE, TIMEOUTS, CLEAR = range(10)
REFS, TRIMS_LOW, TRIMS_HIGH, STROBE, CHECK = 4, 5, 6, 7, 8

TX_IDLE, TX_DATA, TX_PRBS, TX_LEVEL = range(4)

STAGES = ["idle", "reset", "zq", "offset", "joint", "vref", "strobe", "check", "done"]
ERRORS = ["none", "timeout", "zq_trim", "zq_rail", "zq_dither_rail", "zq_window", "zq_count", "offset_range",
          "no_eye", "no_lock", "vref_window", "strobe_window", "check"]
ZQ_ERRORS = {"zq_trim", "zq_rail", "zq_dither_rail", "zq_window", "zq_count"}

CLOCK_PS = 1336
ROOT = Path(__file__).resolve().parents[2]
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def pin_register(pin, offset):
    return 0x100 + 16 * pin + offset


def signed_trim(code):
    magnitude = code & 31
    return -magnitude if code & 32 else magnitude


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def fields(word, count, width):
    return [(word >> (width * index)) & ((1 << width) - 1) for index in range(count)]


def params_path():
    return Path(os.environ.get("BDQ_PARAMS", DEFAULT_PARAMS))


class Lane:
    """Pin 0 of the logic on the lane model: its TX symbols go through the model into its own slicers."""

    def __init__(self, dut, params=None):
        self.dut = dut
        self.params_file = Path(params) if params else params_path()
        self.params = json.loads(self.params_file.read_text())
        self.model = Model(self.params_file)
        self.slip_at = None
        self.strobe_changes = 0
        self.slips = 0
        self.trace = []
        self.zq_calls = 0
        self.rx_cycles = 0
        self.tasks = []

    # Start-up

    def ui_codes(self):
        """Strobe codes in one UI, from the strobe line's delays."""
        delays = np.asarray(self.params["clock"]["strobe_delay_s"])
        target = delays[0] + self.params["ui_s"]
        if delays[-1] < target:
            slope = (delays[-1] - delays[0]) / (len(delays) - 1)
            return int(round(self.params["ui_s"] / slope))
        return int(np.searchsorted(delays, target))

    def settle_cycles(self):
        """Five of the slowest ladder tap's time constants, in word clock cycles."""
        tau = max(self.params["ladder"]["tau_s"])
        return int(np.ceil(5 * tau / (CLOCK_PS * 1e-12)))

    async def start(self, zq_only=False):
        """Reset and the pin's set-up. With zq_only no pin is enabled, so the training runs ZQ alone, and the
        model needs no receiver."""
        loops = (self._zq, self._monitor) if zq_only else (self._receiver, self._zq, self._monitor)
        self.tasks = [cocotb.start_soon(loop()) for loop in loops]
        if zq_only:
            self.dut.rx_q.value = 0
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.clk, 8)
        self.dut.rst_n.value = 1
        await ClockCycles(self.dut.clk, 8)
        if zq_only:
            await self.write(PIN_ENABLE, 0)
            return
        await self.write(PIN_ENABLE, 0x0001)
        measure = await self.read(MEASURE)
        await self.write(MEASURE, (measure & ~(0x7F << 24)) | (self.ui_codes() << 24))
        await self.write(VREF_SETTLE, self.settle_cycles())

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        self.model.close()

    # Register bus

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.bus_address.value = address
        dut.bus_write_data.value = data
        dut.bus_write.value = 1
        await FallingEdge(dut.clk)
        dut.bus_write.value = 0
        return int(dut.bus_refused.value)

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.bus_address.value = address
        dut.bus_read.value = 1
        await FallingEdge(dut.clk)
        dut.bus_read.value = 0
        return int(dut.bus_read_data.value)

    async def codes(self, pin=0):
        pu, pd = [], []
        for level in range(4):
            word = await self.read(pin_register(pin, level))
            pu.append(word & 63)
            pd.append((word >> 8) & 63)
        return pu, pd

    async def rx_codes(self, pin=0):
        refs = fields(await self.read(pin_register(pin, REFS)), 3, 8)
        trims = fields(await self.read(pin_register(pin, TRIMS_LOW)), 3, 8)
        trims += fields(await self.read(pin_register(pin, TRIMS_HIGH)), 3, 8)
        strobe = await self.read(pin_register(pin, STROBE))
        return {"refs": [r & 63 for r in refs], "trims": [signed_trim(t & 63) for t in trims],
                "strobe": (strobe >> 8) & 63}

    # Training

    async def train(self, control=0, limit_cycles=400_000):
        """Starts the sequence and waits for its end; returns the status fields."""
        self.trace = []
        await self.write(CONTROL, control | 1)
        await ClockCycles(self.dut.clk, 4)
        waited = 0
        while True:
            status = int(self.dut.train_status.value)
            if not status & (1 << 12):
                break
            if waited >= limit_cycles:
                raise TimeoutError(f"training still busy after {waited} cycles, status {self.status(status)}")
            await ClockCycles(self.dut.clk, 256)
            waited += 256
            if waited % 32768 == 0:
                self.dut._log.info(f"training at {self.status(status)} after {waited} cycles")
        return self.status(status)

    @staticmethod
    def status(word):
        return {"stage": STAGES[word & 15] if (word & 15) < len(STAGES) else str(word & 15),
                "error": ERRORS[(word >> 4) & 15] if ((word >> 4) & 15) < len(ERRORS) else str((word >> 4) & 15),
                "pin": (word >> 8) & 15, "busy": (word >> 12) & 1, "done": (word >> 13) & 1}

    # Loops

    async def _monitor(self):
        dut = self.dut
        while True:
            value = dut.train_status.value
            if value.is_resolvable:
                self.trace.append({"cycle": self.cycle(), **self.status(int(value) & 0x3FFF)})
            await dut.train_status.value_change

    @staticmethod
    def cycle():
        return int(get_sim_time("ps") // CLOCK_PS)

    async def _zq(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_busy)
            while int(dut.zq_busy.value):
                await FallingEdge(dut.clk)
                trim = signed_trim(int(dut.zq_trim.value))
                ref_sel = int(dut.zq_ref_sel.value)
                if int(dut.zq_cal.value):
                    decision = self.model.zq_cal(ref_sel, trim)
                else:
                    decision = self.model.zq_compare(int(dut.zq_pu_a.value), int(dut.zq_pd_a.value),
                                                     int(dut.zq_pu_b.value), int(dut.zq_pd_b.value),
                                                     int(dut.zq_in_sel.value), ref_sel, trim)
                self.zq_calls += 1
                dut.zq_cmp.value = decision

    async def _receiver(self):
        dut = self.dut
        pending, pending_bits = 0, 0
        tx_codes = rx_codes = None
        strobe, trims, refs, calibrating, quiet = 0, [0] * 6, [0] * 3, False, True
        while True:
            # rx_q changes on the falling edge, as rx_deser's outputs do, clear of the checker's rising edge
            await FallingEdge(dut.rx_clock)
            self.rx_cycles += 1
            msb, lsb = int(dut.pin_msb.value), int(dut.pin_lsb.value)
            symbols = [2 * ((msb >> i) & 1) + ((lsb >> i) & 1) for i in range(8)]

            # The codes are read every fourth cycle; every engine waits longer than that after a change.
            if self.rx_cycles % 4 == 1:
                codes = (int(dut.pin_pu.value), int(dut.pin_pd.value))
                if codes != tx_codes:
                    tx_codes = codes
                    pu, pd = fields(codes[0], 4, 6), fields(codes[1], 4, 6)
                    # a pin at high impedance keeps the fitted codes
                    if all(pu[level] or pd[level] for level in range(4)):
                        self.model.set_tx_codes(pu, pd)
                trims = [signed_trim(code) for code in fields(int(dut.pin_trims.value), 6, 6)]
                refs = fields(int(dut.pin_refs.value), 3, 6)
                calibrating = bool(int(dut.pin_cal.value))
                quiet = bool(int(dut.zq_busy.value))
                new_strobe = gray_to_binary(int(dut.pin_strobe.value))
                if new_strobe != strobe:
                    strobe = new_strobe
                    self.strobe_changes += 1
                    if self.slip_at is not None and self.strobe_changes == self.slip_at:
                        # a divider slip: the word boundary moves by two symbols
                        pending_bits += 6
                        self.slips += 1

            if quiet:
                fresh = 0
            elif calibrating:
                fresh = sum(self.model.slicer_cal(3 * (i % 2) + k, trims[3 * (i % 2) + k]) << (3 * i + k)
                            for i in range(8) for k in range(3))
            else:
                if (strobe, refs, trims) != rx_codes:
                    rx_codes = (strobe, refs, trims)
                    self.model.rx_set(strobe, refs, trims)
                fresh = self.model.rx_word(symbols)
            pending |= fresh << pending_bits
            dut.rx_q.value = pending & 0xFFFFFF
            pending >>= 24


# Golden figures straight from the model, for comparison with what the logic found

def golden_zq(params_file):
    """The four-level sequence walked in Python on a fresh model with no offset: the codes the logic should find
    within one step."""
    model = Model(params_file)

    def switch_points(compare, rising, upper=False):
        up = next((c for c in range(256) if compare(c) == (1 if rising else 0)), None)
        down = next((c for c in range(255, -1, -1) if compare(c) == (0 if rising else 1)), None)
        if up is None or down is None:
            raise RuntimeError("golden ZQ: a search found no switch")
        return 2 * up if upper else up + down

    # pull-ups keep the first code that reaches the level, pull-downs the dither's middle
    pu_sum, pd_sum = {}, {}
    for k in (3, 2, 1):
        pu_sum[k] = switch_points(lambda c: model.zq_compare(c, 0, 0, 0, 0, k - 1, 0), rising=True, upper=True)
    for k in (2, 1):
        hold = (pu_sum[k] + 1) // 2
        pd_sum[k] = switch_points(lambda c: model.zq_compare(0, 0, hold, c, 1, k - 1, 0), rising=False)
    pu = [0, round(5 * pu_sum[1] / 24), round(pu_sum[2] / 6), round(pu_sum[3] / 8)]
    pd = [round(pd_sum[1] / 8), round(pd_sum[1] / 12), round(pd_sum[2] / 24), 0]
    for k in (2, 1):
        low = next((c for c in range(64) if model.zq_compare(4 * pu[k], 4 * c, 0, 0, 0, k - 1, 0) == 0), 64)
        pd[k] = max(low - 1, 0)
    model.close()
    return pu, pd


def golden_windows(params_file, pu, pd, refs, trims, phase_s=0.0, scale=1.0, shift_v=0.0):
    """Passing strobe codes of every slicer at these thresholds, from the decisions on 254 PRBS7 symbols after 64
    of settling at each code. The model's decisions come out its latency behind the symbols sent, and a late
    strobe decides on a later symbol than the one it is named for, so a code passes when the decisions match the
    symbols at any offset from -2 to 3."""
    model = Model(params_file)
    model.set_tx_codes(pu, pd)
    model.set_phase(phase_s)
    model.set_level_scale(scale)
    model.set_threshold_shift(shift_v)
    tau = max(json.loads(Path(params_file).read_text())["ladder"]["tau_s"])
    symbols = to_symbols(prbs7(2 * (64 + 254)))
    expected = np.stack([symbols > k for k in range(3)], axis=1).astype(np.uint8)
    passing = []
    latency = model.latency
    for strobe in range(64):
        model.rx_set(strobe, refs, trims)
        model.advance(10 * tau)
        thermo = model.rx_run(symbols)[latency:]
        count = len(symbols) - latency
        passing.append(any(np.array_equal(thermo[64:count - 3], expected[64 + offset:count - 3 + offset])
                           for offset in range(-2, 4)))
    model.close()
    return passing
