// Controller wrapper for d_cosim
module controller_cosim (
  // The d_cosim shim shifts an int to reach each bit, so every port stays below 32
  // bits. Verilator sorts ports by width class and keeps their declared order within
  // a class, so the Makefile checks the order that the netlist expects.
  input  logic [15:0] pins_in0,
  input  logic [16:0] pins_in1,
  output logic [27:0] pins_out0,
  output logic [27:0] pins_out1,
  output logic [27:0] pins_out2,
  output logic [27:0] pins_out3,
  output logic [28:0] pins_out4
);

  logic        clk;
  logic        rst_n;
  logic        enable;
  logic        up;
  logic [6:0]  dt;
  logic [3:1]  droop;
  logic [3:1]  rise;
  logic [3:1]  async_on;
  logic [3:1]  bleed_on;
  logic [1:0]  strength;
  logic [1:0]  range_select;
  logic [5:0]  start;
  logic [63:0] coarse_on;
  logic [63:0] fine_on;
  logic [3:1]  holda;
  logic [3:1]  clrb;
  logic [2:0]  select;
  logic        ena;
  logic        enw;
  logic        ens;
  logic        locked;

  // Unpack inputs. The shim takes the MSB of a port first, so each concatenation
  // lists the nodes in the order of the d_cosim instance. The 16-bit vector comes
  // first in Verilator's order, so it takes the first 16 nodes.
  assign {clk, rst_n, enable, up,
          dt[0], dt[1], dt[2], dt[3], dt[4], dt[5], dt[6],
          droop[1], droop[2], droop[3],
          rise[1], rise[2]} = pins_in0;
  assign {rise[3],
          async_on[1], async_on[2], async_on[3],
          bleed_on[1], bleed_on[2], bleed_on[3],
          strength[0], strength[1],
          range_select[0], range_select[1],
          start[0], start[1], start[2], start[3], start[4], start[5]} = pins_in1;

  controller core (
    .CLK       (clk),
    .RST_N     (rst_n),
    .EN        (enable),
    .UP        (up),
    .DT        (dt),
    .DROOP     (droop),
    .RISE      (rise),
    .ASYNC     (async_on),
    .BLEED     (bleed_on),
    .STR       (strength),
    .RANGE     (range_select),
    .START     (start),
    .COARSE_ON (coarse_on),
    .FINE_ON   (fine_on),
    .HOLDA     (holda),
    .CLRB      (clrb),
    .SEL       (select),
    .ENA       (ena),
    .ENW       (enw),
    .ENS       (ens),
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
       holda[1], holda[2], holda[3],
       clrb[1], clrb[2], clrb[3],
       select[0], select[1], select[2],
       ena, enw, ens, locked};

endmodule
