// patrol-rail controller
module controller
  import controller_pkg::*;
(
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        UP,
  input  logic [6:0]  DT,
  input  logic [3:1]  DROOP,
  input  logic [3:1]  RISE,
  input  logic [3:1]  ASYNC,
  input  logic [3:1]  BLEED,
  input  logic [1:0]  STR,
  input  logic [1:0]  RANGE,
  input  logic [5:0]  START,
  output logic [63:0] COARSE_ON,
  output logic [63:0] FINE_ON,
  output logic [3:1]  HOLDA,
  output logic [3:1]  CLRB,
  output logic [2:0]  SEL,
  output logic        ENA,
  output logic        ENW,
  output logic        ENS,
  output logic        LOCKED
);

  typedef enum logic [1:0] {
    OFF    = 2'd0,
    WAKE   = 2'd1,
    COARSE = 2'd2,
    LOCK   = 2'd3
  } state_t;

  // reset release synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // enable synchronizer
  logic [1:0] enable_sync;
  logic       enable;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], EN};
  end

  assign enable = enable_sync[1];

  // Capture the quantizer, windows, segment states and strength code on the falling
  // edge, so each input has a single capture flop and half a period to resolve. UP is
  // not captured here because the lock comparator launches it on this same edge, and a
  // falling-edge flop would only return the previous decision.
  // DT[3] is not read, because the lock comparator decides at the centre.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] dt_q;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:1] droop_q;
  logic [3:1] rise_q;
  logic [3:1] async_q;
  logic [3:1] bleed_q;
  logic [1:0] str_q;

  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      dt_q    <= '0;
      droop_q <= '0;
      rise_q  <= '0;
      async_q <= '0;
      bleed_q <= '0;
      str_q   <= '0;
    end else begin
      dt_q    <= DT;
      droop_q <= DROOP;
      rise_q  <= RISE;
      async_q <= ASYNC;
      bleed_q <= BLEED;
      str_q   <= STR;
    end
  end

  // state registers
  state_t               state;
  logic [CODE_BITS-1:0] code;
  logic [6:0]           fine_count;
  logic [3:0]           gain_exponent;
  logic                 gain_valid;
  logic                 last_up;
  logic [3:0]           wake_count;
  logic                 armed;
  logic [1:0]           disable_count;
  logic                 lock_phase;
  logic                 unlock_pending;
  logic [2:0]           same_count;
  logic [3:0]           floor_doublings;
  logic [1:0]           settle_count;

  state_t               state_next;
  logic [CODE_BITS-1:0] code_next;
  logic [6:0]           fine_next;
  logic [3:0]           gain_exponent_next;
  logic                 gain_valid_next;
  logic                 last_up_next;
  logic [3:0]           wake_count_next;
  logic                 armed_next;
  logic [1:0]           disable_count_next;
  logic                 lock_phase_next;
  logic                 unlock_pending_next;
  logic [2:0]           same_count_next;
  logic [3:0]           floor_doublings_next;
  logic [1:0]           settle_count_next;
  logic                 settling;
  logic                 estimate_loaded;
  logic [3:1]           holda_next;
  logic [3:1]           clrb_next;
  logic [2:0]           sel_next;
  logic                 ena_next;
  logic                 ens_next;

  // decode the captured window
  logic [2:0] level;
  logic       out_of_range;
  logic       segment_on;
  logic       unlock_level;

  always_comb begin
    if (dt_q[6]) level = LEVEL_RISE_120;
    else if (dt_q[5]) level = LEVEL_RISE_60;
    else if (dt_q[4]) level = LEVEL_RISE_30;
    else if (dt_q[2]) level = LEVEL_IN_RANGE;
    else if (dt_q[1]) level = LEVEL_DROOP_30;
    else if (dt_q[0]) level = LEVEL_DROOP_60;
    else level = LEVEL_DROOP_120;
  end

  assign out_of_range = !dt_q[2] || dt_q[4];
  assign segment_on = (|async_q) || (|bleed_q);
  assign unlock_level = !dt_q[1] || dt_q[5];

  // look up the ratios
  logic [RATIO_BITS-1:0] ratio;
  logic [RATIO_BITS-1:0] ratio_30;

  function automatic logic [RATIO_BITS-1:0] clamp_ratio(input logic [RATIO_BITS-1:0] value);
    if (value < RATIO_MIN) return RATIO_MIN;
    if (value > RATIO_MAX) return RATIO_MAX;
    return value;
  endfunction

  assign ratio = clamp_ratio(ratio_entry(RANGE, level));
  assign ratio_30 = clamp_ratio(ratio_entry(RANGE, LEVEL_DROOP_30));

  // sum the present code and the captured segments
  // With segment 3 on, segments 1 and 2 are only chattering at their windows, so they
  // are left out.
  logic [3:1][CODE_BITS-1:0] async_weight;
  logic [3:1][CODE_BITS-1:0] bleed_weight;
  logic [3:1]                async_counted;
  logic [TOTAL_BITS-1:0]     total;
  logic [TOTAL_BITS:0]       async_sum;
  logic [TOTAL_BITS:0]       bleed_sum;
  logic [TOTAL_BITS:0]       estimate_sum;

  assign async_weight = async_weights(SEL);
  assign bleed_weight = bleed_weights(RANGE, SEL);
  assign async_counted = async_q[3] ? 3'b100 : async_q;

  always_comb begin
    if (state == LOCK) total = {2'd0, code[CODE_BITS-1:FRACTION_BITS], 10'd0} + {7'd0, fine_count, 4'd0};
    else total = {2'd0, code};

    async_sum = {1'b0, total};
    bleed_sum = '0;
    for (int segment = 1; segment <= 3; segment++) begin
      if (async_counted[segment]) async_sum = async_sum + {3'd0, async_weight[segment]};
      if (bleed_q[segment]) bleed_sum = bleed_sum + {3'd0, bleed_weight[segment]};
    end

    estimate_sum = (async_sum > bleed_sum) ? async_sum - bleed_sum : '0;
  end

  // Start a droop estimate below the floor from the floor. Every droop ratio is above
  // 1, so the estimate never leaves less than the floor.
  logic [CODE_BITS-1:0]  floor_value;
  logic                  floor_start;
  logic [TOTAL_BITS:0]   estimate_base;

  assign floor_value = FLOOR_MIN << floor_doublings;
  assign floor_start = level < LEVEL_IN_RANGE && estimate_sum < {3'd0, floor_value};
  assign estimate_base = floor_start ? {3'd0, floor_value} : estimate_sum;

  // multiply by the ratio, truncate and saturate
  localparam int PRODUCT_BITS = TOTAL_BITS + RATIO_BITS + 1;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [PRODUCT_BITS-1:0] product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [PRODUCT_BITS-RATIO_FRACTION_BITS-1:0] product_code;
  logic [CODE_BITS-1:0] estimate;

  assign product = estimate_base * ratio;
  assign product_code = product[PRODUCT_BITS-1:RATIO_FRACTION_BITS];
  assign estimate = (product_code > {6'd0, CODE_MAX}) ? CODE_MAX : product_code[CODE_BITS-1:0];

  // size the first gain step
  logic [RATIO_BITS-1:0]            ratio_30_excess;
  logic [TOTAL_BITS+RATIO_BITS-1:0] gain_product;
  logic [3:0]                       gain_initial;

  always_comb begin
    ratio_30_excess = (ratio_30 > 10'd128) ? ratio_30 - 10'd128 : '0;
    gain_product = total * ratio_30_excess;
    gain_initial = 4'(GAIN_MIN_EXPONENT);
    for (int exponent = GAIN_MIN_EXPONENT + 1; exponent <= GAIN_MAX_EXPONENT; exponent++) begin
      if ((gain_product >> (RATIO_FRACTION_BITS + 1)) >= (28'd1 << exponent)) gain_initial = 4'(exponent);
    end
  end

  // step the code by the gain
  logic [3:0]           gain_step_exponent;
  logic [CODE_BITS:0]   gain_step;
  logic [CODE_BITS:0]   code_raised;
  logic [CODE_BITS-1:0] code_stepped;

  always_comb begin
    if (!gain_valid) gain_step_exponent = gain_initial;
    else if (UP != last_up && gain_exponent > 4'(GAIN_MIN_EXPONENT)) gain_step_exponent = gain_exponent - 4'd1;
    else gain_step_exponent = gain_exponent;

    gain_step = 17'd1 << gain_step_exponent;
    code_raised = {1'b0, code} + gain_step;
    if (UP) code_stepped = code_raised[CODE_BITS] ? CODE_MAX : code_raised[CODE_BITS-1:0];
    else code_stepped = ({1'b0, code} > gain_step) ? code - gain_step[CODE_BITS-1:0] : '0;
  end

  // move the fine units with carry
  logic [CODE_BITS-1:0] lock_code_next;
  logic [6:0]           lock_fine_next;
  logic [5:0]           coarse_count;

  assign coarse_count = code[CODE_BITS-1:FRACTION_BITS];

  always_comb begin
    lock_code_next = code;
    lock_fine_next = fine_count;
    if (UP) begin
      if (fine_count < 7'd64) lock_fine_next = fine_count + 7'd1;
      else if (coarse_count != 6'd63) begin
        lock_code_next[CODE_BITS-1:FRACTION_BITS] = coarse_count + 6'd1;
        lock_fine_next = 7'd0;
      end
    end else begin
      if (fine_count != 7'd0) lock_fine_next = fine_count - 7'd1;
      else if (coarse_count != 6'd0) begin
        lock_code_next[CODE_BITS-1:FRACTION_BITS] = coarse_count - 6'd1;
        lock_fine_next = 7'd64;
      end
    end
  end

  // fold the fine count back into the code
  logic [TOTAL_BITS-1:0] lock_total_next;
  logic [CODE_BITS-1:0]  lock_code_folded;

  assign lock_total_next = {2'd0, lock_code_next[CODE_BITS-1:FRACTION_BITS], 10'd0} + {7'd0, lock_fine_next, 4'd0};
  assign lock_code_folded = lock_total_next[TOTAL_BITS-1:CODE_BITS] != 2'd0 ? CODE_MAX : lock_total_next[CODE_BITS-1:0];

  // next state
  always_comb begin
    state_next = state;
    code_next = code;
    fine_next = fine_count;
    gain_exponent_next = gain_exponent;
    gain_valid_next = gain_valid;
    last_up_next = last_up;
    wake_count_next = wake_count;
    armed_next = armed;
    disable_count_next = disable_count;
    lock_phase_next = lock_phase;
    unlock_pending_next = unlock_pending;
    same_count_next = same_count;
    settle_count_next = settle_count;
    settling = 1'b0;
    estimate_loaded = 1'b0;
    sel_next = SEL;
    ena_next = 1'b1;
    ens_next = 1'b0;

    if (state != OFF && !enable) begin
      // Power down at once but hold the comparator bias for two more clocks.
      state_next = OFF;
      code_next = '0;
      fine_next = '0;
      armed_next = 1'b0;
      sel_next = '0;
      settle_count_next = '0;
      disable_count_next = 2'd2;
    end else begin
      case (state)
        OFF: begin
          armed_next = 1'b0;
          code_next = '0;
          fine_next = '0;
          sel_next = '0;
          settle_count_next = '0;
          if (enable) begin
            state_next = WAKE;
            code_next = {START, 10'd0};
            wake_count_next = '0;
            disable_count_next = 2'd0;
            ens_next = 1'b1;
          end else begin
            ena_next = disable_count > 2'd1;
            if (disable_count != 2'd0) disable_count_next = disable_count - 2'd1;
          end
        end

        WAKE: begin
          wake_count_next = wake_count + 4'd1;
          ens_next = 1'b1;
          if (wake_count == 4'(WAKE_CLOCKS - 3)) begin
            state_next = COARSE;
            gain_valid_next = 1'b0;
          end
        end

        COARSE: begin
          // The first loop edge reads the strength code captured 190 ns after enable
          // and holds the class until power-down.
          if (ENS) sel_next = strength_select(RANGE, str_q);

          // A segment carries the droop until an estimate counts it, so it is answered
          // at once, even while the code settles.
          if (segment_on) begin
            code_next = estimate;
            estimate_loaded = 1'b1;
            gain_valid_next = 1'b0;
            settle_count_next = '0;
          end else if (settle_count != '0) begin
            settling = 1'b1;
            settle_count_next = settle_count - 2'd1;
          end else if (out_of_range) begin
            code_next = estimate;
            estimate_loaded = 1'b1;
            settle_count_next = 2'(SETTLE_CLOCKS);
          end else begin
            // Arm the windows at the first clock that reads V_OUT inside the quantizer's
            // range. They stay off before it, because from 0 V every window fires and
            // async and bleeder take turns.
            armed_next = 1'b1;

            code_next = code_stepped;
            gain_exponent_next = gain_step_exponent;
            gain_valid_next = 1'b1;
            last_up_next = UP;
            if (gain_step_exponent == 4'(GAIN_MIN_EXPONENT)) begin
              state_next = LOCK;
              fine_next = {1'b0, code_stepped[FRACTION_BITS-1:4]};
              lock_phase_next = 1'b0;
              unlock_pending_next = 1'b0;
              same_count_next = '0;
            end
          end
        end

        LOCK: begin
          if (segment_on || (unlock_level && unlock_pending)) begin
            state_next = COARSE;
            code_next = estimate;
            estimate_loaded = 1'b1;
            gain_valid_next = 1'b0;
            settle_count_next = segment_on ? '0 : 2'(SETTLE_CLOCKS);
          end else begin
            unlock_pending_next = unlock_level;
            lock_phase_next = !lock_phase;
            if (lock_phase) begin
              code_next = lock_code_next;
              fine_next = lock_fine_next;
              last_up_next = UP;
              same_count_next = (same_count != 3'd0 && UP == last_up) ? same_count + 3'd1 : 3'd1;

              // Four moves the same way mean the error is beyond the fine loop,
              // so go back to gain halving with a fresh gain.
              if (same_count_next == 3'd4) begin
                state_next = COARSE;
                code_next = lock_code_folded;
                gain_valid_next = 1'b0;
              end
            end
          end
        end
      endcase
    end
  end

  // Double the floor on consecutive floored estimates. A settling clock between two
  // of them keeps the count.
  always_comb begin
    if (estimate_loaded && floor_start) floor_doublings_next = floor_doublings + 4'(floor_doublings != 4'(FLOOR_DOUBLINGS));
    else if (settling) floor_doublings_next = floor_doublings;
    else floor_doublings_next = '0;
  end

  // Hold off each async segment that an estimate counted and clear each bleeder segment
  // that it subtracted, until a capture after that edge shows the segment's own window
  // low. Every segment is held clear while the windows are disarmed.
  always_comb begin
    if (!armed_next) begin
      holda_next = '1;
      clrb_next = '1;
    end else begin
      holda_next = estimate_loaded ? async_counted : '0;
      clrb_next = estimate_loaded ? bleed_q : '0;
      if (armed) begin
        holda_next = holda_next | (HOLDA & droop_q);
        clrb_next = clrb_next | (CLRB & rise_q);
      end
    end
  end

  // thermometer coding
  function automatic logic [63:0] thermometer(input logic [6:0] count);
    logic [63:0] bits;
    for (int unit = 0; unit < 64; unit++) bits[unit] = 7'(unit) < count;
    return bits;
  endfunction

  logic [6:0] coarse_units_next;
  logic [6:0] fine_units_next;

  assign coarse_units_next = {1'b0, code_next[CODE_BITS-1:FRACTION_BITS]};
  assign fine_units_next = (state_next == LOCK) ? fine_next : {1'b0, code_next[FRACTION_BITS-1:4]};

  // registers
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      code <= '0;
      fine_count <= '0;
      gain_exponent <= 4'(GAIN_MIN_EXPONENT);
      gain_valid <= 1'b0;
      last_up <= 1'b0;
      wake_count <= '0;
      armed <= 1'b0;
      disable_count <= '0;
      lock_phase <= 1'b0;
      unlock_pending <= 1'b0;
      same_count <= '0;
      floor_doublings <= '0;
      settle_count <= '0;
      COARSE_ON <= '0;
      FINE_ON <= '0;
      HOLDA <= '1;
      CLRB <= '1;
      SEL <= '0;
      ENA <= 1'b0;
      ENW <= 1'b0;
      ENS <= 1'b0;
      LOCKED <= 1'b0;
    end else begin
      state <= state_next;
      code <= code_next;
      fine_count <= fine_next;
      gain_exponent <= gain_exponent_next;
      gain_valid <= gain_valid_next;
      last_up <= last_up_next;
      wake_count <= wake_count_next;
      armed <= armed_next;
      disable_count <= disable_count_next;
      lock_phase <= lock_phase_next;
      unlock_pending <= unlock_pending_next;
      same_count <= same_count_next;
      floor_doublings <= floor_doublings_next;
      settle_count <= settle_count_next;
      COARSE_ON <= thermometer(coarse_units_next);
      FINE_ON <= thermometer(fine_units_next);
      HOLDA <= holda_next;
      CLRB <= clrb_next;
      SEL <= sel_next;
      ENA <= ena_next;
      ENW <= armed_next;
      ENS <= ens_next;
      LOCKED <= state_next == LOCK;
    end
  end

endmodule
