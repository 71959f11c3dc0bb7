// Glitch-free choice of one of the 16 RX clocks for the shared checker. Each input
// enables itself on its own falling edges, two flops deep, once the selection names
// it and every other input has let go, so a switch never cuts a pulse short. A
// clock that has stopped cannot let go, so the selection moves only between
// running clocks.
module clock_select (
  input  logic        rst_n,
  input  logic [15:0] clocks,
  input  logic [3:0]  select,
  output logic        clock
);

  logic [15:0] enable;

  for (genvar i = 0; i < 16; i++) begin : inputs
    logic [1:0] sync;
    logic others_off;
    assign others_off = (enable & ~(16'd1 << i)) == '0;

    always_ff @(negedge clocks[i] or negedge rst_n) begin
      if (!rst_n) sync <= '0;
      else sync <= {sync[0], select == 4'(i) && others_off};
    end
    assign enable[i] = sync[1];
  end

  assign clock = |(clocks & enable);

endmodule
