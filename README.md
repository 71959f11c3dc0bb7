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
                                                         clk_div /2 /4 on CK, retimed on CKB -> rx_deser, RX word clock
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit a669455, one ngspice
thread a run: the lane bench at tt, ss and ff and with doubled wire at tt and ss, the blocks bench with doubled
wire at ff, and the mismatch bench at every corner with both wire factors. Each lane run measures the blocks,
fits the lane model from transistor block runs, lets the logic (rtl/, in Icarus) train on the model, and runs
the whole transistor lane with the codes the logic found. Rows marked (model) come from the C++ lane model;
every other figure comes from the transistor schematic (pre-layout, estimated wire loads). The PRBS figures
count the bits simulated, and 254 error-free bits prove no low error rate.

| Row (limit) | tt | ss | ff | Status |
|---|---|---|---|---|
| Codes found by the logic: PU / PD by level 0..3 | 0 14 27 40 / 41 29 14 0 | 0 17 33 49 / 49 34 15 0 | 0 11 22 33 / 34 21 11 0 | |
| Threshold codes, strobe code | 14 31 48, 2 | 16 33 51, 24 | 13 29 45, 18 | |
| RLM at the TX pad, trained codes (≥ 0.95) | 0.995 | 0.978 | 0.990 | met |
| Output resistance, level 0 / 1 / 2 / 3 (45 to 55 Ω) | 48.7 / 47.9 / 50.8 / 51.1 | 48.8 / 49.7 / 54.1 / 51.9 | 49.3 / 53.4 / 51.9 / 51.0 | met |
| Strobe delay step (≤ 3 ps at ss) | 2.15 | 2.24 | 1.79 | met at ss |
| Strobe delay range (≥ 84 ps at ff) | 109.8 | 128.8 | 99.6 | met at ff |
| Strobe walk over every code and back: divider slips, lost or extra edges (0) | 0, 0 | 0, 0 | 0, 0 | met |
| PRBS7 bit errors / bits compared, 127 symbols after 40 of settling (0 / ≥ 254) | 0 / 254 | 0 / 254 | 0 / 254 | met |
| Worst eye height at the slicer input (≥ 25 mV at ss) | 53.8 | 50.2 | 50.5 | met |
| Worst eye width at the slicer input (≥ 0.30 UI at ss) | 0.50 | 0.43 | 0.50 | met |
| Energy per bit, both pins and the forwarded clock's launch (≤ 0.8 pJ/bit at tt) | 0.276 | 0.242 | 0.321 | met |
| Residual slicer offset after the logic's trim, 16 seeds (≤ 8 mV) | 4.83 | 4.06 | 5.60 | met |
| Pre-trim offset sigma (8.5 to 14.1 mV), largest pre-trim offset | 11.24, 38.8 | 11.17, 37.5 | 11.34, 40.3 | met |
| Model's worst eye height at the slicer input (≥ 25 mV at ss) (model) | 53.9 | 52.8 | 54.2 | met |
| Model's worst eye height against the lane (within 20 %) (model) | +0.2 % | +5.1 % | +7.4 % | met |
| Model's worst eye width against the lane (within 0.05 UI) (model) | 0.003 | 0.063 | 0.015 | pending at ss |
| Trained decision instant from the transistor eye's centre (budget 3 ps) | 3.76 | 3.05 | 3.42 | over budget |
| Timing margin estimate at 1e-12, 1.5 mV and 1 ps rms (≥ 0.2 UI at tt, stretch) (model) | 0.155 | 0.091 | 0.194 | missed |
| With wire loads doubled: PRBS7 errors / bits, eye height and width, energy (reported) | 0 / 254, 53.6 mV, 0.50 UI, 0.279 pJ/bit | 0 / 254, 51.8 mV, 0.42 UI, 0.244 pJ/bit | not run | met at tt and ss |
| With wire loads doubled: RLM, strobe step, strobe range, residual offset (reported) | 0.995, 2.58 ps, 113.0 ps, 4.04 mV | 0.999, 2.46 ps, 132.8 ps, 4.04 mV | 0.990, 1.81 ps, 102.4 ps, 4.90 mV | met |

`doc/wire_loads.rst` sets every doubled-wire figure beside its single-wire one.

The logic's own bench (`benches/rtl.py`, around the model at `tests/cases/model_params_tt.json`) ran 17 cases
with 0 failures, 1 listed miss (`zq_start_codes_and_offsets` at +2 mV of comparator offset, in
`tests/rtl/listed_misses.txt`) and 0 unknown output bits after reset, in the sign-off run of a669455, on the
pipelined logic, in 676 s of wall time and 1342 CPU s of simulation. In that run the blocks bench took 1069 to
1109 CPU s a run, a lane deck 918 to 1060 CPU s (a lane bench 1982 to 2322 CPU s) and the mismatch bench 1001 to
1173 CPU s. The blocks and lane benches run their independent block runs side by side, so a blocks run took 13 to
17 minutes of wall time against 18 to 21 in the sign-off run of 98effb3. Three faults stand in `tests/faults/`: a logic fault caught by the
logic's bench, a circuit fault (the receiver's termination written as 5 Ω) caught by the model's eye height
at ss, and a circuit fault in the slicer's trim, which the mismatch bench catches but which is not yet in the
sign-off's fault list (pending). Each block's short bench also ran at four crossed corners outside the locked ones
(`doc/crossed_corners.rst`), where strobe_dly, tx_driver, ref_ladder and the zq bench miss a figure or a run.

The mismatch bench (`benches/mismatch.py`, `doc/mismatch.rst`) draws a threshold shift of sigma 8 mV on each
input device of the six slicers and the ZQ comparator over 16 fixed seeds, lets the logic's own searches
(offset_cal and zq_cal in Icarus) find the trims from the transistor slicers' decisions, and measures what is
left on the transistors. In the sign-off run of a669455 (schematic) the residual offset was 4.83 / 4.06 /
5.60 mV at tt / ss / ff and 4.04 / 4.04 / 4.90 mV with doubled wire, against 8 mV, and the pre-trim sigma 11.17 to
11.34 mV. A second circuit fault (the trim's bits 0 and 4 wired to each other's resistor) drives that row to
about 19 mV at tt and ss, but its reruns at three corners would add some 40 minutes to CI, so it is not yet in
the sign-off's fault list.

Every margin is also run with wire loads doubled, which stands in for the layout that is not drawn on ASAP7.
`doc/wire_loads.rst` gives each doubled-wire figure beside its single-wire one. The strobe delay line's step
grew most, and its chain was widened to 36 fins so that the step stays under 3 ps at ss with doubled wire.

The logic's flow through the kit's stock OpenROAD flow (`benches/flow.py`, `doc/flow.rst`) is set up but does
not finish yet. The logic is now pipelined, and on the flow's run of a9215ee (4 cores) it reached the end of global routing
in 23 minutes with 29,591 cells, where the placement parasitics gave a worst setup slack of -14 ps at slow
(one static register into every pin's serial side) and +171 ps at fast, and hold of +46 and +21 ps. Detailed
routing's first iteration then took 25 minutes and left 9,096 violations. The per-pin register file is half of
the logic. The flow is not in the sign-off's configuration, and its rows stay pending.

What is still open stands on the pending list, which `make pending` prints with its reasons: the model's eye
width at ss, the logic's flow and the layout fault, the mismatch fault's place in the sign-off, the IBIS-AMI model, the crossed corners' misses, and the
plan budgets that are missed.

![Eye at the slicer input, tt, lane bench of the first lane](doc/plots/eye_tt.png)

The board channel is the project's own coupled RLGC model (`channel/make_channel.py`, `doc/channel.rst`):
3.5 dB at 6 GHz on the victim and -35 dB far-end coupling from each neighbour.

![Channel loss and far-end coupling](doc/plots/channel_loss.png)

## Running it

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3.11, g++, Icarus Verilog 13, Verilator,
and the sign-off command
`signoff`, which is installed on the build machine and judges every row of the specification. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending
list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make lane` | The main job: the block runs, the model's fit and the logic's training on it, then the whole transistor lane at the typical corner with the codes the logic found. It prints bit errors, bits compared, eye height and width at the slicer input, and energy per bit (`CORNER=ss` or `ff` for the others). |
| `make test` | What CI runs: the model's C++ tests, the unit tests, the sizing and channel checks, then `signoff run signoff/breakoutdq.toml`. |
| `make blocks` | The blocks bench (`CORNER=ss` as in the sign-off): the zq block, the driver and crosstalk fits, the logic's ZQ on that transmit-side model, and the model's eye height on its codes. |
| `make lane-behavioural` | The same lane on behavioural stand-ins (`benches/behavioural/`), which closed the lane before the transistor blocks. |
| `make rtl` | The logic's bench: the cocotb cases on Verilator around the lane model, the reset test in Icarus and Verilator's lint (`make rtl-lint` alone). |
| `make rtl-model` | Builds the testbench on Verilator in `build/rtl/verilator/`, which the logic's bench and every training use. |
| `make model` / `make model-test` | Builds the C++ lane model and its Tx and Rx AMI libraries, and runs its C++ tests. |
| `make tables` | Regenerates the device tables in `sizing/tables/` that the sizing scripts read. |
| `make wire-sweep WIRE1=values.csv` | The recorded sweep with wire loads doubled, outside CI: the lane and mismatch benches at `wire = 2` at tt, ss and ff, written beside a sign-off run's wire = 1 figures into `doc/wire_loads_table.rst` (`BENCH=lane` or `BENCH=mismatch` for one bench, `DRY=1` prints the runs). |
| `make crossed` | The recorded sweep at the four crossed corners, outside CI: each block's shortest bench, judged and written into `doc/crossed_corners_table.rst` (`ONLY=BENCH:CROSSING` for one run). |

`.ci/run` sets up a Python venv with the pinned packages of `requirements.txt` and calls `make test`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, with the reason for each size beside the device. |
| `sizing/` | The device tables swept in ngspice, and one sizing script a block (`--check` compares it with the cell). |
| `channel/` | The board channel generator and the netlist it writes. |
| `benches/` | `pin.py` (the `blocks` and `lane` benches of the sign-off), `mismatch.py` (the mismatch bench), `rtl.py` (the logic's bench), `flow.py` (the logic's flow, not yet in the sign-off), `wire_table.py` (the doubled-wire table), `train.py` (the logic's training on the model), block decks in `blocks/`, behavioural stand-ins. |
| `rtl/` | The pin logic in SystemVerilog, one module a file, with the 16-pin top `dq_top`. |
| `model/` | The C++ lane model, its C interface and AMI entry points, and its C++ tests. |
| `breakoutdq/` | The lane deck, the model's fit from block runs, the model's ctypes wrapper, the zq block's bench, the block benches and the measurements. |
| `flow/` | The logic's ORFS configuration and constraints. |
| `signoff/` | The locked limits, the configuration, and the pending list. |
| `doc/` | Design notes per block, the design review table, and a note on each design failure. |
| `tests/` | Unit tests (pytest), the logic's cocotb cases in `tests/rtl/`, the planted faults in `tests/faults/`, test inputs in `tests/cases/`. |
