`timescale 1ns/1ps

module ctrl_reset #(
    parameter int WARMUP    = 4,
    parameter int AVG_PAIRS = 8
);

  localparam int CYCLES_AFTER = 400;
  localparam int SHOWN = 20;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CAL_REQ;
  logic       TEST;
  logic       FORCE_EN;
  logic [3:0] FORCE;
  logic       CAL_AVG;
  logic       CMP1;
  logic       CMP2;
  logic [9:0] DOUT;
  logic       DVALID;
  logic [3:0] CAL;
  logic       CAL_BUSY;
  logic       CAL_RANGE;
  logic       S1_SMP;
  logic       S1_RST;
  logic [6:0] S1_HI;
  logic [6:0] S1_LO;
  logic       CMP1_EN;
  logic       CMP2_EN;
  logic       AMP;
  logic       ORST;
  logic       S2_TRK;
  logic [6:0] S2_HI;
  logic [6:0] S2_LO;
  logic [3:0] CODE;

  sigstep_ctrl #(.WARMUP(WARMUP), .AVG_PAIRS(AVG_PAIRS)) dut (.*);

  bit clock_running = 1'b0;

  always #25 CLK = clock_running ? !CLK : 1'b0;

  // every output bit, X or Z
  int unknowns = 0;
  int samples = 0;
  bit sampling = 1'b0;

  function automatic int unknown_bits();
    logic [55:0] outputs = {DOUT, DVALID, CAL, CAL_BUSY, CAL_RANGE, S1_SMP, S1_RST, S1_HI, S1_LO,
                            CMP1_EN, CMP2_EN, AMP, ORST, S2_TRK, S2_HI, S2_LO, CODE};
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic sample(input string where);
    int count = unknown_bits();
    samples++;
    if (count != 0) begin
      if (unknowns == 0 || samples < SHOWN)
        $display("UNKNOWN at %0d ns, %s: %0d output bits", $time, where, count);
      unknowns += count;
    end
  endtask

  always @(posedge CLK) begin
    #10;
    if (sampling) sample(RST_N ? "after reset" : "in reset");
  end

  // comparator stand-in, X while its enable is low when asked to
  bit [31:0] state = 32'h1f12_3bb5;
  bit        unknown_when_idle = 1'b0;
  bit        unknown_inputs = 1'b0;

  function automatic bit draw();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state[0];
  endfunction

  always @(negedge CLK)
    if (unknown_inputs) begin
      CMP1 = 1'bx;
      CMP2 = 1'bx;
    end else begin
      CMP1 = unknown_when_idle && CMP1_EN !== 1'b1 ? 1'bx : draw();
      CMP2 = unknown_when_idle && CMP2_EN !== 1'b1 ? 1'bx : draw();
    end

  task automatic run(input int count);
    repeat (count) @(negedge CLK);
  endtask

  initial begin
    // power-up with the clock stopped: the reset alone must define every output
    CAL_REQ  = 1'b0;
    TEST     = 1'b0;
    FORCE_EN = 1'b0;
    FORCE    = 4'd0;
    CAL_AVG  = 1'b0;
    CMP1     = 1'b0;
    CMP2     = 1'b0;
    #1 RST_N = 1'b0;
    #99 sample("in reset, clock stopped");
    sampling = 1'b1;
    clock_running = 1'b1;
    run(10);
    RST_N = 1'b1;
    run(CYCLES_AFTER);

    // reset mid-run with every input unknown
    RST_N = 1'b0;
    unknown_inputs = 1'b1;
    CAL_REQ  = 1'bx;
    TEST     = 1'bx;
    FORCE_EN = 1'bx;
    FORCE    = 4'bxxxx;
    CAL_AVG  = 1'bx;
    #5 sample("in reset, inputs unknown");
    run(10);

    // released with the comparators unknown while idle and FORCE unknown while unused
    RST_N = 1'b1;
    CAL_REQ  = 1'b0;
    TEST     = 1'b0;
    FORCE_EN = 1'b0;
    CAL_AVG  = 1'b0;
    unknown_inputs = 1'b0;
    unknown_when_idle = 1'b1;
    run(CYCLES_AFTER);

    // a short pulse away from either clock edge
    @(posedge CLK);
    #3 RST_N = 1'b0;
    #2 sample("short reset pulse");
    #5 RST_N = 1'b1;
    run(CYCLES_AFTER);

    // reset with the clock stopped mid-run
    @(negedge CLK);
    clock_running = 1'b0;
    #100 RST_N = 1'b0;
    #5 sample("in reset, clock stopped mid-run");
    #100 RST_N = 1'b1;
    #100 clock_running = 1'b1;
    run(CYCLES_AFTER);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
