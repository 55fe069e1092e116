// Controller tables and formats
package controller_pkg;

  // code formats
  localparam int CODE_BITS = 16;
  localparam int FRACTION_BITS = 10;
  localparam int TOTAL_BITS = 18;
  localparam int RATIO_BITS = 10;
  localparam int RATIO_FRACTION_BITS = 7;
  localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

  // The coarse loop first acts at this edge, counting the edge that loads START as
  // the first. The quantizer's outputs are valid up to 170 ns after ENA at ss, so
  // the loop waits 200 ns.
  localparam int WAKE_CLOCKS = 11;

  // Consecutive clocks with a latch set after which the windows are disarmed until
  // the next LOCK, so that async and bleeder cannot relax against each other.
  localparam int CHATTER_CLOCKS = 3;

  // Least total that a droop estimate starts from, 1/8 coarse unit in U6.10. A
  // code of 0 times any ratio stays 0, so without it a loop whose windows are
  // disarmed could never climb back from an empty code.
  localparam int ESTIMATE_FLOOR = 128;

  // gain exponents in code LSBs, 1/64 to 4 coarse units
  localparam int GAIN_MIN_EXPONENT = 4;
  localparam int GAIN_MAX_EXPONENT = 12;

  // ratio clamp, 0.25 to 4 in U3.7
  localparam logic [RATIO_BITS-1:0] RATIO_MIN = 10'd32;
  localparam logic [RATIO_BITS-1:0] RATIO_MAX = 10'd512;

  // droop levels read from DT
  localparam logic [2:0] LEVEL_DROOP_120 = 3'd0;
  localparam logic [2:0] LEVEL_DROOP_60 = 3'd1;
  localparam logic [2:0] LEVEL_DROOP_30 = 3'd2;
  localparam logic [2:0] LEVEL_IN_RANGE = 3'd3;
  localparam logic [2:0] LEVEL_RISE_30 = 3'd4;
  localparam logic [2:0] LEVEL_RISE_60 = 3'd5;
  localparam logic [2:0] LEVEL_RISE_120 = 3'd6;

  // Entries are (V_DO + dV) / V_DO rounded to U3.7, with V_DO = 0.10, 0.17, 0.25
  // and 0.32 V and dV = +120, +60, +30, 0, -30, -60, -120 mV for levels 0 to 6.
  // Each row lists level 6 first.
  function automatic logic [RATIO_BITS-1:0] ratio_entry(input logic [1:0] range_select,
                                                        input logic [2:0] level);
    logic [6:0][RATIO_BITS-1:0] row;
    case (range_select)
      2'd0: row = {10'd32, 10'd51, 10'd90, 10'd128, 10'd166, 10'd205, 10'd282};
      2'd1: row = {10'd38, 10'd83, 10'd105, 10'd128, 10'd151, 10'd173, 10'd218};
      2'd2: row = {10'd67, 10'd97, 10'd113, 10'd128, 10'd143, 10'd159, 10'd189};
      default: row = {10'd80, 10'd104, 10'd116, 10'd128, 10'd140, 10'd152, 10'd176};
    endcase
    return (level > LEVEL_RISE_120) ? 10'd128 : row[level];
  endfunction

  // async segment weights in coarse units, U6.10, segment 3 first
  // Segments are built of coarse-unit fingers, so a weight is the count of fingers
  // that the range entry enables, in coarse units (0.5, 13, 18 at RANGE 0 and 1).
  function automatic logic [3:1][CODE_BITS-1:0] async_weights(input logic [1:0] range_select);
    case (range_select)
      2'd0: return {16'd18432, 16'd13312, 16'd512};
      2'd1: return {16'd18432, 16'd13312, 16'd512};
      2'd2: return {16'd9728, 16'd9472, 16'd384};
      default: return {16'd7680, 16'd5376, 16'd256};
    endcase
  endfunction

  // bleeder segment weights in coarse units, U6.10, segment 3 first
  // Sink current at V_OUT = 1.0 V over one coarse unit's current at V_SD = V_DO,
  // both at tt with VIN = 1.0 V + V_DO, from operating points of the two devices.
  function automatic logic [3:1][CODE_BITS-1:0] bleed_weights(input logic [1:0] range_select);
    case (range_select)
      2'd0: return {16'd58419, 16'd2468, 16'd823};
      2'd1: return {16'd39595, 16'd1673, 16'd558};
      2'd2: return {16'd24297, 16'd1003, 16'd334};
      default: return {16'd21088, 16'd871, 16'd290};
    endcase
  endfunction

endpackage
