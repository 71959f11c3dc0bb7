// PRBS7, 15 or 31 source of 32 bits a word clock cycle, shared by the pins
module prbs_gen
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [1:0]  select,
  output logic [31:0] word
);

  logic [30:0] history;
  logic [46:0] first_half, second_half;
  assign first_half = prbs_step16(history, 16'd0, 1'b0, select);
  assign second_half = prbs_step16(first_half[46:16], 16'd0, 1'b0, select);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '1;
      word <= '0;
    end else if (run) begin
      history <= second_half[46:16];
      word <= {second_half[15:0], first_half[15:0]};
    end
  end

endmodule
