// PRBS checker and slicer counters, shared by the pins and clocked by the selected
// pin's RX clock. Each cycle the 24 slicer bits are decoded to eight symbols by
// counting ones, and the checker hunts on the decoded bits until it predicts three
// clean cycles, then runs free. A measurement started from the word clock counts,
// per slicer, either its ones (offset trim) or its decisions that differ from the
// expected thermometer bit, and hands the six counts back across the boundary.
module dq_rx
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rx_clk,
  input  logic [23:0] rx_q,
  input  logic [1:0]  prbs_select,
  input  logic        meas_start,
  input  logic        meas_ones,
  input  logic        meas_resync,
  input  logic [7:0]  meas_cycles,
  input  logic [7:0]  lock_cycles,
  output logic        meas_done,
  output logic        meas_locked,
  output logic [47:0] meas_counts
);

  // RX clock reset
  logic [1:0] reset_sync;
  logic rx_rst_n;

  always_ff @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rx_rst_n = reset_sync[1];

  // The slicer bits come straight from rx_deser's flip-flops.
  logic [15:0] received;
  assign received = decode(rx_q);

  // Checker
  logic [30:0] history;
  logic [46:0] step;
  logic [15:0] predicted;
  logic [23:0] expected;
  logic        locked;
  logic [1:0]  clean;

  assign step = prbs_step16(history, received, !locked, prbs_select);
  assign predicted = step[15:0];

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      expected[3 * i] = predicted[2 * i] | predicted[2 * i + 1];
      expected[3 * i + 1] = predicted[2 * i];
      expected[3 * i + 2] = predicted[2 * i] & predicted[2 * i + 1];
    end
  end

  // Events per slicer, index 3 * interleave + threshold
  logic [23:0] marked;
  logic [5:0][2:0] events;
  assign marked = meas_ones ? rx_q : (rx_q ^ expected);

  always_comb begin
    for (int interleave = 0; interleave < 2; interleave++)
      for (int k = 0; k < 3; k++) begin
        events[3 * interleave + k] = 3'd0;
        for (int m = 0; m < 4; m++)
          events[3 * interleave + k] += {2'd0, marked[3 * (2 * m + interleave) + k]};
      end
  end

  // Measurement
  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] HUNT = 2'd1;
  localparam logic [1:0] COUNT = 2'd2;
  logic [1:0] state;
  logic [2:0] start_sync;
  logic       start_toggle, done_toggle;
  logic [7:0] timer;
  logic [5:0][7:0] counts;
  logic       result_locked;
  logic       hunt_request;

  assign hunt_request = start_sync[2] != start_sync[1] && !meas_ones && meas_resync;

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      history <= '0;
      locked <= 1'b0;
      clean <= '0;
      start_sync <= '0;
      done_toggle <= 1'b0;
      state <= IDLE;
      timer <= '0;
      result_locked <= 1'b0;
      counts <= '0;
    end else begin
      start_sync <= {start_sync[1:0], start_toggle};
      history <= step[46:16];

      // Lock after three clean cycles on a history that is not all zero, because
      // an idle line predicts itself.
      if (hunt_request) begin
        locked <= 1'b0;
        clean <= '0;
      end else if (!locked) begin
        if (predicted == received && history != '0) begin
          clean <= clean + 2'd1;
          if (clean == 2'd2) locked <= 1'b1;
        end else begin
          clean <= '0;
        end
      end

      case (state)
        IDLE: if (start_sync[2] != start_sync[1]) begin
          counts <= '0;
          timer <= '0;
          state <= meas_ones ? COUNT : HUNT;
        end
        HUNT: begin
          timer <= timer + 8'd1;
          if (locked) begin
            timer <= '0;
            state <= COUNT;
          end else if (timer == lock_cycles) begin
            result_locked <= 1'b0;
            done_toggle <= !done_toggle;
            state <= IDLE;
          end
        end
        COUNT: begin
          timer <= timer + 8'd1;
          for (int s = 0; s < 6; s++)
            counts[s] <= (counts[s] > 8'd251) ? 8'd255 : counts[s] + {5'd0, events[s]};
          if (timer == meas_cycles - 8'd1) begin
            result_locked <= locked || meas_ones;
            done_toggle <= !done_toggle;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  // Word clock side
  // The counts and the lock flag hold still from done until the next start, so
  // the word clock reads them without a synchroniser.
  logic [2:0] done_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_toggle <= 1'b0;
      done_sync <= '0;
    end else begin
      if (meas_start) start_toggle <= !start_toggle;
      done_sync <= {done_sync[1:0], done_toggle};
    end
  end

  assign meas_done = done_sync[2] != done_sync[1];
  assign meas_locked = result_locked;
  assign meas_counts = counts;

endmodule
