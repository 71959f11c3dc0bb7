// PRBS checker and slicer counters, shared by the pins and clocked by the selected
// pin's RX clock. Each cycle the 24 slicer bits are decoded to eight symbols by
// counting ones, and the checker hunts on the decoded bits until it predicts three
// clean cycles, then runs free. A measurement started from the word clock counts,
// per slicer, either its ones (offset trim) or its decisions that differ from the
// expected thermometer bit, and hands the six counts back across the boundary.
// The slicer bits are registered on entry, the counters run two RX cycles behind
// the checker, and the word clock copies the result before the engines see it.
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

  // Input stage
  // The selected pin's bits, their decode and the word clock's settings are registered first, which keeps
  // the pin multiplexer and the word clock's fanout out of the checker's cycle.
  logic [23:0] samples;
  logic [15:0] received;
  logic [1:0]  polynomial;
  logic [7:0]  last_cycle;
  logic        ones;
  always_ff @(posedge rx_clk) begin
    samples <= rx_q;
    received <= decode(rx_q);
    polynomial <= prbs_select;
    last_cycle <= meas_cycles - 8'd1;
    ones <= meas_ones;
  end

  // Checker
  // A clean cycle is registered and counted a cycle later. The history already runs free in the cycle that
  // locks, as it would with the lock taken at once.
  logic [30:0] history;
  logic [46:0] step;
  logic [15:0] predicted;
  logic [23:0] expected;
  logic        locked, lock_next;
  logic [1:0]  clean;
  logic        clean_cycle;

  // The hunt and the free run are stepped apart and chosen last, so the lock enters the loop through one
  // multiplexer. The clean count matters only while hunting, so each polynomial's hunt is compared on its own
  // and the select picks the result.
  logic [2:0][46:0] hunt_trials;
  logic [2:0]       hunt_match;
  logic [1:0]       trial_index;
  logic [46:0]      hunt_step, free_step;
  logic             hunt_clean;

  for (genvar select = 0; select < 3; select++) begin : hunts
    assign hunt_trials[select] = prbs_step16(history, received, 1'b1, 2'(select));
    assign hunt_match[select] = hunt_trials[select][15:0] == received;
  end

  assign trial_index = (polynomial == PRBS7) ? 2'd0 : (polynomial == PRBS15) ? 2'd1 : 2'd2;
  assign hunt_step = hunt_trials[trial_index];
  assign hunt_clean = hunt_match[trial_index];
  assign free_step = prbs_step16(history, received, 1'b0, polynomial);
  assign step = (locked || lock_next) ? free_step : hunt_step;
  assign predicted = step[15:0];

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      expected[3 * i] = predicted[2 * i] | predicted[2 * i + 1];
      expected[3 * i + 1] = predicted[2 * i];
      expected[3 * i + 2] = predicted[2 * i] & predicted[2 * i + 1];
    end
  end

  // Events per slicer, index 3 * interleave + threshold
  // The expected bits are registered beside their samples, the events a cycle later, and they are counted a
  // cycle after that, so the count's controls are delayed by two cycles to match.
  logic [23:0] expected_late, samples_late, marked;
  logic [5:0][2:0] events, events_late;
  assign marked = ones ? samples_late : (samples_late ^ expected_late);

  always_comb begin
    for (int interleave = 0; interleave < 2; interleave++)
      for (int k = 0; k < 3; k++) begin
        events[3 * interleave + k] = 3'd0;
        for (int m = 0; m < 4; m++)
          events[3 * interleave + k] += {2'd0, marked[3 * (2 * m + interleave) + k]};
      end
  end

  always_ff @(posedge rx_clk) begin
    expected_late <= expected;
    samples_late <= samples;
    events_late <= events;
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
  logic       count_clear, count_enable, count_end, end_locked;

  // The hunt request is registered from the synchroniser's earlier stage, so it arrives in the same cycle as
  // the start it belongs to and keeps the word clock's levels out of the checker's cycle.
  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) hunt_request <= 1'b0;
    else hunt_request <= start_sync[1] != start_sync[0] && !ones && meas_resync;
  end
  assign lock_next = !locked && !hunt_request && clean_cycle && clean == 2'd2;

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      history <= '0;
      locked <= 1'b0;
      clean <= '0;
      clean_cycle <= 1'b0;
      start_sync <= '0;
      state <= IDLE;
      timer <= '0;
      count_clear <= 1'b0;
      count_enable <= 1'b0;
      count_end <= 1'b0;
      end_locked <= 1'b0;
    end else begin
      start_sync <= {start_sync[1:0], start_toggle};
      history <= step[46:16];
      count_clear <= 1'b0;
      count_enable <= 1'b0;
      count_end <= 1'b0;

      // Lock after three clean cycles on a history that is not all zero, because
      // an idle line predicts itself.
      clean_cycle <= !hunt_request && hunt_clean && history != '0;
      if (hunt_request) begin
        locked <= 1'b0;
        clean <= '0;
      end else if (!locked) begin
        if (clean_cycle) begin
          clean <= clean + 2'd1;
          if (clean == 2'd2) locked <= 1'b1;
        end else begin
          clean <= '0;
        end
      end

      case (state)
        IDLE: if (start_sync[2] != start_sync[1]) begin
          count_clear <= 1'b1;
          timer <= '0;
          state <= ones ? COUNT : HUNT;
        end
        HUNT: begin
          timer <= timer + 8'd1;
          if (locked) begin
            timer <= '0;
            state <= COUNT;
          end else if (timer == lock_cycles) begin
            count_end <= 1'b1;
            end_locked <= 1'b0;
            state <= IDLE;
          end
        end
        COUNT: begin
          timer <= timer + 8'd1;
          count_enable <= 1'b1;
          if (timer == last_cycle) begin
            count_end <= 1'b1;
            end_locked <= locked || ones;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  // Counts, two cycles behind the measurement state
  logic count_clear_late, count_enable_late, count_end_late, end_locked_late;
  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      count_clear_late <= 1'b0;
      count_enable_late <= 1'b0;
      count_end_late <= 1'b0;
      end_locked_late <= 1'b0;
    end else begin
      count_clear_late <= count_clear;
      count_enable_late <= count_enable;
      count_end_late <= count_end;
      end_locked_late <= end_locked;
    end
  end

  always_ff @(posedge rx_clk) begin
    if (count_clear_late) counts <= '0;
    if (count_enable_late)
      for (int s = 0; s < 6; s++)
        counts[s] <= (counts[s] > 8'd251) ? 8'd255 : counts[s] + {5'd0, events_late[s]};
  end

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      result_locked <= 1'b0;
      done_toggle <= 1'b0;
    end else if (count_end_late) begin
      result_locked <= end_locked_late;
      done_toggle <= !done_toggle;
    end
  end

  // Word clock side
  // The counts and the lock flag hold still from done until the next start, so the word clock copies them
  // without a synchroniser, and the engines read the copy a cycle later.
  logic [2:0]  done_sync;
  logic        done_edge;
  logic [47:0] counts_held;
  logic        locked_held;

  assign done_edge = done_sync[2] != done_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_toggle <= 1'b0;
      done_sync <= '0;
      meas_done <= 1'b0;
    end else begin
      if (meas_start) start_toggle <= !start_toggle;
      done_sync <= {done_sync[1:0], done_toggle};
      meas_done <= done_edge;
    end
  end

  always_ff @(posedge clk)
    if (done_edge) begin
      counts_held <= counts;
      locked_held <= result_locked;
    end

  assign meas_locked = locked_held;
  assign meas_counts = counts_held;

endmodule
