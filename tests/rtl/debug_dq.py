import cocotb
from cocotb.triggers import FallingEdge
from harness import Lane

@cocotb.test()
async def debug(dut):
    lane = Lane(dut)
    lane.model.set_phase(2 / 8 / 12e9)
    await lane.start()
    await lane.write(0, 1)
    d = dut.dut
    points = []
    while True:
        await FallingEdge(dut.clk)
        status = lane.status(int(dut.train_status.value))
        if status["stage"] in ("joint", "strobe") and int(d.meas_done.value):
            points.append((status["stage"], int(d.strobe_engine.code.value), int(d.meas_locked.value), f"{int(d.meas_counts.value):012x}"))
        if not status["busy"] and status["stage"] not in ("idle",):
            break
    for p in points:
        dut._log.info(f"point {p}")
    dut._log.info(f"end {status} {await lane.rx_codes()} runs {[int(x.value) for x in d.strobe_engine.run_start]} {[int(x.value) for x in d.strobe_engine.run_end]} {int(d.strobe_engine.runs.value)}")
