# breakoutdq

breakoutdq is one DQ pin of a DRAM memory controller: a single-ended voltage-mode PAM-4 transmitter and
receiver at 12 GBd (24 Gb/s), with a forwarded 6 GHz clock, pre-layout on the ASAP7 kit at 0.7 V ±5 % and
0 to 100 °C. Its driver is calibrated at each of the four PAM-4 levels: ZQ calibration stores a 6-bit pull-up
and a 6-bit pull-down code per level, and the serialised MSB and LSB select the current symbol's codes at every
driver leg through static gating. The levels stay evenly spaced and the driver stays near 50 Ω at every level.
The receiver trains its slicer offsets, its three thresholds and its sampling phase on the received data.

```
logic 1.5 GHz, 8 MSB + 8 LSB -> tx_retime -> tx_mux4 -> MSB, LSB at 12 GBd
  -> tx_driver (6 PU + 6 PD tx_leg, static gating of the level's codes) -> pad_esd -> board channel
  -> pad_esd, rx_term 50 ohm -> slicer x6 (3 thresholds x 2 interleaves, refs from ref_ladder)
  -> rx_deser 1:4 x6 -> 24 bits at 1.5 GHz -> logic
forwarded clock 6 GHz -> clock pair -> pad_esd -> clk_rx -> strobe_dly -> clk_buf -> CK, CKB -> slicers
                                                         clk_div /2 /4 (one on CK, one on CKB) -> rx_deser
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3.11, and the sign-off command
`signoff`, which is installed on the build machine and judges every row of the specification. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending
list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make lane` | The main job: the calibration and trims on the transistor blocks, then the whole transistor lane at the typical corner. It prints bit errors, bits compared, eye height and width at the slicer input, and energy per bit (`CORNER=ss` or `ff` for the others). |
| `make test` | What CI runs: the unit tests, the sizing and channel checks, then `signoff run signoff/breakoutdq.toml`. |
| `make blocks` | The block figures alone: RLM, output resistance per level, strobe delay step and range, divider slips. |
| `make lane-behavioural` | The same lane on behavioural stand-ins (`benches/behavioural/`), which closed the lane before the transistor blocks. |
| `make tables` | Regenerates the device tables in `sizing/tables/` that the sizing scripts read. |

`.ci/run` sets up a Python venv with the pinned packages of `requirements.txt` and calls `make test`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, with the reason for each size beside the device. |
| `sizing/` | The device tables swept in ngspice, and one sizing script a block (`--check` compares it with the cell). |
| `channel/` | The board channel generator and the netlist it writes. |
| `benches/` | `pin.py` (the `blocks` and `lane` benches of the sign-off), block decks in `blocks/`, behavioural stand-ins. |
| `breakoutdq/` | The lane deck, the calibration on the driver copy, the block benches and the measurements. |
| `signoff/` | The locked limits, the configuration, and the pending list. |
| `doc/` | Design notes per block, the design review table, and a note on each design failure. |
| `tests/` | Unit tests of the measurements, the PRBS and the channel. |
