"""One whole training of pin 0 on the model, or ZQ alone, for benches/train.py."""

import json
import os
from pathlib import Path

import cocotb

from harness import ZQ_STATUS, Lane, fields, signed_trim


@cocotb.test()
async def train_once(dut):
    zq_only = os.environ.get("BDQ_TRAIN_ZQ_ONLY") == "1"
    lane = Lane(dut)
    await lane.start(zq_only=zq_only)
    status = await lane.train()
    pu, pd = await lane.codes()
    rx = {"refs": None, "trims": None, "strobe": None} if zq_only else await lane.rx_codes()
    zq_trims = [signed_trim(code) for code in fields(await lane.read(ZQ_STATUS), 3, 8)]
    result = {"params": str(lane.params_file), "pu": pu, "pd": pd, "refs": rx["refs"], "trims": rx["trims"],
              "strobe": rx["strobe"], "zq_trims": zq_trims, "status": status, "trace": lane.trace,
              "cycles": lane.cycle()}
    Path(os.environ["BDQ_TRAIN_OUT"]).write_text(json.dumps(result, indent=1) + "\n")
    assert status["done"], f"training ended in {status}"
