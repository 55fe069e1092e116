// Controller tables and formats
package controller_pkg;

  // code formats
  localparam int CODE_BITS = 16;
  localparam int FRACTION_BITS = 10;
  localparam int TOTAL_BITS = 18;
  localparam int RATIO_BITS = 10;
  localparam int RATIO_FRACTION_BITS = 7;
  localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

  // The coarse loop first acts at this edge, counting the edge that loads START and
  // raises ENA and ENS as the first. The quantizer's outputs and the strength code are
  // valid up to 180 ns after enable at ss, so they are first read from the falling-edge
  // capture 190 ns after the first edge.
  localparam int WAKE_CLOCKS = 11;

  // Least total that a droop estimate starts from, 2 coarse units in U6.10. A code of 0
  // times any ratio stays 0. The floor doubles on each consecutive clock whose droop
  // estimate starts from it, up to 32 units.
  localparam logic [CODE_BITS-1:0] FLOOR_MIN = 16'd2048;
  localparam int FLOOR_DOUBLINGS = 4;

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

  // strength class of the pass devices, one step a factor of about 1.27
  function automatic logic [2:0] strength_select(input logic [1:0] range_select,
                                                 input logic [1:0] strength);
    return 3'(range_select) + 3'(strength[0]) + 3'(strength[1]);
  endfunction

  // Segment weights in coarse units, U6.10, segment 3 first. These are placeholders
  // until the segment cells are drawn up. They assume design currents of 3.3, 6.6 and
  // 13.6 mA (async, V_OUT = 0.85 V) and 1.1, 3.3 and 18.1 mA (bleeder) at every class,
  // and one pass finger's current from schematic operating points at ss, tt and ff.

  // An async weight is the enabled width over 12 um, a quarter unit a finger.
  function automatic logic [3:1][CODE_BITS-1:0] async_weights(input logic [2:0] select);
    case (select)
      3'd0: return {16'd16384, 16'd7936, 16'd4096};
      3'd1: return {16'd12800, 16'd6144, 16'd3072};
      3'd2: return {16'd9984, 16'd4864, 16'd2304};
      3'd3: return {16'd7680, 16'd3840, 16'd1792};
      3'd4: return {16'd6144, 16'd3072, 16'd1536};
      3'd5: return {16'd5120, 16'd2560, 16'd1280};
      3'd6: return {16'd4096, 16'd2048, 16'd1024};
      default: return {16'd3072, 16'd1536, 16'd768};
    endcase
  endfunction

  // A bleeder weight is the sink current near V_OUT = 1.0 V over one coarse unit's
  // current at V_SD = V_DO. Classes below RANGE or above RANGE + 2 cannot occur, and
  // their entries extend the table by 1.27 a class.
  function automatic logic [3:1][CODE_BITS-1:0] bleed_weights(input logic [1:0] range_select,
                                                              input logic [2:0] select);
    case (range_select)
      2'd0:
        case (select)
          3'd0: return {16'd45002, 16'd8205, 16'd2735};
          3'd1: return {16'd37349, 16'd6809, 16'd2270};
          3'd2: return {16'd29819, 16'd5437, 16'd1812};
          3'd3: return {16'd23479, 16'd4281, 16'd1427};
          3'd4: return {16'd18488, 16'd3371, 16'd1124};
          3'd5: return {16'd14557, 16'd2654, 16'd885};
          3'd6: return {16'd11462, 16'd2090, 16'd697};
          default: return {16'd9026, 16'd1646, 16'd549};
        endcase
      2'd1:
        case (select)
          3'd0: return {16'd32599, 16'd5943, 16'd1981};
          3'd1: return {16'd25669, 16'd4680, 16'd1560};
          3'd2: return {16'd21393, 16'd3900, 16'd1300};
          3'd3: return {16'd17144, 16'd3126, 16'd1042};
          3'd4: return {16'd13499, 16'd2461, 16'd820};
          3'd5: return {16'd10629, 16'd1938, 16'd646};
          3'd6: return {16'd8369, 16'd1526, 16'd509};
          default: return {16'd6590, 16'd1202, 16'd401};
        endcase
      2'd2:
        case (select)
          3'd0: return {16'd27326, 16'd4982, 16'd1661};
          3'd1: return {16'd21516, 16'd3923, 16'd1308};
          3'd2: return {16'd16942, 16'd3089, 16'd1030};
          3'd3: return {16'd14174, 16'd2584, 16'd861};
          3'd4: return {16'd11398, 16'd2078, 16'd693};
          3'd5: return {16'd8975, 16'd1636, 16'd545};
          3'd6: return {16'd7067, 16'd1288, 16'd429};
          default: return {16'd5565, 16'd1015, 16'd338};
        endcase
      default:
        case (select)
          3'd0: return {16'd26493, 16'd4830, 16'd1610};
          3'd1: return {16'd20861, 16'd3803, 16'd1268};
          3'd2: return {16'd16426, 16'd2995, 16'd998};
          3'd3: return {16'd12934, 16'd2358, 16'd786};
          3'd4: return {16'd10850, 16'd1978, 16'd659};
          3'd5: return {16'd8749, 16'd1595, 16'd532};
          3'd6: return {16'd6889, 16'd1256, 16'd419};
          default: return {16'd5424, 16'd989, 16'd330};
        endcase
    endcase
  endfunction

endpackage
