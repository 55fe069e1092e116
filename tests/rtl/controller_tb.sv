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
    do tick(); while (!ENA);
    repeat (controller_pkg::WAKE_CLOCKS - 2) tick();
  endtask

  task automatic power_down();
    EN = 1'b0;
    do tick(); while (ENA);
    tick();
  endtask

  // check the windows off and every latch held clear
  task automatic check_held(input string name);
    check({name, " ENW"}, int'(ENW), 0);
    check({name, " CLRA held"}, int'(CLRA), 7);
    check({name, " CLRB held"}, int'(CLRB), 7);
  endtask

  // check the windows armed with the given clears
  task automatic check_armed(input string name, input logic [3:1] async_clear, input logic [3:1] bleed_clear);
    check({name, " ENW"}, int'(ENW), 1);
    check({name, " CLRA"}, int'(CLRA), int'(async_clear));
    check({name, " CLRB"}, int'(CLRB), int'(bleed_clear));
  endtask

  // Halve the gain with alternating decisions until LOCK. This must follow
  // power_up, because every clock before the lock entry must hold the windows off.
  task automatic halve_to_lock(input string name, input int expected);
    int clocks = 0;
    int early = 0;
    UP = 1'b1;
    do begin
      tick();
      clocks++;
      if (!LOCKED) begin
        if (ENW !== 1'b0 || CLRA !== 3'b111 || CLRB !== 3'b111) early++;
        UP = !UP;
      end
    end while (!LOCKED && clocks < 10);
    check({name, " clocks with the windows on before LOCK"}, early, 0);
    check({name, " LOCKED"}, int'(LOCKED), 1);
    check_code({name, " lock code"}, expected);
    check_armed({name, " lock entry"}, 3'b000, 3'b000);
  endtask

  // take gain halving from START = 1 at RANGE 3 into LOCK at 1 + 1/64
  task automatic enter_lock();
    power_up(6'd1, 2'd3);
    halve_to_lock("START 1 at RANGE 3", 65);
  endtask

  // run one estimate from a preloaded code before the first lock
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
    check_held(name);
    ASYNC = '0;
    BLEED = '0;
    DT = DT_IN_RANGE;
    tick();
    check_held({name, " next clock"});
    power_down();
  endtask

  // apply one clock of set latches once armed
  task automatic latch_estimate(input string name, input logic [6:0] dt_word, input logic [3:1] async_set,
                                input logic [3:1] bleed_set, input int expected);
    DT = dt_word;
    ASYNC = async_set;
    BLEED = bleed_set;
    tick();
    check_code({name, " code"}, expected);
    check_armed(name, async_set, bleed_set);
    check({name, " LOCKED"}, int'(LOCKED), 0);
    ASYNC = '0;
    BLEED = '0;
    DT = DT_IN_RANGE;
  endtask

  initial begin
    $display("controller_tb: reset");
    #15 RST_N = 1'b1;
    repeat (4) tick();

    // estimate arithmetic before the first lock
    estimate_case("droop 30 mV at RANGE 1", 6'd20, 2'd1, DT_DROOP_30, 3'b000, 3'b000, 1510);
    estimate_case("rise 60 mV at RANGE 0", 6'd40, 2'd0, DT_RISE_60, 3'b000, 3'b000, 1020);
    estimate_case("ratio clamped at 0.25", 6'd40, 2'd0, DT_RISE_120, 3'b000, 3'b000, 640);
    estimate_case("saturation at 63 + 1023/1024", 6'd40, 2'd0, DT_DROOP_120, 3'b000, 3'b000, 4095);
    // an empty code starts from the floor of 128 LSBs: 128 x 282/128 = 282, 17 in 1/64 units
    estimate_case("floor from an empty code at droop 120 mV", 6'd0, 2'd0, DT_DROOP_120, 3'b000, 3'b000, 17);
    // (10 + 9.25 + 9.5) x 189/128 = 42.45 coarse units
    estimate_case("async 2 and 3 at droop 120 mV", 6'd10, 2'd2, DT_DROOP_120, 3'b110, 3'b000, 2716);

    // Alternating decisions from a first gain of 1 or 1/2 coarse unit lock
    // 688 or 336 code LSBs above START.
    $display("armed clears at RANGE 0, lock exit on the bleeder");
    power_up(6'd10, 2'd0);
    halve_to_lock("RANGE 0", 683);
    latch_estimate("saturation at 0 on all bleeders", DT_IN_RANGE, 3'b000, 3'b111, 0);
    // 18 x 166/128 = 23.34
    latch_estimate("async 3 at droop 30 mV", DT_DROOP_30, 3'b100, 3'b000, 1494);
    // The third clock in a row with a latch set still applies its estimate,
    // (23904 - 2468) x 51/128 = 8540 code LSBs, but disarms the windows.
    $display("chatter: a third latched clock in a row disarms the windows");
    DT = DT_RISE_60;
    BLEED = 3'b010;
    tick();
    check_code("bleeder 2 at rise 60 mV code", 533);
    check_held("bleeder 2 at rise 60 mV, third latched clock");
    BLEED = '0;
    DT = DT_IN_RANGE;
    tick();
    check_held("still disarmed before the next lock");
    power_down();
    check_held("after power-down");

    $display("armed clears at RANGE 2, lock exit on droop 60 mV");
    power_up(6'd10, 2'd2);
    halve_to_lock("RANGE 2", 661);
    DT = DT_DROOP_60; tick(); check("one clock of droop 60 mV keeps lock", int'(LOCKED), 1);
    DT = DT_DROOP_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    // 10576 x 159/128 = 13137 code LSBs
    check_code("estimate at droop 60 mV", 821);
    check_armed("kept on the exit", 3'b000, 3'b000);
    // (13137 + 9472 + 9728) x 189/128 = 47747
    latch_estimate("async 2 and 3 at droop 120 mV", DT_DROOP_120, 3'b110, 3'b000, 2984);
    // 47747 - 24297 = 23450
    latch_estimate("bleeder 3 in range", DT_IN_RANGE, 3'b000, 3'b100, 1465);
    tick();
    check_armed("released", 3'b000, 3'b000);
    power_down();

    $display("armed clears at RANGE 3, lock exit on rise 60 mV");
    power_up(6'd30, 2'd3);
    halve_to_lock("RANGE 3", 1963);
    DT = DT_RISE_60; tick(); check("one clock of rise 60 mV keeps lock", int'(LOCKED), 1);
    DT = DT_RISE_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    // 31408 x 104/128 = 25519
    check_code("estimate at rise 60 mV", 1594);
    check_armed("kept on the exit", 3'b000, 3'b000);
    // 25519 + 256 - 290 = 25485
    latch_estimate("async 1 against bleeder 1", DT_IN_RANGE, 3'b001, 3'b001, 1592);
    tick();
    check_armed("released", 3'b000, 3'b000);
    power_down();

    // gain sizing and halving
    $display("gain halving from 20 at RANGE 1");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    check_held("first step");
    UP = 1'b1; tick(); check_code("same direction keeps 1", 1408);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1376);
    UP = 1'b1; tick(); check_code("reversal to 1/4", 1392);
    UP = 1'b0; tick(); check_code("reversal to 1/8", 1384);
    UP = 1'b1; tick(); check_code("reversal to 1/16", 1388);
    UP = 1'b0; tick(); check_code("reversal to 1/32", 1386);
    check("not locked at 1/32", int'(LOCKED), 0);
    check_held("at 1/32");
    UP = 1'b1; tick(); check_code("reversal to 1/64", 1387);
    check("locked at 1/64", int'(LOCKED), 1);
    check_armed("lock entry", 3'b000, 3'b000);
    // 22192 + 13312 - 1673 = 33831
    latch_estimate("lock exit on async 2 and bleeder 2", DT_IN_RANGE, 3'b010, 3'b010, 2114);
    tick();
    check_armed("released", 3'b000, 3'b000);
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
    check_held("step saturated at 0");
    power_down();
    power_up(6'd1, 2'd3);
    UP = 1'b1; tick(); check_code("gain of 1/32 at code 1", 66);
    power_down();
    power_up(6'd0, 2'd2);
    UP = 1'b1; tick(); check_code("gain of 1/64 at code 0", 1);
    check("locked on first step", int'(LOCKED), 1);
    check_armed("locked on first step", 3'b000, 3'b000);
    power_down();

    $display("gain kept through a brief exit, renewed on a latch");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1312);
    DT = DT_DROOP_30; tick(); check_code("estimate on exit", 1547);
    DT = DT_IN_RANGE; UP = 1'b0; tick(); check_code("gain 1/2 kept", 1515);
    // 24252 + 512 = 24764
    ASYNC = 3'b001; tick(); check_code("estimate with async 1", 1547);
    check_held("estimate with async 1");
    // 24764 + 2048 = 26812
    ASYNC = '0; UP = 1'b1; tick(); check_code("fresh gain of 2", 1675);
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
    check_armed("four equal moves", 3'b000, 3'b000);
    UP = 1'b1; tick(); check_code("fresh gain of 1/32", 69);
    check_armed("fresh gain", 3'b000, 3'b000);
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
    check_armed("DT[1] exit", 3'b000, 3'b000);
    power_down();

    $display("lock: unlock on DT[5] high for two clocks");
    enter_lock();
    DT = DT_RISE_60; tick(); check("one clock of DT[5] keeps lock", int'(LOCKED), 1);
    DT = DT_RISE_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    check_code("estimate at rise 60 mV", 52);
    check_armed("DT[5] exit", 3'b000, 3'b000);
    power_down();

    $display("lock: unlock on a latch");
    enter_lock();
    // 1040 - 290 - 871 is below 0
    latch_estimate("bleeders 1 and 2, floored at 0", DT_IN_RANGE, 3'b000, 3'b011, 0);
    power_down();

    // power-down and wake-up sequencing
    $display("power-down sequence");
    enter_lock();
    EN = 1'b0;
    tick(); check("armed one clock after EN low", int'(ENW), 1);
    tick(); check("armed two clocks after EN low", int'(ENW), 1);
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
    check_held("first edge");
    for (int edge_number = 2; edge_number < controller_pkg::WAKE_CLOCKS; edge_number++) begin
      tick();
      check_held($sformatf("edge %0d", edge_number));
      check_code($sformatf("START held at edge %0d", edge_number), 768);
    end
    tick();
    check_code("estimate at the first loop edge", 906);
    check_held("first loop edge");
    DT = DT_IN_RANGE;
    // 14496 + 688 = 15184
    halve_to_lock("wake-up", 949);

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
