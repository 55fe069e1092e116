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
  logic [1:0]  STR = 2'b01;
  logic [1:0]  RANGE = '0;
  logic [5:0]  START = '0;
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

  // Power up with a typical strength code, so SEL = RANGE + 1 from the first loop edge.
  task automatic power_up(input logic [5:0] start, input logic [1:0] range_select);
    START = start;
    RANGE = range_select;
    STR = 2'b01;
    DT = DT_IN_RANGE;
    DROOP = '0;
    RISE = '0;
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

  // check the windows off and every segment held clear
  task automatic check_held(input string name);
    check({name, " ENW"}, int'(ENW), 0);
    check({name, " HOLDA held"}, int'(HOLDA), 7);
    check({name, " CLRB held"}, int'(CLRB), 7);
  endtask

  // check the windows armed with the given holds and clears
  task automatic check_armed(input string name, input logic [3:1] async_hold, input logic [3:1] bleed_clear);
    check({name, " ENW"}, int'(ENW), 1);
    check({name, " HOLDA"}, int'(HOLDA), int'(async_hold));
    check({name, " CLRB"}, int'(CLRB), int'(bleed_clear));
  endtask

  // Halve the gain with alternating decisions until LOCK. Every clock reads V_OUT
  // in range, so the windows are armed from the first one.
  task automatic halve_to_lock(input string name, input int expected);
    int clocks = 0;
    int disarmed = 0;
    UP = 1'b1;
    do begin
      tick();
      clocks++;
      if (ENW !== 1'b1 || HOLDA !== 3'b000 || CLRB !== 3'b000) disarmed++;
      if (!LOCKED) UP = !UP;
    end while (!LOCKED && clocks < 10);
    check({name, " clocks with the windows off in gain halving"}, disarmed, 0);
    check({name, " LOCKED"}, int'(LOCKED), 1);
    check_code({name, " lock code"}, expected);
    check_armed({name, " lock entry"}, 3'b000, 3'b000);
  endtask

  // take gain halving from START = 1 at RANGE 3 into LOCK at 1 + 1/64
  task automatic enter_lock();
    power_up(6'd1, 2'd3);
    halve_to_lock("START 1 at RANGE 3", 65);
  endtask

  // run one estimate from a preloaded code at the first loop edge
  task automatic estimate_case(input string name, input logic [5:0] start, input logic [1:0] range_select,
                               input logic [6:0] dt_word, input int expected);
    $display("estimate: %s", name);
    power_up(start, range_select);
    DT = dt_word;
    tick();
    check_code({name, " code"}, expected);
    check_held(name);
    DT = DT_IN_RANGE;
    tick();
    check_held({name, " next clock"});
    power_down();
  endtask

  // Apply one clock of segments on once armed. The windows stay low, so every hold
  // and clear that the estimate raises falls at the next edge.
  task automatic segment_estimate(input string name, input logic [6:0] dt_word, input logic [3:1] async_on,
                                  input logic [3:1] bleed_on, input logic [3:1] async_hold, input int expected);
    DT = dt_word;
    ASYNC = async_on;
    BLEED = bleed_on;
    tick();
    check_code({name, " code"}, expected);
    check_armed(name, async_hold, bleed_on);
    check({name, " LOCKED"}, int'(LOCKED), 0);
    ASYNC = '0;
    BLEED = '0;
    DT = DT_IN_RANGE;
  endtask

  // Check the code held over the settling clocks after an estimate from the window
  // alone, whatever DT and UP show.
  task automatic settle(input string name, input int expected);
    for (int clock = 1; clock <= controller_pkg::SETTLE_CLOCKS; clock++) begin
      UP = !UP;
      tick();
      check_code($sformatf("%s, settling clock %0d", name, clock), expected);
    end
  endtask

  initial begin
    $display("controller_tb: reset");
    #15 RST_N = 1'b1;
    repeat (4) tick();

    // estimate arithmetic at the first loop edge
    estimate_case("droop 30 mV at RANGE 1", 6'd20, 2'd1, DT_DROOP_30, 1510);
    estimate_case("rise 60 mV at RANGE 0", 6'd40, 2'd0, DT_RISE_60, 1020);
    estimate_case("ratio clamped at 0.25", 6'd40, 2'd0, DT_RISE_120, 640);
    estimate_case("saturation at 63 + 1023/1024", 6'd40, 2'd0, DT_DROOP_120, 4095);
    // an empty code starts from the floor of 128 LSBs: 128 x 282/128 = 282, 17 fine units
    estimate_case("floor from an empty code at droop 120 mV", 6'd0, 2'd0, DT_DROOP_120, 17);

    // The floor doubles while each droop estimate starts from it, 128 x 176/128 = 176,
    // then 256 to 32768 times 176/128, and the code then grows by the ratio alone,
    // 45056 x 176/128 = 61952, until it saturates. Every estimate comes from the window
    // alone, so settling clocks separate them, and they keep the doubling count.
    $display("floor doubling from an empty code at RANGE 3");
    power_up(6'd0, 2'd3);
    DT = DT_DROOP_120;
    tick(); check_code("floor of 1/8 unit", 11); settle("floor of 1/8 unit", 11);
    tick(); check_code("floor of 1/4 unit", 22); settle("floor of 1/4 unit", 22);
    tick(); check_code("floor of 1/2 unit", 44); settle("floor of 1/2 unit", 44);
    tick(); check_code("floor of 1 unit", 88); settle("floor of 1 unit", 88);
    tick(); check_code("floor of 2 units", 176); settle("floor of 2 units", 176);
    tick(); check_code("floor of 4 units", 352); settle("floor of 4 units", 352);
    tick(); check_code("floor of 8 units", 704); settle("floor of 8 units", 704);
    tick(); check_code("floor of 16 units", 1408); settle("floor of 16 units", 1408);
    tick(); check_code("floor of 32 units", 2816); settle("floor of 32 units", 2816);
    tick(); check_code("code above the floor", 3872); settle("code above the floor", 3872);
    tick(); check_code("saturation", 4095);
    check_held("floor doubling");
    power_down();

    // After six floored estimates (176 to 5632) an in-range clock steps the code down by
    // 1/4 unit to 5376, and the next droop starts from the code, 5376 x 176/128 = 7392,
    // since the floor is back at 1/8 unit. A floor still doubled would be 8 units and
    // give 11264.
    $display("floor back at 1/8 unit after a clock without one");
    power_up(6'd0, 2'd3);
    DT = DT_DROOP_120;
    tick(); check_code("floor of 1/8 unit", 11); settle("floor of 1/8 unit", 11);
    tick(); check_code("floor of 1/4 unit", 22); settle("floor of 1/4 unit", 22);
    tick(); check_code("floor of 1/2 unit", 44); settle("floor of 1/2 unit", 44);
    tick(); check_code("floor of 1 unit", 88); settle("floor of 1 unit", 88);
    tick(); check_code("floor of 2 units", 176); settle("floor of 2 units", 176);
    tick(); check_code("floor of 4 units", 352);
    DT = DT_IN_RANGE;
    settle("floor of 4 units", 352);
    UP = 1'b0;
    tick(); check_code("gain step of 1/4", 336);
    check_armed("first clock in range", 3'b000, 3'b000);
    DT = DT_DROOP_120;
    tick(); check_code("droop from the code", 462);
    power_down();

    // armed holds and clears at RANGE 0, class 1, then no lockout on a segment
    $display("armed holds at RANGE 0, lock exit on the bleeder");
    power_up(6'd10, 2'd0);
    halve_to_lock("RANGE 0", 683);
    check("class at RANGE 0, typical", int'(SEL), 1);
    // 10928 - (2262 + 7042 + 39195) is below 0, and no floor applies in range
    segment_estimate("saturation at 0 on all bleeders", DT_IN_RANGE, 3'b000, 3'b111, 3'b000, 0);
    // 13312 x 166/128 = 17264
    segment_estimate("async 3 at droop 30 mV", DT_DROOP_30, 3'b100, 3'b000, 3'b100, 1079);

    $display("no lockout: twelve clocks with bleeder 1 on and its window high");
    DT = DT_IN_RANGE;
    BLEED = 3'b001;
    RISE = 3'b001;
    for (int clock = 1; clock <= 12; clock++) begin
      tick();
      check($sformatf("ENW after %0d clocks", clock), int'(ENW), 1);
      check($sformatf("CLRB after %0d clocks", clock), int'(CLRB), 1);
    end
    // 17264 less 2262 on each clock reaches 0 on the eighth
    check_code("code after twelve estimates", 0);
    check("not locked", int'(LOCKED), 0);
    BLEED = '0;
    tick(); check("CLRB held while RISE[1] is high", int'(CLRB), 1);
    RISE = '0;
    tick(); check_armed("released after RISE[1] falls", 3'b000, 3'b000);
    power_down();
    check_held("after power-down");

    // segment 3 leaves segments 1 and 2 out at RANGE 2, class 3
    $display("armed holds at RANGE 2, lock exit on droop 60 mV");
    power_up(6'd10, 2'd2);
    halve_to_lock("RANGE 2", 661);
    check("class at RANGE 2, typical", int'(SEL), 3);
    DT = DT_DROOP_60; tick(); check("one clock of droop 60 mV keeps lock", int'(LOCKED), 1);
    DT = DT_DROOP_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    // 10576 x 159/128 = 13137 code LSBs
    check_code("estimate at droop 60 mV", 821);
    check_armed("kept on the exit", 3'b000, 3'b000);
    // (13137 + 8960) x 189/128 = 32627, segments 1 and 2 left out. The exit came from the
    // window alone, and a segment on the settling clock after it is answered at once.
    segment_estimate("all async with segment 3 at droop 120 mV", DT_DROOP_120, 3'b111, 3'b000, 3'b100, 2039);
    // (32627 + 2048 + 4352) x 189/128 = 57625, and HOLDA[3] falls since DROOP[3] was low
    segment_estimate("async 1 and 2 at droop 120 mV", DT_DROOP_120, 3'b011, 3'b000, 3'b011, 3601);
    // 57625 - 16493 = 41132
    segment_estimate("bleeder 3 in range", DT_IN_RANGE, 3'b000, 3'b100, 3'b000, 2570);
    tick();
    check_armed("released", 3'b000, 3'b000);
    power_down();

    // holds and clears that wait for their windows at RANGE 3, class 4
    $display("armed holds at RANGE 3, lock exit on rise 60 mV");
    power_up(6'd30, 2'd3);
    halve_to_lock("RANGE 3", 1963);
    check("class at RANGE 3, typical", int'(SEL), 4);
    DT = DT_RISE_60; tick(); check("one clock of rise 60 mV keeps lock", int'(LOCKED), 1);
    DT = DT_RISE_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    // 31408 x 104/128 = 25519
    check_code("estimate at rise 60 mV", 1594);
    check_armed("kept on the exit", 3'b000, 3'b000);
    // 25519 + 1536 - 653 = 26402
    DROOP = 3'b001;
    RISE = 3'b001;
    segment_estimate("async 1 against bleeder 1", DT_IN_RANGE, 3'b001, 3'b001, 3'b001, 1650);
    repeat (3) begin
      tick();
      check_armed("held while both windows are high", 3'b001, 3'b001);
    end
    DROOP = '0;
    tick(); check_armed("HOLDA[1] falls after DROOP[1]", 3'b000, 3'b001);
    RISE = '0;
    tick(); check_armed("CLRB[1] falls after RISE[1]", 3'b000, 3'b000);
    power_down();

    // gain sizing and halving
    $display("gain halving from 20 at RANGE 1");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    check_armed("armed at the first step", 3'b000, 3'b000);
    UP = 1'b1; tick(); check_code("same direction keeps 1", 1408);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1376);
    UP = 1'b1; tick(); check_code("reversal to 1/4", 1392);
    UP = 1'b0; tick(); check_code("reversal to 1/8", 1384);
    UP = 1'b1; tick(); check_code("reversal to 1/16", 1388);
    UP = 1'b0; tick(); check_code("reversal to 1/32", 1386);
    check("not locked at 1/32", int'(LOCKED), 0);
    check_armed("at 1/32", 3'b000, 3'b000);
    UP = 1'b1; tick(); check_code("reversal to 1/64", 1387);
    check("locked at 1/64", int'(LOCKED), 1);
    check_armed("lock entry", 3'b000, 3'b000);
    // 22192 + 5120 - 3879 = 23433
    segment_estimate("lock exit on async 2 and bleeder 2", DT_IN_RANGE, 3'b010, 3'b010, 3'b010, 1464);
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
    DT = DT_IN_RANGE; settle("estimate at rise 120 mV", 944);
    UP = 1'b0; tick(); check_code("gain 4 kept", 688);
    DT = DT_RISE_120; tick(); check_code("second estimate at rise 120 mV", 172);
    DT = DT_IN_RANGE; settle("second estimate at rise 120 mV", 172);
    UP = 1'b0; tick(); check_code("step saturated at 0", 0);
    check_armed("step saturated at 0", 3'b000, 3'b000);
    power_down();
    power_up(6'd1, 2'd3);
    UP = 1'b1; tick(); check_code("gain of 1/32 at code 1", 66);
    power_down();
    power_up(6'd0, 2'd2);
    UP = 1'b1; tick(); check_code("gain of 1/64 at code 0", 1);
    check("locked on first step", int'(LOCKED), 1);
    check_armed("locked on first step", 3'b000, 3'b000);
    power_down();

    $display("gain kept through a brief exit, renewed on a segment");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    UP = 1'b0; tick(); check_code("reversal to 1/2", 1312);
    DT = DT_DROOP_30; tick(); check_code("estimate on exit", 1547);
    DT = DT_IN_RANGE; settle("estimate on exit", 1547);
    UP = 1'b0; tick(); check_code("gain 1/2 kept", 1515);
    // 24252 + 2432 = 26684
    ASYNC = 3'b001; tick(); check_code("estimate with async 1", 1667);
    check_armed("estimate with async 1", 3'b001, 3'b000);
    // 26684 + 2048 = 28732
    ASYNC = '0; UP = 1'b1; tick(); check_code("fresh gain of 2", 1795);
    power_down();

    // From 20 units at RANGE 1, 20480 x 151/128 = 24160 and 24160 x 151/128 = 28501.
    // The first in-range read sizes a fresh gain, 28501 x 23/256 = 2560, so 2 units.
    $display("settling clocks and arming at wake-up");
    power_up(6'd20, 2'd1);
    DT = DT_DROOP_30;
    tick(); check_code("first estimate at droop 30 mV", 1510);
    check_held("first estimate");
    settle("first estimate", 1510);
    check_held("settling out of range");
    tick(); check_code("second estimate after settling", 1781);
    check_held("second estimate");
    DT = DT_IN_RANGE;
    settle("second estimate", 1781);
    check_held("settling in range");
    UP = 1'b1; tick(); check_code("fresh gain of 2 at the first read in range", 1909);
    check_armed("first read in range", 3'b000, 3'b000);
    check("not locked at the arming edge", int'(LOCKED), 0);
    DT = DT_DROOP_60; tick(); check_armed("kept armed out of range", 3'b000, 3'b000);
    power_down();
    check_held("after power-down");

    // Once armed, a window estimate from 1344 gives 21504 x 151/128 = 25368, and async 1 on
    // the next clock gives (25368 + 2432) x 151/128 = 32795 at once. No settling clock
    // follows a segment, and the renewed gain is 32795 x 23/256 = 2946, so 2 units.
    $display("segment answered at once while the code settles");
    power_up(6'd20, 2'd1);
    UP = 1'b1; tick(); check_code("first step of 1", 1344);
    DT = DT_DROOP_30; tick(); check_code("window estimate", 1585);
    ASYNC = 3'b001; tick(); check_code("async 1 on the settling clock", 2049);
    check_armed("async 1 on the settling clock", 3'b001, 3'b000);
    ASYNC = '0; DT = DT_IN_RANGE; UP = 1'b0;
    tick(); check_code("gain step right after the segment", 1921);
    check_armed("released", 3'b000, 3'b000);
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
    // 1040 is above the floor, 1040 x 152/128 = 1235
    check_code("estimate at droop 60 mV from the code", 77);
    check_armed("DT[1] exit", 3'b000, 3'b000);
    // the exit came from the window alone, so the code settles, then 1235 x 152/128 = 1466
    settle("DT[1] exit", 77);
    tick(); check_code("second estimate at droop 60 mV", 91);
    power_down();

    $display("lock: unlock on DT[5] high for two clocks");
    enter_lock();
    DT = DT_RISE_60; tick(); check("one clock of DT[5] keeps lock", int'(LOCKED), 1);
    DT = DT_RISE_60; tick(); check("unlocked on the second clock", int'(LOCKED), 0);
    check_code("estimate at rise 60 mV", 52);
    check_armed("DT[5] exit", 3'b000, 3'b000);
    DT = DT_IN_RANGE;
    settle("DT[5] exit", 52);
    check_armed("DT[5] exit settled", 3'b000, 3'b000);
    power_down();

    $display("lock: unlock on a segment");
    enter_lock();
    // 1040 - 659 - 1978 is below 0
    segment_estimate("bleeders 1 and 2 in range, floored at 0", DT_IN_RANGE, 3'b000, 3'b011, 3'b000, 0);
    power_down();
    enter_lock();
    // the same on a droop starts from the floor, 128 x 140/128 = 140, 8 fine units
    segment_estimate("bleeders 1 and 2 at droop 30 mV, from the floor", DT_DROOP_30, 3'b000, 3'b011, 3'b000, 8);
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
    check("ENS low at power-down", int'(ENS), 0);
    check("SEL cleared at power-down", int'(SEL), 0);
    check("HOLDA set at power-down", int'(HOLDA), 7);
    check("CLRB set at power-down", int'(CLRB), 7);
    check_code("codes cleared at power-down", 0);
    tick(); check("ENA held one clock later", int'(ENA), 1);
    tick(); check("ENA low two clocks later", int'(ENA), 0);
    repeat (5) tick();
    check("ENA stays low", int'(ENA), 0);
    check("HOLDA held", int'(HOLDA), 7);
    check_code("codes stay cleared", 0);

    // The strength code changes during wake-up. Only the value at the capture 190 ns
    // after the first edge, between the tenth and eleventh edges, reaches SEL.
    $display("wake-up sequence");
    START = 6'd12;
    RANGE = 2'd1;
    STR = 2'b11;
    DT = DT_DROOP_30;
    EN = 1'b1;
    tick(); check("ENA low one clock after EN", int'(ENA), 0);
    tick(); check("ENA low two clocks after EN", int'(ENA), 0);
    tick();
    check("ENA at the first edge", int'(ENA), 1);
    check("ENS at the first edge", int'(ENS), 1);
    check("SEL at the first edge", int'(SEL), 0);
    check_code("START at the first edge", 768);
    check_held("first edge");
    for (int edge_number = 2; edge_number < controller_pkg::WAKE_CLOCKS; edge_number++) begin
      tick();
      check_held($sformatf("edge %0d", edge_number));
      check_code($sformatf("START held at edge %0d", edge_number), 768);
      check($sformatf("ENS high at edge %0d", edge_number), int'(ENS), 1);
      check($sformatf("SEL held at edge %0d", edge_number), int'(SEL), 0);
    end
    STR = 2'b01;
    #10 STR = 2'b11;
    tick();
    check_code("estimate at the first loop edge", 906);
    check_held("first loop edge");
    check("ENS low at the first loop edge", int'(ENS), 0);
    check("SEL from the capture at 190 ns", int'(SEL), 2);
    DT = DT_IN_RANGE;
    settle("estimate at the first loop edge", 906);
    check_held("settled in range");
    // 14496 + 688 = 15184
    halve_to_lock("wake-up", 949);
    check("SEL held after a later strength change", int'(SEL), 2);
    check("ENS stays low", int'(ENS), 0);

    $display("power-down during wake-up");
    power_down();
    EN = 1'b1;
    do tick(); while (!ENA);
    check("ENS with ENA", int'(ENS), 1);
    EN = 1'b0;
    tick();
    tick();
    tick(); check("ENA held after EN low in wake-up", int'(ENA), 1);
    check("ENS low after EN low in wake-up", int'(ENS), 0);
    check("ENW stays low", int'(ENW), 0);
    tick();
    tick(); check("ENA low after wake-up abort", int'(ENA), 0);

    $display("controller_tb: %0d checks, failures = %0d", checks, failures);
    if (failures != 0) $fatal(1, "controller_tb failed");
    $finish;
  end

endmodule
