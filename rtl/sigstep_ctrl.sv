`timescale 1ns/1ps

module sigstep_ctrl #(
    parameter int WARMUP    = 4,
    parameter int AVG_PAIRS = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_REQ,
    input  logic       TEST,
    input  logic       FORCE_EN,
    input  logic [3:0] FORCE,
    input  logic       CAL_AVG,
    input  logic       CMP1,
    input  logic       CMP2,
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic [3:0] CAL,
    output logic       CAL_BUSY,
    output logic       CAL_RANGE,
    output logic       S1_SMP,
    output logic       S1_RST,
    output logic [6:0] S1_HI,
    output logic [6:0] S1_LO,
    output logic       CMP1_EN,
    output logic       CMP2_EN,
    output logic       AMP,
    output logic       ORST,
    output logic       S2_TRK,
    output logic [6:0] S2_HI,
    output logic [6:0] S2_LO,
    output logic [3:0] CODE
);

  `include "sigstep_caltable.svh"

  localparam logic [1:0] SLOT_NORMAL = 2'd0;
  localparam logic [1:0] SLOT_PLUS   = 2'd1;
  localparam logic [1:0] SLOT_MINUS  = 2'd2;
  localparam logic [4:0] LAST_CYCLE  = 5'd19;
  localparam int         OFFSET_K    = 16;
  localparam int         WARMUP_BITS = WARMUP > 0 ? $clog2(WARMUP + 1) : 1;
  localparam int         PAIR_BITS   = AVG_PAIRS > 1 ? $clog2(AVG_PAIRS) : 1;
  localparam int         SUM_BITS    = 8 + PAIR_BITS;

  // the mean is taken by a shift
  if (AVG_PAIRS < 2 || (AVG_PAIRS & (AVG_PAIRS - 1)) != 0) begin : pairs_check
    $error("AVG_PAIRS must be a power of two of at least 2");
  end

  // synchronisers
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [2:0] request_pipe;
  logic [1:0] test_pipe;
  logic [1:0] average_pipe;
  logic       request_edge;
  logic       test_sync;
  logic       average_sync;

  assign reset_n = reset_pipe[1];

  // a request pulse can come in any cycle, so only this synchroniser runs on CLK
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) request_pipe <= 3'b000;
    else          request_pipe <= {request_pipe[1:0], CAL_REQ};

  assign request_edge = request_pipe[1] & ~request_pipe[2];
  assign test_sync    = test_pipe[1];
  assign average_sync = average_pipe[1];

  // slot state, held in the control bank
  logic [1:0]             slot;
  logic [1:0]             slot_next;
  logic [WARMUP_BITS-1:0] warmup;
  logic                   pending;
  logic                   test_pair;
  logic                   fresh;
  logic                   averaging;
  logic [PAIR_BITS-1:0]   pair;
  logic                   first_pair;
  logic                   last_pair;
  logic                   continuing;
  logic                   starting;
  logic [4:0]             force_held;

  // cycle counter
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic       boundary;
  logic       measuring;
  logic       measuring_next;

  assign boundary   = cycle == LAST_CYCLE;
  assign cycle_next = boundary ? 5'd0 : cycle + 5'd1;
  assign measuring  = slot != SLOT_NORMAL;

  // an averaged run takes its pairs back to back
  assign first_pair = pair == '0;
  assign last_pair  = !averaging || pair == PAIR_BITS'(AVG_PAIRS - 1);
  assign continuing = slot == SLOT_MINUS && !last_pair;

  always_comb
    if (slot == SLOT_PLUS)                        slot_next = SLOT_MINUS;
    else if (continuing)                          slot_next = SLOT_PLUS;
    else if (warmup != WARMUP_BITS'(WARMUP))      slot_next = SLOT_NORMAL;
    else if (pending || test_sync)                slot_next = SLOT_PLUS;
    else                                          slot_next = SLOT_NORMAL;

  assign starting = slot_next == SLOT_PLUS && !continuing;

  assign measuring_next = boundary ? slot_next != SLOT_NORMAL : measuring;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) cycle <= LAST_CYCLE;
    else          cycle <= cycle_next;

  // gated clocks, one a bank
  logic phase_enable;
  logic stage1_enable;
  logic stage2_enable;
  logic control_enable;
  logic result_enable;
  logic fine_enable;
  logic calibration_enable;
  logic phase_clock;
  logic stage1_clock;
  logic stage2_clock;
  logic control_clock;
  logic result_clock;
  logic fine_clock;
  logic calibration_clock;

  assign phase_enable   = boundary
                        | (!measuring && (cycle == 5'd1 || cycle == 5'd7 || cycle == 5'd10
                                          || cycle == 5'd11 || cycle == 5'd16))
                        | (measuring && (cycle == 5'd1 || cycle == 5'd2 || cycle == 5'd5
                                         || cycle == 5'd6 || cycle == 5'd17));
  assign stage1_enable  = boundary
                        | (!measuring && cycle >= 5'd2 && cycle <= 5'd7)
                        | (measuring && cycle == 5'd2);
  assign stage2_enable  = boundary
                        | (!measuring && cycle >= 5'd11 && cycle <= 5'd16)
                        | (measuring && cycle >= 5'd6 && cycle <= 5'd10);
  assign control_enable = boundary | request_edge
                        | (!measuring && cycle == 5'd7)
                        | (measuring && cycle == 5'd2)
                        | (slot == SLOT_MINUS && cycle == 5'd17);
  // The result bank also runs while reset_n is low, so that TEST and CAL_AVG reach the
  // first boundary after reset, where a controller built with no warm-up starts its run.
  assign result_enable  = cycle == 5'd17 || cycle == 5'd18 || (measuring && boundary) || !reset_n;
  assign fine_enable        = measuring && cycle >= 5'd11 && cycle != 5'd18;
  assign calibration_enable = measuring && cycle == 5'd18;

  sigstep_clkgate phase_gate       (.CLK(CLK), .GATE(phase_enable),       .GCLK(phase_clock));
  sigstep_clkgate stage1_gate      (.CLK(CLK), .GATE(stage1_enable),      .GCLK(stage1_clock));
  sigstep_clkgate stage2_gate      (.CLK(CLK), .GATE(stage2_enable),      .GCLK(stage2_clock));
  sigstep_clkgate control_gate     (.CLK(CLK), .GATE(control_enable),     .GCLK(control_clock));
  sigstep_clkgate result_gate      (.CLK(CLK), .GATE(result_enable),      .GCLK(result_clock));
  sigstep_clkgate fine_gate        (.CLK(CLK), .GATE(fine_enable),        .GCLK(fine_clock));
  sigstep_clkgate calibration_gate (.CLK(CLK), .GATE(calibration_enable), .GCLK(calibration_clock));

  // phase outputs, clocked in the cycles before they change
  always_ff @(posedge phase_clock or negedge reset_n)
    if (!reset_n) begin
      S1_SMP  <= 1'b0;
      S1_RST  <= 1'b0;
      CMP1_EN <= 1'b0;
      CMP2_EN <= 1'b0;
      AMP     <= 1'b0;
      S2_TRK  <= 1'b0;
      ORST    <= 1'b1;
    end else if (measuring_next) begin
      S1_SMP  <= 1'b0;
      S1_RST  <= cycle_next <= 5'd1;
      CMP1_EN <= 1'b0;
      AMP     <= cycle_next >= 5'd3 && cycle_next <= 5'd5;
      S2_TRK  <= cycle_next >= 5'd3 && cycle_next <= 5'd5;
      ORST    <= !(cycle_next >= 5'd3 && cycle_next <= 5'd6);
      CMP2_EN <= cycle_next >= 5'd6 && cycle_next <= 5'd17;
    end else begin
      S1_SMP  <= cycle_next <= 5'd1;
      S1_RST  <= 1'b0;
      CMP1_EN <= cycle_next >= 5'd2 && cycle_next <= 5'd7;
      AMP     <= cycle_next >= 5'd8 && cycle_next <= 5'd10;
      S2_TRK  <= cycle_next >= 5'd8 && cycle_next <= 5'd10;
      ORST    <= !(cycle_next >= 5'd8 && cycle_next <= 5'd11);
      CMP2_EN <= cycle_next >= 5'd11 && cycle_next <= 5'd16;
    end

  // stage-1 SAR
  // The gated clock gives these registers only the edges in stage1_enable, so the
  // branches below rely on it instead of testing the cycle again.
  logic [2:0] stage1_index;

  assign stage1_index = 3'(5'd7 - cycle);

  always_ff @(posedge stage1_clock or negedge reset_n)
    if (!reset_n) begin
      S1_HI <= 7'd0;
      S1_LO <= 7'd0;
    end else if (boundary) begin
      S1_HI <= {slot_next == SLOT_MINUS, 6'd0};
      S1_LO <= {slot_next == SLOT_PLUS, 6'd0};
    end else if (measuring) begin
      S1_HI[6] <= S1_LO[6];
      S1_LO[6] <= S1_HI[6];
    end else begin
      S1_HI[stage1_index] <= !CMP1;
      S1_LO[stage1_index] <= CMP1;
    end

  // stage-2 SAR
  // A conversion switches the steps down to 1 q and keeps its sixth decision in last. A
  // measurement goes on to the 0.5 q and 0.25 q steps, whose bits sit in a bank of their
  // own with the votes, so that they take no clock edges in a conversion.
  logic       last;
  logic [2:0] coarse_index;
  logic [4:0] coarse_hi;
  logic [4:0] coarse_lo;
  logic [1:0] fine_hi;
  logic [1:0] fine_lo;
  logic [2:0] votes;
  logic [1:0] overlap;
  logic [5:0] stage2_code;
  logic [7:0] quarter_code;

  assign coarse_index = measuring ? 3'(5'd10 - cycle) : 3'(5'd15 - cycle);
  assign S2_HI        = {coarse_hi, fine_hi};
  assign S2_LO        = {coarse_lo, fine_lo};

  always_ff @(posedge stage2_clock or negedge reset_n)
    if (!reset_n) begin
      coarse_hi <= 5'd0;
      coarse_lo <= 5'd0;
      last      <= 1'b0;
    end else if (boundary) begin
      coarse_hi <= 5'd0;
      coarse_lo <= 5'd0;
      last      <= 1'b0;
    end else if (!measuring && cycle == 5'd16) begin
      last <= CMP2;
    end else begin
      coarse_hi[coarse_index] <= !CMP2;
      coarse_lo[coarse_index] <= CMP2;
    end

  // the two 8 q decisions weigh the same
  assign overlap      = {S2_LO[6] & S2_LO[5], S2_LO[6] ^ S2_LO[5]};
  assign stage2_code  = {overlap, S2_LO[4:2], last};

  // held at zero in a conversion, so that the delta and table logic stay still
  assign quarter_code = measuring ? {overlap, S2_LO[4:0], votes >= 3'd3} : 8'd0;

  // conversion code, D = 16 D1 + D2 - K clipped to 10 bits
  logic [10:0] code_sum;
  logic [9:0]  conversion_code;

  assign code_sum = {1'b0, S1_LO[5:0], 4'd0} + {5'd0, stage2_code};

  always_comb
    if (code_sum < 11'(OFFSET_K))             conversion_code = 10'd0;
    else if (code_sum > 11'(1023 + OFFSET_K)) conversion_code = 10'd1023;
    else                                      conversion_code = 10'(code_sum - 11'(OFFSET_K));

  // delta of a pair, in quarter counts
  logic [7:0] plus_code;
  logic [8:0] difference;
  logic [7:0] delta;
  logic       end_code;
  logic       out_of_range;

  assign difference   = {1'b0, plus_code} - {1'b0, quarter_code};
  assign delta        = difference[8] ? 8'd0 : difference[7:0];
  assign end_code     = plus_code == 8'd0 || plus_code == 8'd191
                     || quarter_code == 8'd0 || quarter_code == 8'd191;
  assign out_of_range = delta < 8'd134 || delta > 8'd160 || end_code;

  // rounded mean of the run
  logic [SUM_BITS-1:0] total;
  logic [SUM_BITS-1:0] run_total;
  logic [7:0]          rounded;
  logic [7:0]          mean;
  logic                range_seen;
  logic                run_range;

  assign run_total = (first_pair ? SUM_BITS'(0) : total) + SUM_BITS'(delta);
  assign rounded   = 8'((run_total + SUM_BITS'(AVG_PAIRS / 2)) >> PAIR_BITS);
  assign mean      = averaging ? rounded : run_total[7:0];
  assign run_range = (!first_pair && range_seen) || out_of_range;

  // control bank
  // Each branch tests the same cycle as its term in control_enable, because a
  // request edge clocks this bank in any cycle.
  // The reset synchroniser sits here too: cycle rests at LAST_CYCLE in reset,
  // so this clock runs until the release has passed both stages.
  always_ff @(posedge control_clock or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  logic [4:0] force_first;
  logic [4:0] force_second;

  always_ff @(posedge control_clock or negedge reset_n)
    if (!reset_n) begin
      slot       <= SLOT_NORMAL;
      warmup     <= '0;
      pending    <= 1'b1;
      test_pair  <= 1'b0;
      averaging  <= 1'b0;
      pair       <= '0;
      fresh      <= 1'b0;
      force_held <= 5'd0;
      CAL_BUSY   <= 1'b1;
      CODE       <= 4'd0;
    end else begin
      case (cycle)
        LAST_CYCLE: begin
          slot <= slot_next;
          if (slot_next == SLOT_NORMAL && warmup != WARMUP_BITS'(WARMUP))
            warmup <= warmup + 1'b1;
          if (starting) begin
            pending   <= 1'b0;
            test_pair <= test_sync;
            averaging <= average_sync;
            pair      <= '0;
            fresh     <= 1'b0;
            CAL_BUSY  <= 1'b1;
          end
          if (continuing) pair <= pair + 1'b1;
          // FORCE_EN and FORCE are taken only when two samples a cycle apart agree, so
          // a word that changed at a sampling edge never reaches CODE half updated.
          if (force_first == force_second) force_held <= force_first;
        end

        5'd2:
          if (measuring) CODE <= 4'd0;

        5'd7:
          if (!measuring) begin
            CODE  <= force_held[4] ? force_held[3:0] : CAL;
            fresh <= 1'b0;
            if (fresh && !pending) CAL_BUSY <= 1'b0;
          end

        5'd17:
          if (slot == SLOT_MINUS) fresh <= 1'b1;

        default: ;
      endcase

      if (request_edge) begin
        pending  <= 1'b1;
        CAL_BUSY <= 1'b1;
      end
    end

  // result bank
  // TEST and CAL_AVG are only needed at the boundary, so their synchronisers sample at the
  // two edges before it, and at the two edges of the reset release.
  always_ff @(posedge result_clock or negedge RST_N)
    if (!RST_N) begin
      test_pipe    <= 2'b00;
      average_pipe <= 2'b00;
    end else begin
      test_pipe    <= {test_pipe[0], TEST};
      average_pipe <= {average_pipe[0], CAL_AVG};
    end

  always_ff @(posedge result_clock or negedge reset_n)
    if (!reset_n) begin
      force_first  <= 5'd0;
      force_second <= 5'd0;
      DOUT         <= 10'd0;
      DVALID       <= 1'b0;
    end else begin
      force_first  <= {FORCE_EN, FORCE};
      force_second <= force_first;
      if (!measuring) begin
        if (cycle == 5'd17) DOUT <= conversion_code;
        DVALID <= cycle == 5'd17;
      end else if (boundary) begin
        DVALID <= 1'b0;
      end else if (cycle == 5'd18 && slot == SLOT_MINUS && last_pair && test_pair) begin
        DOUT   <= {2'd0, mean[0], mean[7:1]};
        DVALID <= 1'b1;
      end
    end

  // fine steps and majority vote
  // The gated clock gives this bank only cycles 11 to 17 and 19 of a measurement cycle,
  // so the default branch takes the five votes of cycles 13 to 17.
  always_ff @(posedge fine_clock or negedge reset_n)
    if (!reset_n) begin
      fine_hi <= 2'd0;
      fine_lo <= 2'd0;
      votes   <= 3'd0;
    end else begin
      case (cycle)
        5'd11: begin
          fine_hi[1] <= !CMP2;
          fine_lo[1] <= CMP2;
        end

        5'd12: begin
          fine_hi[0] <= !CMP2;
          fine_lo[0] <= CMP2;
        end

        LAST_CYCLE: begin
          fine_hi <= 2'd0;
          fine_lo <= 2'd0;
          votes   <= 3'd0;
        end

        default:
          votes <= votes + {2'b00, CMP2};
      endcase
    end

  // calibration bank, clocked at the end of each measurement cycle
  always_ff @(posedge calibration_clock or negedge reset_n)
    if (!reset_n) begin
      plus_code  <= 8'd0;
      total      <= '0;
      range_seen <= 1'b0;
      CAL        <= 4'd0;
      CAL_RANGE  <= 1'b0;
    end else if (slot == SLOT_PLUS) begin
      plus_code <= quarter_code;
    end else begin
      total      <= run_total;
      range_seen <= run_range;
      if (last_pair) begin
        CAL       <= caltable_code(mean);
        CAL_RANGE <= run_range;
      end
    end

endmodule
