// Controller reset test
`timescale 1ns / 1ps

module reset_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        EN = 1'b1;
  logic        UP = 1'b0;
  logic [6:0]  DT = 7'b0000011;
  logic [3:1]  DROOP = '0;
  logic [3:1]  RISE = '0;
  logic [3:1]  ASYNC = '0;
  logic [3:1]  BLEED = '0;
  logic [1:0]  STR = 2'b01;
  logic [1:0]  RANGE = 2'd1;
  logic [5:0]  START = 6'd20;
  logic [63:0] COARSE_ON;
  logic [63:0] FINE_ON;
  logic [3:1]  HOLDA;
  logic [3:1]  CLRB;
  logic [2:0]  SEL;
  logic        ENA;
  logic        ENW;
  logic        ENS;
  logic        LOCKED;

  controller dut (.*);

  always #10 CLK = ~CLK;

  // stop a test that hangs
  initial begin
    #200_000;
    $fatal(1, "timed out");
  end

  int failures = 0;
  int checks = 0;
  bit watching = 1'b0;

  // Icarus reports a concatenation as unknown even when every bit is known,
  // so the outputs are gathered in one vector first.
  logic [140:0] outputs;
  assign outputs = {COARSE_ON, FINE_ON, HOLDA, CLRB, SEL, ENA, ENW, ENS, LOCKED};
  int unknown_clocks = 0;

  function automatic int count_ones(input logic [63:0] bits);
    int total = 0;
    for (int unit = 0; unit < 64; unit++) total += int'(bits[unit]);
    return total;
  endfunction

  task automatic check(input string name, input int got, input int expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("  FAIL %s: got %0d, expected %0d", name, got, expected);
    end else begin
      $display("  pass %s = %0d", name, got);
    end
  endtask

  task automatic tick();
    @(posedge CLK);
    #2;
  endtask

  // flag unknown outputs on both clock edges once reset was asserted
  always @(CLK) begin
    if (watching) begin
      #1;
      if ($isunknown(outputs)) begin
        if (unknown_clocks == 0) $display("  FAIL unknown output at %0d ns: %b", $time, outputs);
        unknown_clocks++;
      end
    end
  end

  int seed;
  int edge_count;

  initial begin
    seed = 7;

    $display("reset_tb: flops start unknown");
    #5;
    checks++;
    if (!$isunknown(outputs)) begin
      failures++;
      $display("  FAIL outputs known before reset, so the test cannot see a missing reset");
    end

    // assert reset between clock edges
    $display("reset asserted with EN high");
    #8 RST_N = 1'b0;
    #1;
    watching = 1'b1;
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("  FAIL unknown output right after RST_N fell");
    end
    check("ENA in reset", int'(ENA), 0);
    check("ENW in reset", int'(ENW), 0);
    check("ENS in reset", int'(ENS), 0);
    check("SEL in reset", int'(SEL), 0);
    check("HOLDA in reset", int'(HOLDA), 7);
    check("CLRB in reset", int'(CLRB), 7);
    check("LOCKED in reset", int'(LOCKED), 0);
    check("coarse units in reset", count_ones(COARSE_ON), 0);
    check("fine units in reset", count_ones(FINE_ON), 0);
    repeat (5) tick();
    check("ENA held off in reset", int'(ENA), 0);

    // release off the clock edge and wait for the wake sequence
    $display("reset released with EN high");
    #7 RST_N = 1'b1;
    edge_count = 0;
    do begin
      tick();
      edge_count++;
    end while (!ENA && edge_count < 10);
    check("ENA rises within 10 clocks", int'(ENA), 1);
    $display("  ENA rose %0d clocks after release", edge_count);
    check("START preload with ENA", count_ones(COARSE_ON), 20);
    check("ENS with ENA", int'(ENS), 1);
    check("ENW low at the first edge", int'(ENW), 0);
    for (int edge_number = 2; edge_number < controller_pkg::WAKE_CLOCKS; edge_number++) begin
      tick();
      check($sformatf("ENW low at edge %0d", edge_number), int'(ENW), 0);
      check($sformatf("HOLDA held at edge %0d", edge_number), int'(HOLDA), 7);
      check($sformatf("code held at edge %0d", edge_number), count_ones(COARSE_ON), 20);
    end
    tick();
    check("estimate at the first loop edge", count_ones(COARSE_ON), 23);
    check("ENW low while out of range", int'(ENW), 0);
    check("ENS low at the first loop edge", int'(ENS), 0);
    check("SEL at the first loop edge", int'(SEL), 2);

    // random inputs, looking for unknowns
    $display("random inputs for 2000 clocks");
    repeat (2000) begin
      @(posedge CLK);
      #3;
      DT = 7'(($random(seed) & 32'h7f));
      DROOP = 3'($random(seed));
      RISE = 3'($random(seed));
      ASYNC = 3'($random(seed));
      BLEED = 3'($random(seed));
      STR = 2'($random(seed));
      UP = 1'($random(seed));
      if (($random(seed) & 32'hff) == 0) EN = !EN;
    end

    // reset in the middle of a run
    $display("reset asserted while running");
    EN = 1'b1;
    repeat (10) tick();
    #5 RST_N = 1'b0;
    #1;
    check("ENA cleared by reset", int'(ENA), 0);
    check("ENW cleared by reset", int'(ENW), 0);
    check("ENS cleared by reset", int'(ENS), 0);
    check("SEL cleared by reset", int'(SEL), 0);
    check("HOLDA set by reset", int'(HOLDA), 7);
    check("coarse units cleared by reset", count_ones(COARSE_ON), 0);
    repeat (3) tick();
    RST_N = 1'b1;
    repeat (10) tick();
    check("ENA back after reset", int'(ENA), 1);

    checks++;
    if (unknown_clocks != 0) failures++;
    $display("  %0d clock edges with an unknown output", unknown_clocks);
    $display("reset_tb: %0d checks, failures = %0d", checks, failures);
    if (failures != 0) $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule
