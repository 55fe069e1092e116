// Controller wrapper for d_cosim
module controller_cosim (
  // The d_cosim shim shifts an int to reach each bit, so every port stays
  // below 32 bits. All ports share one width class because Verilator sorts
  // ports by class, and within a class it keeps their declared order.
  input  logic [30:0] pins_in,
  output logic [27:0] pins_out0,
  output logic [27:0] pins_out1,
  output logic [27:0] pins_out2,
  output logic [27:0] pins_out3,
  output logic [24:0] pins_out4
);

  logic        clk;
  logic        rst_n;
  logic        enable;
  logic        up;
  logic [6:0]  dt;
  logic [3:1]  droop;
  logic [3:1]  rise;
  logic [3:1]  async_latch;
  logic [3:1]  bleed_latch;
  logic [1:0]  range_select;
  logic [5:0]  start;
  logic [63:0] coarse_on;
  logic [63:0] fine_on;
  logic [3:1]  clra;
  logic [3:1]  clrb;
  logic        ena;
  logic        enw;
  logic        locked;

  // Unpack inputs. The shim takes the MSB of a port first, so each
  // concatenation lists the nodes in the order of the d_cosim instance.
  assign {clk, rst_n, enable, up,
          dt[0], dt[1], dt[2], dt[3], dt[4], dt[5], dt[6],
          droop[1], droop[2], droop[3],
          rise[1], rise[2], rise[3],
          async_latch[1], async_latch[2], async_latch[3],
          bleed_latch[1], bleed_latch[2], bleed_latch[3],
          range_select[0], range_select[1],
          start[0], start[1], start[2], start[3], start[4], start[5]} = pins_in;

  controller core (
    .CLK       (clk),
    .RST_N     (rst_n),
    .EN        (enable),
    .UP        (up),
    .DT        (dt),
    .DROOP     (droop),
    .RISE      (rise),
    .ASYNC     (async_latch),
    .BLEED     (bleed_latch),
    .RANGE     (range_select),
    .START     (start),
    .COARSE_ON (coarse_on),
    .FINE_ON   (fine_on),
    .CLRA      (clra),
    .CLRB      (clrb),
    .ENA       (ena),
    .ENW       (enw),
    .LOCKED    (locked)
  );

  // reverse the thermometers so unit 0 comes first
  logic [63:0] coarse_listed;
  logic [63:0] fine_listed;

  for (genvar unit = 0; unit < 64; unit++) begin : g_listed
    assign coarse_listed[63 - unit] = coarse_on[unit];
    assign fine_listed[63 - unit] = fine_on[unit];
  end

  // pack outputs
  assign {pins_out0, pins_out1, pins_out2, pins_out3, pins_out4} =
      {coarse_listed, fine_listed,
       clra[1], clra[2], clra[3],
       clrb[1], clrb[2], clrb[3],
       ena, enw, locked};

endmodule
