// Logic of 16 DQ pins. Each pin has its own serialiser, decoder and codes, while
// the PRBS source, the checker, the ZQ engine, the offset engine and the two scan
// engines serve the pins in turn under the training sequencer. The checker runs on
// the RX clock of the pin that the sequencer selects.
module dq_top
  import dq_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clk_ser,

  // Register bus
  input  logic               bus_write,
  input  logic               bus_read,
  input  logic [11:0]        bus_address,
  input  logic [31:0]        bus_write_data,
  output logic [31:0]        bus_read_data,
  output logic               bus_refused,
  output logic [15:0]        train_status,

  // Data
  input  logic [16*32-1:0]   tx_data,
  output logic [16*8-1:0]    tx_msb,
  output logic [16*8-1:0]    tx_lsb,
  input  logic [15:0]        rx_clk,
  input  logic [16*24-1:0]   rx_q,
  output logic [16*16-1:0]   rx_bits,

  // Analog codes
  output logic [16*24-1:0]   pu,
  output logic [16*24-1:0]   pd,
  output logic [16*18-1:0]   refs,
  output logic [16*36-1:0]   trims,
  output logic [16*6-1:0]    strobe,
  output logic [15:0]        cal,

  // ZQ block
  output logic [7:0]         zq_pu_a,
  output logic [7:0]         zq_pd_a,
  output logic [7:0]         zq_pu_b,
  output logic [7:0]         zq_pd_b,
  output logic               zq_in_sel,
  output logic [1:0]         zq_ref_sel,
  output logic               zq_cal,
  output logic [5:0]         zq_trim,
  input  logic               zq_cmp
);

  // Registers
  logic        train_start, trim_polarity, vref_down, tx_idle;
  logic [1:0]  tx_mode, prbs_select, tx_level, pin_mode;
  logic [15:0] pin_enable, hold_trims, hold_rx, strobe_settled;
  logic [7:0]  zq_start_code, meas_cycles, lock_cycles, check_repeats;
  logic [3:0]  zq_wait;
  logic [4:0]  zq_votes;
  logic [6:0]  ui_codes;
  logic [11:0] vref_settle;
  logic [31:0] timeouts;
  logic [17:0] zq_trims;
  logic [3:0]  zq_error;
  logic        zq_write;
  logic [23:0] zq_pu, zq_pd;
  logic        trims_write, refs_write, strobe_write, check_write;
  logic [35:0] trims_value;
  logic [17:0] refs_value;
  logic [5:0]  strobe_value;
  logic [12:0] check_value;
  logic [3:0]  pin;

  regs registers (
    .clk, .rst_n, .bus_write, .bus_read, .bus_address, .bus_write_data, .bus_read_data, .bus_refused,
    .train_start, .tx_mode, .prbs_select, .tx_level, .trim_polarity, .vref_down, .pin_enable, .hold_trims,
    .hold_rx, .zq_start_code, .zq_wait, .zq_votes, .meas_cycles, .lock_cycles, .check_repeats, .ui_codes,
    .vref_settle, .timeouts, .tx_idle, .train_status, .zq_trims, .zq_error, .zq_write, .zq_pu, .zq_pd,
    .trims_write, .trims_pin(pin), .trims_value, .refs_write, .refs_pin(pin), .refs_value, .strobe_write,
    .strobe_pin(pin), .strobe_value, .check_write, .check_pin(pin), .check_value, .pu, .pd, .refs, .trims,
    .strobe_gray(strobe), .strobe_settled
  );

  // Selected pin
  // The checker's multiplexer and clock switch take their own copy of the pin, a word cycle late, because
  // the sequencer's pin has a large fanout and the path to the checker has one RX period.
  logic [3:0]  checker_pin;
  logic [23:0] pin_q;
  logic [17:0] pin_refs;
  logic        pin_settled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) checker_pin <= '0;
    else checker_pin <= pin;
  end

  assign pin_q = rx_q[24 * checker_pin +: 24];
  assign pin_refs = refs[18 * pin +: 18];
  assign pin_settled = strobe_settled[pin];

  // Transmit mode
  logic tx_quiet, tx_training;
  assign pin_mode = tx_quiet ? TX_IDLE : tx_training ? TX_PRBS : tx_mode;

  // Each pin registers the mode once more, so a pin is idle only when both copies are.
  logic pins_idle;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pins_idle <= 1'b1;
    else pins_idle <= pin_mode == TX_IDLE;
  end
  assign tx_idle = pin_mode == TX_IDLE && pins_idle;

  // Measurement of the selected pin
  logic        meas_start, meas_ones, meas_resync;
  logic        meas_done, meas_locked;
  logic [47:0] meas_counts;

  // Pins
  logic [31:0] prbs;
  logic        prbs_run;
  assign prbs_run = pin_mode == TX_PRBS;
  prbs_gen generator (.clk, .rst_n, .run(prbs_run), .select(prbs_select), .word(prbs));

  for (genvar p = 0; p < 16; p++) begin : pins
    dq_tx transmit (
      .clk, .rst_n, .clk_ser, .mode(pin_mode), .level(tx_level),
      .data(tx_data[32 * p +: 32]), .prbs, .tx_msb(tx_msb[8 * p +: 8]), .tx_lsb(tx_lsb[8 * p +: 8])
    );
    assign rx_bits[16 * p +: 16] = decode(rx_q[24 * p +: 24]);
  end

  // Shared checker on the selected pin's RX clock
  logic checker_clock;
  clock_select checker_select (.rst_n, .clocks(rx_clk), .select(checker_pin), .clock(checker_clock));

  dq_rx receive (
    .clk, .rst_n, .rx_clk(checker_clock), .rx_q(pin_q), .prbs_select, .meas_start, .meas_ones,
    .meas_resync, .meas_cycles, .lock_cycles, .meas_done, .meas_locked, .meas_counts
  );

  // ZQ
  logic zq_start, zq_done, zq_busy, zq_result_write;

  zq_cal zq (
    .clk, .rst_n, .start(zq_start), .start_code(zq_start_code), .wait_cycles(zq_wait), .votes(zq_votes),
    .trim_polarity, .cmp(zq_cmp), .pu_a(zq_pu_a), .pd_a(zq_pd_a), .pu_b(zq_pu_b), .pd_b(zq_pd_b),
    .in_sel(zq_in_sel), .ref_sel(zq_ref_sel), .cal(zq_cal), .trim(zq_trim), .busy(zq_busy), .done(zq_done),
    .error(zq_error), .trims(zq_trims), .result_write(zq_result_write), .result_pu(zq_pu), .result_pd(zq_pd)
  );
  assign zq_write = zq_result_write;

  // Offset trims
  logic offset_start, offset_done, offset_busy, offset_cal_on, offset_meas_start, offset_trims_write;
  logic [3:0] offset_error;

  offset_cal offset (
    .clk, .rst_n, .start(offset_start), .trim_polarity, .meas_cycles,
    .cal(offset_cal_on), .trims_write(offset_trims_write), .trims_value, .meas_start(offset_meas_start),
    .meas_done, .meas_counts, .busy(offset_busy), .done(offset_done), .error(offset_error)
  );
  assign meas_ones = offset_busy;
  assign trims_write = offset_trims_write;
  always_comb
    for (int p = 0; p < 16; p++) cal[p] = offset_cal_on && pin == 4'(p);

  // Scans
  logic joint_start, fine_start, strobe_done, strobe_busy, strobe_refs_write, strobe_meas_start, strobe_resync;
  logic [3:0] strobe_error;
  logic [17:0] strobe_refs;
  logic vref_start, vref_done, vref_busy, vref_refs_write, vref_meas_start, vref_resync;
  logic [1:0] vref_threshold;
  logic [3:0] vref_error;
  logic [17:0] vref_refs;

  strobe_scan strobe_engine (
    .clk, .rst_n, .start_joint(joint_start), .start_fine(fine_start), .ui_codes, .settle_cycles(vref_settle),
    .refs_before(pin_refs), .strobe_settled(pin_settled), .strobe_write, .strobe_value,
    .refs_write(strobe_refs_write), .refs_value(strobe_refs), .meas_start(strobe_meas_start),
    .meas_resync(strobe_resync), .meas_done, .meas_locked, .meas_counts, .busy(strobe_busy),
    .done(strobe_done), .error(strobe_error)
  );

  vref_scan vref_engine (
    .clk, .rst_n, .start(vref_start), .threshold(vref_threshold), .scan_down(vref_down),
    .settle_cycles(vref_settle), .refs_before(pin_refs), .refs_write(vref_refs_write),
    .refs_value(vref_refs), .meas_start(vref_meas_start), .meas_resync(vref_resync), .meas_done, .meas_locked,
    .meas_counts, .busy(vref_busy), .done(vref_done), .error(vref_error)
  );

  assign refs_write = strobe_refs_write || vref_refs_write;
  assign refs_value = strobe_refs_write ? strobe_refs : vref_refs;

  // Sequencer
  logic train_meas_start, train_resync;

  train sequencer (
    .clk, .rst_n, .start(train_start), .pin_enable, .hold_trims, .hold_rx, .timeouts, .check_repeats, .pin,
    .tx_quiet, .tx_training, .status(train_status), .zq_start, .zq_done, .zq_error, .offset_start,
    .offset_done, .offset_error, .joint_start, .fine_start, .strobe_done, .strobe_error, .vref_start,
    .vref_threshold, .vref_done, .vref_error, .meas_start(train_meas_start), .meas_resync(train_resync),
    .meas_done, .meas_locked, .meas_counts, .check_write, .check_value
  );

  assign meas_start = offset_meas_start || strobe_meas_start || vref_meas_start || train_meas_start;
  assign meas_resync = strobe_resync || vref_resync || train_resync;

  logic unused;
  assign unused = zq_busy ^ strobe_busy ^ vref_busy;

endmodule
