"""Cases of the pin logic on the lane model (pin 0 of dq_top on Verilator, the reset case in Icarus)."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

from harness import (CLEAR, CONTROL, HOLD, PIN_ENABLE, STATUS, TX_LEVEL, TX_PRBS, ZQ_CONFIG, ZQ_ERRORS, ZQ_STATUS,
                     Lane, fields, golden_windows, golden_zq, params_path, pin_register, signed_trim)

RESULTS = Path(os.environ.get("BDQ_RESULTS", "build/rtl"))
VREF_DOWN = 1 << 8
TRAINED_STROBE_TOLERANCE = 2
ZQ_TRIM_BOUND_V = 0.002
UNTRIMMED_OFFSET_V = 0.034  # three sigma of a pair of 8 mV input devices
FITTED_PU = [0, 16, 31, 43]
FITTED_PD = [40, 30, 17, 0]
OPEN_PAD_REST_V = 0.639  # transistor zq block at tt, above every reference tap

OUTPUTS = ["bus_read_data", "bus_refused", "train_status", "tx_msb", "tx_lsb", "rx_bits", "pu", "pd", "refs",
           "trims", "strobe", "cal", "zq_pu_a", "zq_pd_a", "zq_pu_b", "zq_pd_b", "zq_in_sel", "zq_ref_sel", "zq_cal",
           "zq_trim"]


def record(name, figures):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(figures, indent=1))


def pick_centre(passing, ui_codes):
    """Centre of the widest passing window, a window cut by an end taking its missing edge one UI away."""
    runs, start = [], None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        if not ok and start is not None:
            runs.append((start, code - 1))
            start = None
    if not runs:
        return None
    best = None
    for index, (left, right) in enumerate(runs):
        if left == 0 and index + 1 < len(runs):
            left = runs[index + 1][0] - ui_codes
        if right == 63 and index > 0:
            right = runs[index - 1][1] + ui_codes
        width, middle = right - left + 1, (left + right) // 2
        inside = 0 <= middle <= 63
        if best is None or (inside and not best[2]) or (inside == best[2] and width > best[0] + 2):
            best = (width, middle, inside)
    return min(max(best[1], 0), 63)


async def trained_case(dut, name, scale=1.0, shift_v=0.0, phase_s=0.0, slip_at=None):
    """Whole training on the model with a knob set; the check must be clean and the strobe near the model's own
    centre."""
    lane = Lane(dut)
    lane.model.set_level_scale(scale)
    lane.model.set_threshold_shift(shift_v)
    lane.model.set_phase(phase_s)
    lane.slip_at = slip_at
    try:
        await lane.start()
        status = await lane.train()
        rx = await lane.rx_codes()
        pu, pd = await lane.codes()
        check = await lane.read(pin_register(0, 8))
        engine = dut.dut.strobe_engine
        windows = [(int(engine.run_start[r].value), int(engine.run_end[r].value))
                   for r in range(int(engine.runs.value))]
    finally:
        lane.stop()
    misses = []
    if not status["done"] or status["error"] != "none":
        misses.append(f"training ended in {status}")
    if check & 0xFFF or not check >> 12 & 1:
        misses.append(f"check: {check & 0xFFF} errors, locked {check >> 12 & 1}")
    golden = None
    if not misses:
        passing = golden_windows(lane.params_file, pu, pd, rx["refs"], rx["trims"], phase_s, scale, shift_v)
        ui_codes = lane.ui_codes()
        golden = pick_centre(passing, ui_codes)
        # the same sampling phase one UI away is as good
        apart = None if golden is None else min(abs(rx["strobe"] - golden), abs(abs(rx["strobe"] - golden) - ui_codes))
        if apart is None or apart > TRAINED_STROBE_TOLERANCE:
            misses.append(f"strobe {rx['strobe']} against the model's centre {golden} ({ui_codes} codes a UI)")
    if slip_at is not None and lane.slips != 1:
        misses.append(f"{lane.slips} slips made, 1 planned")
    record(name, {"status": status, "codes": {"pu": pu, "pd": pd, **rx}, "golden_strobe": golden, "windows": windows,
                  "check_errors": check & 0xFFF, "cycles": lane.cycle(), "slips": lane.slips, "misses": misses,
                  "trace": lane.trace})
    assert not misses, "; ".join(misses)
    return rx


@cocotb.test()
async def reset_unknown(dut):
    """Every output of dq_top known in reset and after it, with every code at its reset value."""
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 16)

    def unknown():
        return {name: sum(ch in "xXzZ" for ch in str(getattr(dut, name).value)) for name in OUTPUTS}

    during = unknown()
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 64)
    after = unknown()
    total = sum(during.values()) + sum(after.values())
    pu, pd = int(dut.pu.value), int(dut.pd.value)
    record("reset_unknown", {"simulator": cocotb.SIM_NAME, "unknown_bits": total, "during": during, "after": after,
                             "pu": pu, "pd": pd})
    assert total == 0, f"{total} unknown output bits: {during} {after}"
    assert pu == 0 and pd == 0, "driver codes must reset to high impedance"


@cocotb.test()
async def zq_start_codes_and_offsets(dut):
    """ZQ from five start codes with the comparator offset at +-2 mV and at +-34 mV before trim."""
    lane = Lane(dut)
    await lane.start()
    await lane.write(PIN_ENABLE, 0)
    golden_pu, golden_pd = golden_zq(lane.params_file)
    zq = lane.params["zq"]
    runs = []
    for offset in (ZQ_TRIM_BOUND_V, -ZQ_TRIM_BOUND_V, UNTRIMMED_OFFSET_V, -UNTRIMMED_OFFSET_V):
        lane.model.zq_set_offset(offset)
        for start in (8, 72, 128, 184, 248):
            config = await lane.read(ZQ_CONFIG)
            await lane.write(ZQ_CONFIG, (config & ~0xFF) | start)
            status = await lane.train()
            pu, pd = await lane.codes()
            trims = [signed_trim(t) for t in fields(await lane.read(ZQ_STATUS), 3, 8)]
            residual = [offset + zq["trim_sign"] * t * zq["trim_step_v"] for t in trims]
            misses = []
            if not status["done"]:
                misses.append(f"{status}")
            else:
                off = [abs(a - b) for a, b in zip(pu + pd, golden_pu + golden_pd)]
                if max(off) > 1:
                    misses.append(f"pu {pu} pd {pd} against {golden_pu} {golden_pd}")
                if max(abs(r) for r in residual) > ZQ_TRIM_BOUND_V + 1e-9:
                    misses.append(f"residual offsets {residual}")
            # the bench lists misses by this name
            runs.append({"run": f"offset_{offset * 1e3:+.0f}mV_start_{start}", "offset_v": offset, "start": start,
                         "status": status, "pu": pu, "pd": pd, "trims": trims, "residual_v": residual,
                         "misses": misses})
    misses = [f"{run['run']}: {'; '.join(run['misses'])}" for run in runs if run["misses"]]
    record("zq_start_codes_and_offsets", {"golden": {"pu": golden_pu, "pd": golden_pd}, "runs": runs,
                                           "misses": misses})
    assert not misses, "; ".join(misses)


async def zq_fault_case(dut, name, fault, params=None):
    lane = Lane(dut, params)
    await lane.start()
    await lane.write(PIN_ENABLE, 0)
    for level in range(4):
        assert not await lane.write(pin_register(0, level), FITTED_PU[level] | FITTED_PD[level] << 8)
    lane.model.zq_set_fault(fault)
    status = await lane.train()
    pu, pd = await lane.codes()
    rest = lane.params["zq"].get("open_rest_v", 0.0)
    record(name, {"status": status, "pu": pu, "pd": pd, "open_rest_v": rest, "trace": lane.trace})
    assert status["error"] in ZQ_ERRORS and status["stage"] == "zq", f"calibration ended in {status}"
    assert (pu, pd) == (FITTED_PU, FITTED_PD), f"codes moved to {pu} {pd}"


@cocotb.test()
async def zq_shorted_pad(dut):
    """ZQ pad shorted to VSS: error, codes kept."""
    await zq_fault_case(dut, "zq_shorted_pad", 1)


@cocotb.test()
async def zq_open_pad_holding(dut):
    """ZQ pad open, holding its charge: error, codes kept."""
    await zq_fault_case(dut, "zq_open_pad_holding", 2)


@cocotb.test()
async def zq_open_pad_decaying(dut):
    """ZQ pad open and decaying to VSS: error, codes kept."""
    await zq_fault_case(dut, "zq_open_pad_decaying", 3)


@cocotb.test()
async def zq_open_pad_decaying_to_rest(dut):
    """ZQ pad open and decaying to the transistor pad's rest voltage: error, codes kept."""
    params = json.loads(params_path().read_text())
    params["zq"]["open_rest_v"] = OPEN_PAD_REST_V
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / "open_rest_params.json"
    path.write_text(json.dumps(params))
    await zq_fault_case(dut, "zq_open_pad_decaying_to_rest", 3, path)


@cocotb.test()
async def illegal_codes(dut):
    """Driver writes that must be refused: shoot-through, a level in use, PU0 or PD3 nonzero."""
    lane = Lane(dut)
    await lane.start()
    misses = []
    for pin in (0, 15):
        pu, pd = await lane.codes(pin)
        if pu != [0] * 4 or pd != [0] * 4:
            misses.append(f"pin {pin} reset codes {pu} {pd}")

    async def attempt(label, level, pu, pd, refused):
        before = await lane.codes()
        got = await lane.write(pin_register(0, level), pu | pd << 8)
        after = await lane.codes()
        changed = after != before
        if got != refused or changed == refused:
            misses.append(f"{label}: refused {got}, codes {before} -> {after}")

    await attempt("legal level 1", 1, 16, 30, 0)
    await attempt("shoot-through", 2, 40, 30, 1)
    await attempt("PU0 nonzero", 0, 1, 40, 1)
    await attempt("PD3 nonzero", 3, 43, 1, 1)
    await lane.write(CONTROL, TX_LEVEL << 1 | 1 << 5)
    await attempt("level in use (static level 1)", 1, 17, 29, 1)
    await lane.write(CONTROL, TX_PRBS << 1)
    await attempt("level in use (PRBS)", 2, 31, 17, 1)
    await lane.write(CONTROL, 0)
    await attempt("legal level 2 once idle", 2, 31, 17, 0)
    flagged = await lane.read(STATUS) >> 16 & 1
    await lane.write(CLEAR, 1)
    cleared = await lane.read(STATUS) >> 16 & 1
    if flagged != 1 or cleared != 0:
        misses.append(f"refusal flag {flagged}, after clear {cleared}")
    record("illegal_codes", {"misses": misses})
    assert not misses, "; ".join(misses)


@cocotb.test()
async def train_nominal(dut):
    """Whole training on the model as fitted."""
    await trained_case(dut, "train_nominal")


@cocotb.test()
async def levels_scaled_up(dut):
    """Received levels scaled by +8 %."""
    await trained_case(dut, "levels_scaled_up", scale=1.08)


@cocotb.test()
async def levels_scaled_down(dut):
    """Received levels scaled by -8 %."""
    await trained_case(dut, "levels_scaled_down", scale=0.92)


@cocotb.test()
async def threshold_shift_up(dut):
    """Every received level shifted by +30 mV."""
    await trained_case(dut, "threshold_shift_up", shift_v=0.030)


@cocotb.test()
async def threshold_shift_down(dut):
    """Every received level shifted by -30 mV."""
    await trained_case(dut, "threshold_shift_down", shift_v=-0.030)


@cocotb.test()
async def phase_sweep(dut):
    """Clock-to-data phase stepped across one UI (phase 0 is train_nominal), so the eye crosses both ends of the
    strobe range and, at half a UI, is cut in two by them."""
    ui = 1 / 12e9
    misses = []
    # the bench runs the steps in separate processes
    steps = [int(step) for step in os.environ.get("BDQ_PHASE_STEPS", "2,4,5,6").split(",")]
    for step in steps:
        try:
            await trained_case(dut, f"phase_{step}", phase_s=step * ui / 8)
        except AssertionError as failure:
            misses.append(f"phase {step}/8 UI: {failure}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def vref_scan_up_and_down(dut):
    """Threshold scans up and down, with the ladder's settling in the model, agree within one code."""
    lane = Lane(dut)
    await lane.start()
    first = await lane.train()
    up = await lane.rx_codes()
    await lane.write(HOLD, 0x0001)
    second = await lane.train(control=VREF_DOWN)
    down = await lane.rx_codes()
    apart = [abs(a - b) for a, b in zip(up["refs"], down["refs"])]
    record("vref_scan_up_and_down", {"up": up, "down": down, "status": [first, second], "apart": apart})
    assert first["done"] and second["done"], f"training ended in {first} and {second}"
    assert max(apart) <= 1, f"thresholds up {up['refs']} and down {down['refs']}"


@cocotb.test()
async def divider_slip(dut):
    """A two-symbol slip of the deserialiser words at a strobe step in the middle of the scans."""
    await trained_case(dut, "divider_slip", slip_at=130)


@cocotb.test()
async def prbs_polynomials(dut):
    """Training on PRBS7, then the check alone on PRBS15 and PRBS31 with the trained codes held."""
    lane = Lane(dut)
    await lane.start()
    results = {"prbs7": await lane.train()}
    await lane.write(HOLD, 0x0001_0001)
    for name, select in (("prbs15", 1), ("prbs31", 2)):
        results[name] = await lane.train(control=select << 3)
        results[name + "_check"] = await lane.read(pin_register(0, 8))
    record("prbs_polynomials", results)
    misses = [f"{name}: {status}" for name, status in results.items() if isinstance(status, dict)
              and not status["done"]]
    misses += [f"{name}: {word & 0xFFF} errors, locked {word >> 12 & 1}" for name, word in results.items()
               if isinstance(word, int) and (word & 0xFFF or not word >> 12 & 1)]
    assert not misses, "; ".join(misses)
