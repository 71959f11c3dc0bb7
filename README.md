# breakoutdq

breakoutdq is one DQ pin of a DRAM memory controller: a single-ended voltage-mode PAM-4 transmitter and
receiver at 12 GBd (24 Gb/s), with a forwarded 6 GHz clock, pre-layout on the ASAP7 kit at 0.7 V ±5 % and
0 to 100 °C. Its driver is calibrated at each of the four PAM-4 levels: ZQ calibration stores a 6-bit pull-up
and a 6-bit pull-down code per level, and the serialised MSB and LSB select the current symbol's codes at every
driver leg through static gating. The levels stay evenly spaced and the driver stays near 50 Ω at every level
while it runs at the temperature and supply of its last ZQ calibration.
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

The figures below come from the sign-off run of commit 91d405a (`make model rtl-model`, then `signoff run
signoff/breakoutdq.toml` on a clean clone, one ngspice thread a run): the lane bench at tt, ss and ff, the blocks
bench at ss and the mismatch bench at every corner. Each lane run measures the blocks, fits the lane model from
transistor block runs, lets the logic (rtl/, on Verilator) train on the model, and runs the whole transistor lane
with the codes the logic found. Rows marked (model) come from the C++ lane model, and every other figure comes
from the transistor schematic (pre-layout, estimated wire loads). The PRBS figures count the bits simulated, and
254 error-free bits prove no low error rate. The run ended SIGNOFF OPEN: 21 of 29 rows passed, and every row
that failed stands on the pending list.

| Row (limit) | tt | ss | ff | Status |
|---|---|---|---|---|
| Codes found by the logic: PU / PD by level 0..3 | 0 14 27 40 / 41 29 14 0 | 0 17 33 49 / 49 34 15 0 | 0 11 22 33 / 34 21 11 0 |  |
| Threshold codes, strobe code | 14 31 48, 2 | 16 33 51, 24 | 13 29 45, 18 |  |
| RLM at the TX pad, trained codes (≥ 0.95) | 0.995 | 0.978 | 0.990 | met |
| Output resistance, level 0 / 1 / 2 / 3 (45 to 55 Ω) | 48.7 / 47.9 / 50.8 / 51.1 | 48.8 / 49.7 / 54.1 / 51.9 | 49.3 / 53.4 / 51.9 / 51.0 | met |
| Strobe delay step (≤ 3 ps at ss) | 2.15 | 2.24 | 1.79 | met at ss |
| Strobe delay range (≥ 84 ps at ff) | 109.8 | 128.8 | 99.6 | met at ff |
| Strobe walk over every code and back: divider slips (0) | 0 | 0 | 0 | met |
| PRBS7 bit errors / bits compared, 127 symbols after 40 of settling (0 / ≥ 254) | 0 / 254 | 0 / 254 | 0 / 254 | met |
| Worst eye height at the slicer input (≥ 25 mV at ss) | 53.8 | 50.2 | 50.5 | met |
| Worst eye width at the slicer input (≥ 0.30 UI at ss) | 0.50 | 0.43 | 0.50 | met |
| Energy per bit, both pins and the forwarded clock's launch (≤ 0.8 pJ/bit at tt) | 0.276 | 0.242 | 0.321 | met |
| Residual slicer offset after the logic's trim, 16 seeds (≤ 8 mV) | 5.24 | 3.60 | 5.73 | met |
| Pre-trim offset sigma (8.5 to 14.1 mV), largest pre-trim offset | 11.24, 38.8 | 11.17, 37.5 | 11.34, 40.3 | met |
| Model's worst eye height at the slicer input on the logic's ZQ codes, blocks bench (≥ 25 mV at ss) (model) |  | 52.7 |  | met |
| Model's worst eye height against the lane (within 20 %) (model) | 0.2 % | 5.0 % | 7.4 % | met |
| Model's worst eye width against the lane (within 0.05 UI) (model) | 0.003 | 0.063 | 0.015 | pending at ss |
| Trained decision instant from the transistor eye's centre (budget 3 ps) | 3.73 | 3.01 | 3.27 | over budget |
| Timing margin estimate at 1e-12, 1.5 mV and 1 ps rms (≥ 0.2 UI at tt, stretch) (model) | 0.155 | 0.091 | 0.194 | missed |

The recorded sweep with wire loads doubled (`make wire-sweep`, `doc/wire_loads.rst`) sets each of these figures at
`wire = 2` beside its `wire = 1` figure from the same sign-off run. Every judged row holds with doubled wire but the
model's eye width at ss, which misses at `wire = 1` too, and the mismatch run at ss, which stopped because one
comparator's offset after trim fell outside the range its deck tracks (pending). The four crossed corners
(`make crossed`, `doc/crossed_corners.rst`) find misses in strobe_dly, tx_driver and ref_ladder and a stopped zq
run at one crossing, each on the pending list.

The logic's own bench (`benches/rtl.py`, around the model at `tests/cases/model_params_tt.json`) ran 17 cases on
one Verilator build with 0 failures, 10 listed runs of `zq_start_codes_and_offsets` (the five start codes at +2 mV
and at +34 mV of comparator offset, `tests/rtl/listed_misses.txt`) and 0 unknown output bits after reset in
Icarus. Three faults stand in `tests/faults/` and in the sign-off's fault list: the ZQ pull-down decision
inverted in the logic, caught by the logic's bench; the receiver's termination written as 5 Ω, caught by the
model's eye height at ss on the blocks bench (0.54 mV against 52.7 mV by hand); and the slicer's trim bits 0 and 4
on each other's resistor, caught by the trim transfer of one transistor slicer at tt (`benches/trim_transfer.py`),
which the fault leaves not monotonic.

The mismatch bench (`benches/mismatch.py`, `doc/mismatch.rst`) draws a threshold shift of sigma 8 mV on each
input device of the six slicers and the ZQ comparator over 16 fixed seeds. It measures the offsets before trim
and the trim transfer on transistors, brackets each slicer's toggle through its cal switch on transistors, lets
the logic's own searches (offset_cal and zq_cal in Icarus) find the trims on those decisions, and measures the
residual on transistors with the trims found.

CPU in that run, under the load of two sweeps beside it: a lane bench 1849 to 1903 CPU s (its lane deck 732 to
796), the blocks bench 330, the mismatch bench 642 to 698, the logic's bench 254 with its build. The whole
sign-off's CPU is on the pending list (`ci-time`), since it is still over the 7,500 CPU s that a two-core CI
needs before the flow and the IBIS-AMI run are added. The lane bench reads its word clocks from the dividers'
start-up on (`doc/failures/divider-power-up-phase.rst`), and one clk_div now divides CK and retimes the second
interleave's clocks on CKB, so the two interleaves keep a fixed phase from any power-up state.

The logic's flow through the kit's stock OpenROAD flow (`benches/flow.py`, `doc/flow.rst`) is set up but does
not finish yet. On the flow's run of a9215ee (4 cores) it reached the end of global routing in 23 minutes with
29,591 cells, where the placement parasitics gave a worst setup slack of -14 ps at slow and +171 ps at fast, and
hold of +46 and +21 ps. Detailed routing's first iteration then took 25 minutes and left 9,096 violations. The flow
is not in the sign-off's configuration, and its rows stay pending.

What is still open stands on the pending list, which `make pending` prints with its reasons: the model's eye
width at ss, the logic's flow and the layout fault, the IBIS-AMI model, the crossed corners' misses, the review
findings not built yet, and the plan budgets that are missed.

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
| `benches/` | `pin.py` (the `blocks` and `lane` benches of the sign-off), `mismatch.py` (the mismatch bench), `trim_transfer.py` (the trim fault's own command), `rtl.py` (the logic's bench), `flow.py` (the logic's flow, not yet in the sign-off), `wire_sweep.py` and `wire_table.py` (the doubled-wire sweep and its table), `crossed.py` (the crossed-corner sweep), `train.py` (the logic's training on the model), block decks in `blocks/`, behavioural stand-ins. |
| `rtl/` | The pin logic in SystemVerilog, one module a file, with the 16-pin top `dq_top`. |
| `model/` | The C++ lane model, its C interface and AMI entry points, and its C++ tests. |
| `breakoutdq/` | The lane deck, the model's fit from block runs, the model's ctypes wrapper, the zq block's bench, the block benches and the measurements. |
| `flow/` | The logic's ORFS configuration and constraints. |
| `signoff/` | The locked limits, the configuration, and the pending list. |
| `doc/` | Design notes per block, the design review table, and a note on each design failure. |
| `tests/` | Unit tests (pytest), the logic's cocotb cases in `tests/rtl/`, the planted faults in `tests/faults/`, test inputs in `tests/cases/`. |
