// Shared types and functions of the pin logic
package dq_pkg;

  // PRBS select
  localparam logic [1:0] PRBS7 = 2'd0;
  localparam logic [1:0] PRBS15 = 2'd1;
  localparam logic [1:0] PRBS31 = 2'd2;

  // TX modes
  localparam logic [1:0] TX_IDLE = 2'd0;
  localparam logic [1:0] TX_DATA = 2'd1;
  localparam logic [1:0] TX_PRBS = 2'd2;
  localparam logic [1:0] TX_LEVEL = 2'd3;

  // Training stages
  localparam logic [3:0] STAGE_IDLE = 4'd0;
  localparam logic [3:0] STAGE_RESET = 4'd1;
  localparam logic [3:0] STAGE_ZQ = 4'd2;
  localparam logic [3:0] STAGE_OFFSET = 4'd3;
  localparam logic [3:0] STAGE_JOINT = 4'd4;
  localparam logic [3:0] STAGE_VREF = 4'd5;
  localparam logic [3:0] STAGE_STROBE = 4'd6;
  localparam logic [3:0] STAGE_CHECK = 4'd7;
  localparam logic [3:0] STAGE_DONE = 4'd8;

  // Error codes
  localparam logic [3:0] ERROR_NONE = 4'd0;
  localparam logic [3:0] ERROR_TIMEOUT = 4'd1;
  localparam logic [3:0] ERROR_ZQ_TRIM = 4'd2;
  localparam logic [3:0] ERROR_ZQ_RAIL = 4'd3;
  localparam logic [3:0] ERROR_ZQ_DITHER_RAIL = 4'd4;
  localparam logic [3:0] ERROR_ZQ_WINDOW = 4'd5;
  localparam logic [3:0] ERROR_ZQ_COUNT = 4'd6;
  localparam logic [3:0] ERROR_OFFSET_RANGE = 4'd7;
  localparam logic [3:0] ERROR_NO_EYE = 4'd8;
  localparam logic [3:0] ERROR_NO_LOCK = 4'd9;
  localparam logic [3:0] ERROR_VREF_WINDOW = 4'd10;
  localparam logic [3:0] ERROR_STROBE_WINDOW = 4'd11;
  localparam logic [3:0] ERROR_CHECK = 4'd12;

  // Sixteen bits in time order (bit 0 first). history[0] is the newest bit. With
  // follow set the history takes the received bits (self-synchronous hunt),
  // otherwise its own predictions (free run).
  // Each polynomial runs its own copy and the select comes last, which keeps the
  // select out of the chain from one predicted bit to the next.
  function automatic logic [46:0] prbs_step16(input logic [30:0] history, input logic [15:0] received,
                                              input logic follow, input logic [1:0] select);
    logic [2:0][46:0] result;
    // One tap pair a polynomial, so b[n] = b[n - a] ^ b[n - b]
    for (int polynomial = 0; polynomial < 3; polynomial++) begin
      logic [30:0] state;
      logic [15:0] bits;
      state = history;
      for (int j = 0; j < 16; j++) begin
        case (polynomial)
          0: bits[j] = state[5] ^ state[6];
          1: bits[j] = state[13] ^ state[14];
          default: bits[j] = state[27] ^ state[30];
        endcase
        state = {state[29:0], follow ? received[j] : bits[j]};
      end
      result[polynomial] = {state, bits};
    end
    case (select)
      PRBS7: return result[0];
      PRBS15: return result[1];
      PRBS31, 2'd3: return result[2];
    endcase
  endfunction

  // Thermometer to bits by counting ones, so a single bubble costs one symbol
  function automatic logic [15:0] decode(input logic [23:0] thermometer);
    logic [15:0] bits;
    for (int i = 0; i < 8; i++) begin
      logic [2:0] t;
      t = thermometer[3 * i +: 3];
      bits[2 * i] = (t[0] & t[1]) | (t[0] & t[2]) | (t[1] & t[2]);
      bits[2 * i + 1] = ^t;
    end
    return bits;
  endfunction

  function automatic logic [5:0] gray6(input logic [5:0] code);
    return code ^ (code >> 1);
  endfunction

  // Signed trim to the cells' sign-magnitude (bit 5 set for negative)
  function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
    logic [6:0] magnitude;
    magnitude = value[6] ? 7'(-value) : 7'(value);
    return {value[6] && magnitude != 0, magnitude[4:0]};
  endfunction

endpackage
