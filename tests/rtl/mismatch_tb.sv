// Trim searches of the mismatch bench: offset_cal and zq_cal of one pin for each seed, answered from a full
// table of the slicer model's decisions. A decision the table lacks is listed and fails the bench.
`timescale 1ps / 1ps
module mismatch_tb;
  import dq_pkg::*;

  parameter int SEEDS = 16;
  parameter string SLICER_TABLE = "slicer_table.hex";
  parameter string ZQ_TABLE = "zq_table.hex";
  parameter string OUT = "searches.txt";
  parameter bit TRIM_POLARITY = 1'b0;
  localparam int MEAS_CYCLES = 16;
  localparam int LIMIT = 20000;
  localparam logic [1:0] UNKNOWN = 2'd2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  always #667 clk = !clk;

  // 0, 1 or UNKNOWN by seed, position and cell code
  logic [1:0] slicer_table [SEEDS * 6 * 64];
  logic [1:0] zq_table [SEEDS * 3 * 64];
  int out;

  logic [SEEDS-1:0] offset_done_seen, zq_done_seen;
  bit reported_slicer [SEEDS][6];
  bit reported_zq [SEEDS][3];

  for (genvar seed = 0; seed < SEEDS; seed++) begin : pin
    // offset_cal
    logic        cal, trims_write, meas_start, meas_done, busy, done;
    logic [35:0] trims_value;
    logic [47:0] meas_counts;
    logic [3:0]  error;
    logic [3:0]  meas_wait;

    offset_cal offset (
      .clk, .rst_n, .start, .trim_polarity(TRIM_POLARITY), .meas_cycles(8'(MEAS_CYCLES)), .cal, .trims_write,
      .trims_value, .meas_start, .meas_done, .meas_counts, .busy, .done, .error
    );

    // Counts over a window of 4 * MEAS_CYCLES decisions, all alike since the input is tied to the reference
    always @(posedge clk) begin
      meas_done <= 1'b0;
      if (meas_start) meas_wait <= 4'd4;
      else if (meas_wait != 0) begin
        meas_wait <= meas_wait - 4'd1;
        if (meas_wait == 4'd1) begin
          meas_done <= 1'b1;
          for (int s = 0; s < 6; s++) begin
            logic [5:0] code;
            logic [1:0] decision;
            code = trims_value[6 * s +: 6];
            decision = slicer_table[(seed * 6 + s) * 64 + code];
            if (decision == UNKNOWN || ^decision === 1'bx) begin
              if (!reported_slicer[seed][s]) $fdisplay(out, "unknown slicer %0d %0d %0d", seed, s, code);
              reported_slicer[seed][s] = 1'b1;
              decision = {1'b0, !code[5]};
            end
            meas_counts[8 * s +: 8] <= decision[0] ? 8'(4 * MEAS_CYCLES) : 8'd0;
          end
        end
      end
    end

    always @(posedge clk) if (done) begin
      $fdisplay(out, "offset %0d %0d %h", seed, error, trims_value);
      offset_done_seen[seed] <= 1'b1;
    end

    // zq_cal, stopped when the comparator trims are done
    logic        zq_cmp, zq_in_sel, zq_cal_on, zq_busy, zq_done, result_write;
    logic [7:0]  pu_a, pd_a, pu_b, pd_b;
    logic [1:0]  ref_sel;
    logic [5:0]  zq_trim;
    logic [3:0]  zq_error;
    logic [17:0] zq_trims;
    logic [23:0] result_pu, result_pd;
    logic        zq_started;

    zq_cal zq (
      .clk, .rst_n, .start, .start_code(8'd128), .wait_cycles(4'd3), .votes(5'd5), .trim_polarity(TRIM_POLARITY),
      .cmp(zq_cmp), .pu_a, .pd_a, .pu_b, .pd_b, .in_sel(zq_in_sel), .ref_sel, .cal(zq_cal_on), .trim(zq_trim),
      .busy(zq_busy), .done(zq_done), .error(zq_error), .trims(zq_trims), .result_write, .result_pu, .result_pd
    );

    always_comb begin
      logic [1:0] decision;
      decision = zq_table[(seed * 3 + ref_sel) * 64 + zq_trim];
      zq_cmp = decision == UNKNOWN ? !zq_trim[5] : decision[0];
    end

    // A vote reads the decision two cycles late through the synchroniser, on the trim of the wait before it.
    always @(posedge clk) if (zq_cal_on && zq.state == 4'd2 && ref_sel < 2'd3) begin
      logic [1:0] entry;
      entry = zq_table[(seed * 3 + ref_sel) * 64 + zq_trim];
      if (entry == UNKNOWN || ^entry === 1'bx) begin
        if (!reported_zq[seed][ref_sel]) $fdisplay(out, "unknown zq %0d %0d %0d", seed, ref_sel, zq_trim);
        reported_zq[seed][ref_sel] = 1'b1;
      end
    end

    always @(posedge clk) begin
      if (zq_busy && zq_cal_on) zq_started <= 1'b1;
      if (zq_started && !zq_done_seen[seed] && (!zq_cal_on || !zq_busy)) begin
        $fdisplay(out, "zq %0d %0d %h", seed, zq_error, zq_trims);
        zq_done_seen[seed] <= 1'b1;
      end
    end
    initial zq_started = 1'b0;
  end

  initial begin
    $readmemh(SLICER_TABLE, slicer_table);
    $readmemh(ZQ_TABLE, zq_table);
    out = $fopen(OUT, "w");
    offset_done_seen = '0;
    zq_done_seen = '0;
    // Nonblocking, so that every engine samples start on the same edge whatever the order of the processes
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    for (int cycle = 0; cycle < LIMIT; cycle++) begin
      @(posedge clk);
      if (&offset_done_seen && &zq_done_seen) begin
        $fdisplay(out, "end %0d", cycle);
        $fclose(out);
        $finish;
      end
    end
    $fdisplay(out, "timeout %0d", LIMIT);
    $fclose(out);
    $finish;
  end

endmodule
