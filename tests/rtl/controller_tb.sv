// Controller directed test
`timescale 1ns / 1ps

module controller_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b0;
  logic        UP = 1'b0;
  logic [6:0]  DT = 7'b0001111;
  logic [3:1]  DROOP = '0;
  logic [3:1]  RISE = '0;
  logic [3:1]  ASYNC = '0;
  logic [3:1]  BLEED = '0;
  logic [1:0]  RANGE = '0;
  logic [5:0]  START = '0;
  logic [63:0] COARSE_ON;
  logic [63:0] FINE_ON;
  logic [3:1]  CLRA;
  logic [3:1]  CLRB;
  logic        ENA;
  logic        ENW;
  logic        LOCKED;

  controller dut (.*);

  always #10 CLK = ~CLK;

  // stop a test that hangs
  initial begin
    #100_000;
    $fatal(1, "timed out");
  end

  int failures = 0;
  int checks = 0;

  // DT words by droop level
  localparam logic [6:0] DT_DROOP_120 = 7'b0000000;
  localparam logic [6:0] DT_DROOP_60 = 7'b0000001;
  localparam logic [6:0] DT_DROOP_30 = 7'b0000011;
  localparam logic [6:0] DT_IN_RANGE = 7'b0001111;
  localparam logic [6:0] DT_RISE_60 = 7'b0111111;
  localparam logic [6:0] DT_RISE_120 = 7'b1111111;

  function automatic int count_ones(input logic [63:0] bits);
    int total = 0;
    for (int unit = 0; unit < 64; unit++) total += int'(bits[unit]);
    return total;
  endfunction

  function automatic bit is_thermometer(input logic [63:0] bits);
    return (bits & (bits + 64'd1)) == 64'd0;
  endfunction

  // total code in fine units
  function automatic int code_fine_units();
    return 64 * count_ones(COARSE_ON) + count_ones(FINE_ON);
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

  task automatic check_code(input string name, input int expected);
    if (!is_thermometer(COARSE_ON) || !is_thermometer(FINE_ON)) begin
      checks++;
      failures++;
      $display("  FAIL %s: outputs are not thermometer codes", name);
    end
    check(name, code_fine_units(), expected);
  endtask

  // Step one clock. Inputs set before the call are captured on the falling
  // edge and used at the rising edge; outputs are read 2 ns after it.
  task automatic tick();
    @(posedge CLK);
    #2;
  endtask

  task automatic power_up(input logic [5:0] start, input logic [1:0] range_select);
    START = start;
    RANGE = range_select;
    DT = DT_IN_RANGE;
    ASYNC = '0;
    BLEED = '0;
    EN = 1'b1;
    do tick(); while (!ENW);
  endtask

  task automatic power_down();
    EN = 1'b0;
    do tick(); while (ENA);
    tick();
  endtask

  // take gain halving from START = 1 at RANGE 3 into LOCK at 1 + 1/64
  task automatic enter_lock();
    power_up(6'd1, 2'd3);
    UP = 1'b1;
    tick();
    UP = 1'b0;
    tick();
    check("lock entry code", code_fine_units(), 65);
    check("lock entry LOCKED", int'(LOCKED), 1);
  endtask

  // run one estimate from a preloaded code
  task automatic estimate_case(input string name, input logic [5:0] start, input logic [1:0] range_select,
                               input logic [6:0] dt_word, input logic [3:1] async_set,
                               input logic [3:1] bleed_set, input int expected);
    $display("estimate: %s", name);
    power_up(start, range_select);
    DT = dt_word;
    ASYNC = async_set;
    BLEED = bleed_set;
    tick();
    check_code({name, " code"}, expected);
    check({name, " CLRA"}, int'(CLRA), int'(async_set));
    check({name, " CLRB"}, int'(CLRB), int'(bleed_set));
    ASYNC = '0;
    BLEED = '0;
    DT = DT_IN_RANGE;
    tick();
    check({name, " CLRA released"}, int'(CLRA), 0);
    check({name, " CLRB released"}, int'(CLRB), 0);
    power_down();
  endtask

  initial begin
    $display("controller_tb: reset");
    #15 RST_N = 1'b1;
    repeat (4) tick();

    // estimate arithmetic
    estimate_case("droop 30 mV at RANGE 1", 6'd20, 2'd1, DT_DROOP_30, 3'b000, 3'b000, 1510);
    estimate_case("rise 60 mV at RANGE 0", 6'd40, 2'd0, DT_RISE_60, 3'b000, 3'b000, 1020);
    estimate_case("ratio clamped at 0.25", 6'd40, 2'd0, DT_RISE_120, 3'b000, 3'b000, 640);
    estimate_case("saturation at 63 + 1023/1024", 6'd40, 2'd0, DT_DROOP_120, 3'b000, 3'b000, 4095);
    estimate_case("saturation at 0", 6'd10, 2'd0, DT_IN_RANGE, 3'b000, 3'b111, 0);
    estimate_case("async 2 and 3 at droop 120 mV", 6'd10, 2'd2, DT_DROOP_120, 3'b110, 3'b000, 2291);
    estimate_case("async 1 against bleeder 1", 6'd30, 2'd3, DT_IN_RANGE, 3'b001, 3'b001, 1981);

    // gain sizing and halving
    $display("gain halving from 20 at RANGE 1");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    UP = 1'b1; tick(); check_code("same direction keeps 1", 1408);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1376);
    UP = 1'b1; tick(); check_code("reversal to 1/4", 1392);
    UP = 1'b0; tick(); check_code("reversal to 1/8", 1384);
    UP = 1'b1; tick(); check_code("reversal to 1/16", 1388);
    UP = 1'b0; tick(); check_code("reversal to 1/32", 1386);
    check("not locked at 1/32", int'(LOCKED), 0);
    UP = 1'b1; tick(); check_code("reversal to 1/64", 1387);
    check("locked at 1/64", int'(LOCKED), 1);
    power_down();

    $display("gain sizing limits");
    power_up(6'd63, 2'd0);
    UP = 1'b1; tick(); check_code("step saturated at 63 + 1023/1024", 4095);
    power_down();
    power_up(6'd63, 2'd0);
    UP = 1'b0; tick(); check_code("gain clamped at 4", 3776);
    DT = DT_RISE_120; tick(); check_code("estimate at rise 120 mV", 944);
    DT = DT_IN_RANGE; tick(); check_code("gain 4 kept", 688);
    DT = DT_RISE_120; tick(); check_code("second estimate at rise 120 mV", 172);
    DT = DT_IN_RANGE; tick(); check_code("step saturated at 0", 0);
    power_down();
    power_up(6'd1, 2'd3);
    UP = 1'b1; tick(); check_code("gain of 1/32 at code 1", 66);
    power_down();
    power_up(6'd0, 2'd2);
    UP = 1'b1; tick(); check_code("gain of 1/64 at code 0", 1);
    check("locked on first step", int'(LOCKED), 1);
    power_down();

    $display("gain kept through a brief exit, renewed on a latch");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1312);
    DT = DT_DROOP_30; tick(); check_code("estimate on exit", 1547);
    DT = DT_IN_RANGE; UP = 1'b0; tick(); check_code("gain 1/2 kept", 1515);
    ASYNC = 3'b001; tick(); check_code("estimate with async 1", 1803);
    check("async 1 cleared", int'(CLRA), 1);
    ASYNC = '0; UP = 1'b1; tick(); check_code("fresh gain of 2", 1931);
    power_down();

    // fine shift register
    $display("lock: moves every second clock, carry both ways, four equal moves");
    enter_lock();
    UP = 1'b1; tick(); check_code("no move on the first clock", 65);
    UP = 1'b0; tick(); check_code("move down", 64);
    UP = 1'b1; tick(); check_code("no move between decisions", 64);
    UP = 1'b0; tick(); check_code("carry down", 64);
    check("carry down coarse units", count_ones(COARSE_ON), 0);
    check("carry down fine units", count_ones(FINE_ON), 64);
    UP = 1'b0; tick();
    UP = 1'b1; tick(); check_code("carry up", 64);
    check("carry up coarse units", count_ones(COARSE_ON), 1);
    check("carry up fine units", count_ones(FINE_ON), 0);
    tick();
    UP = 1'b1; tick(); check_code("second move up", 65);
    tick();
    UP = 1'b1; tick(); check_code("third move up", 66);
    check("locked after three equal moves", int'(LOCKED), 1);
    tick();
    UP = 1'b1; tick(); check_code("fourth move up", 67);
    check("unlocked after four equal moves", int'(LOCKED), 0);
    UP = 1'b1; tick(); check_code("fresh gain of 1/32", 69);
    power_down();

    $display("lock: unlock on DT[1] low for two clocks");
    enter_lock();
    DT = DT_DROOP_30; UP = 1'b1; tick(); check("DT[2] low keeps lock", int'(LOCKED), 1);
    DT = DT_DROOP_60; UP = 1'b1; tick(); check("one clock of DT[1] low keeps lock", int'(LOCKED), 1);
    check_code("move up while DT[1] low", 66);
    DT = DT_IN_RANGE; tick(); check("lock held", int'(LOCKED), 1);
    DT = DT_DROOP_60; UP = 1'b0; tick(); check_code("move down", 65);
    check("lock held after one clock", int'(LOCKED), 1);
    DT = DT_DROOP_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    check_code("estimate at droop 60 mV", 77);
    power_down();

    $display("lock: unlock on DT[5] high for two clocks");
    enter_lock();
    DT = DT_RISE_60; tick(); check("one clock of DT[5] keeps lock", int'(LOCKED), 1);
    DT = DT_RISE_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    check_code("estimate at rise 60 mV", 52);
    power_down();

    $display("lock: unlock on a latch");
    enter_lock();
    BLEED = 3'b001; tick(); check("unlocked by bleeder 1", int'(LOCKED), 0);
    check_code("estimate less bleeder 1, floored at 0", 0);
    check("bleeder 1 cleared", int'(CLRB), 1);
    BLEED = '0;
    power_down();

    // power-down and wake-up sequencing
    $display("power-down sequence");
    power_up(6'd12, 2'd1);
    UP = 1'b1;
    repeat (3) tick();
    EN = 1'b0;
    tick(); check("active one clock after EN low", int'(ENW), 1);
    tick(); check("active two clocks after EN low", int'(ENW), 1);
    tick();
    check("ENW low at power-down", int'(ENW), 0);
    check("ENA held at power-down", int'(ENA), 1);
    check("CLRA set at power-down", int'(CLRA), 7);
    check("CLRB set at power-down", int'(CLRB), 7);
    check_code("codes cleared at power-down", 0);
    tick(); check("ENA held one clock later", int'(ENA), 1);
    tick(); check("ENA low two clocks later", int'(ENA), 0);
    repeat (5) tick();
    check("ENA stays low", int'(ENA), 0);
    check("CLRA held", int'(CLRA), 7);
    check_code("codes stay cleared", 0);

    $display("wake-up sequence");
    START = 6'd12;
    RANGE = 2'd1;
    DT = DT_DROOP_30;
    EN = 1'b1;
    tick(); check("ENA low one clock after EN", int'(ENA), 0);
    tick(); check("ENA low two clocks after EN", int'(ENA), 0);
    tick();
    check("ENA at the first edge", int'(ENA), 1);
    check_code("START at the first edge", 768);
    check("ENW low at the first edge", int'(ENW), 0);
    check("CLRA held at the first edge", int'(CLRA), 7);
    tick();
    check("ENW low at the second edge", int'(ENW), 0);
    check_code("START held at the second edge", 768);
    tick();
    check("ENW at the third edge", int'(ENW), 1);
    check("CLRA released at the third edge", int'(CLRA), 0);
    check_code("START held at the third edge", 768);
    tick();
    check_code("estimate at the fourth edge", 906);

    $display("power-down during wake-up");
    power_down();
    EN = 1'b1;
    do tick(); while (!ENA);
    EN = 1'b0;
    tick();
    tick();
    tick(); check("ENA held after EN low in wake-up", int'(ENA), 1);
    check("ENW stays low", int'(ENW), 0);
    tick();
    tick(); check("ENA low after wake-up abort", int'(ENA), 0);

    $display("controller_tb: %0d checks, failures = %0d", checks, failures);
    if (failures != 0) $fatal(1, "controller_tb failed");
    $finish;
  end

endmodule
