`timescale 1ns / 1ps

module comparator_model (
  input  logic       clk,
  input  logic [4:0] code,
  input  logic       cmp_en,
  input  int         offset_uv,
  output logic       cmp
);

  // the sr latch can power up either way, so it starts unknown
  initial cmp = 1'bx;

  always @(negedge clk)
    if (cmp_en)
      cmp <= ldo_trim_tb.above(code, offset_uv);

endmodule

module trim_under_test (
  input  logic       clk,
  input  logic       rst_n,
  input  int         offset_uv,
  output logic [4:0] t,
  output logic       cmp_en,
  output logic       ready
);

  logic cmp;
  logic armed = 1'b0;

  ldo_trim trim (.clk, .rst_n, .cmp, .t, .cmp_en, .ready);
  comparator_model comparator (.clk, .code(t), .cmp_en, .offset_uv, .cmp);

  // unknown outputs, 1 ps after every clock and reset edge once reset has been asserted
  always @(negedge rst_n)
    armed = 1'b1;

  // icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known,
  // so the reduction xor is used, which is x whenever any bit is x or z
  always @(clk or rst_n) begin
    #0.001;
    if (armed && (^{t, cmp_en, ready}) === 1'bx)
      ldo_trim_tb.unknown_outputs++;
  end

endmodule

module reset_trial #(
  parameter int INDEX = 0
) (
  input logic clk
);

  integer seed = 7919 * (INDEX + 1);
  logic rst_n = 1'b1;
  int offset_uv = 0;
  logic [4:0] t;
  logic cmp_en, ready;
  int ready_edge = 0;
  int release_mode = 0;

  trim_under_test unit (.clk, .rst_n, .offset_uv, .t, .cmp_en, .ready);

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // modes 0 and 1 land on a rising edge, 2 and 3 within 2 ps of one, 4 on a falling edge
  task automatic wait_phase(input int mode);
    @(posedge clk);
    case (mode)
      0: ;
      1: #0;
      2: #(ldo_trim_tb.PERIOD - 0.002);
      3: #0.002;
      4: #(ldo_trim_tb.PERIOD / 2);
      default: #(random_below(250000) / 1000.0);
    endcase
  endtask

  initial begin
    offset_uv = random_below(75001) - 37500;

    // power-up with unknown flops, then a first enable
    repeat (random_below(4)) @(posedge clk);
    wait_phase(random_below(8));
    rst_n = 1'b0;
    repeat (random_below(3)) @(posedge clk);
    wait_phase(INDEX % 8);
    rst_n = 1'b1;

    // a second enable, cut into the search or after it
    repeat (random_below(30)) @(posedge clk);
    wait_phase(random_below(8));
    rst_n = 1'b0;
    repeat (random_below(3)) @(posedge clk);
    release_mode = (INDEX / 8) % 8;
    wait_phase(release_mode);
    rst_n = 1'b1;

    for (int cycle = 1; cycle <= ldo_trim_tb.READY_EDGE + 5 && ready_edge == 0; cycle++) begin
      @(posedge clk);
      #0.001;
      if (ready === 1'b1)
        ready_edge = cycle;
    end

    // a release on the rising edge itself may take that edge or the next
    if (!(ready_edge == ldo_trim_tb.READY_EDGE ||
          (release_mode < 2 && ready_edge == ldo_trim_tb.READY_EDGE - 1)))
      ldo_trim_tb.fail($sformatf("trial %0d: ready on edge %0d after release mode %0d",
                                 INDEX, ready_edge, release_mode));
    if (t !== ldo_trim_tb.expected_code(offset_uv))
      ldo_trim_tb.fail($sformatf("trial %0d: code %b at %0d uV", INDEX, t, offset_uv));

    ldo_trim_tb.trials_done++;
  end

endmodule

module ldo_trim_tb;

  localparam real PERIOD = 250.0;
  localparam int TARGET_UV = 1_200_000;
  localparam int FIRST_DECISION = 2 + 8 + 3;
  localparam int READY_EDGE = FIRST_DECISION + 3 * 4;
  localparam int RESET_TRIALS = 200;
  localparam int REPORTED = 20;

  logic [31:0] vout_uv [0:31];
  int failures = 0;
  int unknown_outputs = 0;
  int searches = 0;
  int trials_done = 0;
  integer seed = 20240611;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // one failure is one output that differs from its expected value at one clock edge,
  // or one wrong result at the end of a search, a trial or the table check
  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("fail at %0t ps: %s", $time, message);
  endtask

  function automatic logic above(input logic [4:0] code, input int offset_uv);
    return $signed(vout_uv[code]) + offset_uv > TARGET_UV;
  endfunction

  // a bit is kept while vout reads at or below 1.20 v, so the search ends on the highest
  // code at or below 1.20 v, or on code 0 when every code reads above
  function automatic logic [4:0] expected_code(input int offset_uv);
    for (int code = 31; code >= 0; code--)
      if (!above(code, offset_uv))
        return code;
    return 5'd0;
  endfunction

  // an offset that puts a code exactly on 1.20 v moves by 1 uV to avoid the tie
  function automatic int clear_of_ties(input int offset);
    for (int code = 0; code < 32; code++)
      if ($signed(vout_uv[code]) + offset == TARGET_UV)
        return offset + 1;
    return offset;
  endfunction

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // regulator under search
  logic rst_n = 1'b1;
  int offset_uv = 0;
  logic [4:0] t;
  logic cmp_en, ready;
  int enables = 0;

  trim_under_test unit (.clk, .rst_n, .offset_uv, .t, .cmp_en, .ready);

  always @(posedge cmp_en)
    enables++;

  // the trials' clock stops once they are done, which saves most of the run time
  logic trial_clk;
  assign trial_clk = trials_done < RESET_TRIALS && clk;

  for (genvar index = 0; index < RESET_TRIALS; index++) begin : trials
    reset_trial #(.INDEX(index)) trial (.clk(trial_clk));
  end

  task automatic assert_reset;
    @(posedge clk);
    #(random_below(250000) / 1000.0);
    rst_n = 1'b0;
    #0.001;
    if (t !== 5'b10000 || cmp_en !== 1'b0 || ready !== 1'b0)
      fail($sformatf("t %b, cmp_en %b, ready %b in reset", t, cmp_en, ready));
    repeat (1 + random_below(3)) @(posedge clk);
  endtask

  // away from the rising edge, so that the edges can be counted exactly
  task automatic release_reset;
    @(posedge clk);
    #((1 + random_below(249998)) / 1000.0);
    enables = 0;
    rst_n = 1'b1;
  endtask

  task automatic check_edges(input int edges);
    logic [4:0] code = 5'b10000;
    int bit_index;
    logic enable_expected;

    for (int cycle = 1; cycle <= edges; cycle++) begin
      @(posedge clk);
      #1;

      if (cycle >= FIRST_DECISION && cycle <= READY_EDGE && (cycle - FIRST_DECISION) % 3 == 0) begin
        bit_index = 4 - (cycle - FIRST_DECISION) / 3;
        if (above(code, offset_uv))
          code[bit_index] = 1'b0;
        if (bit_index > 0)
          code[bit_index - 1] = 1'b1;
      end
      enable_expected = cycle >= FIRST_DECISION - 1 && cycle < READY_EDGE &&
                        (cycle - FIRST_DECISION + 1) % 3 == 0;

      if (t !== code)
        fail($sformatf("edge %0d at %0d uV: t %b, expected %b", cycle, offset_uv, t, code));
      if (cmp_en !== enable_expected)
        fail($sformatf("edge %0d: cmp_en %b, expected %b", cycle, cmp_en, enable_expected));
      if (ready !== (cycle >= READY_EDGE))
        fail($sformatf("edge %0d: ready %b", cycle, ready));
    end
  endtask

  task automatic search(input int offset, input int cut_edges);
    offset_uv = clear_of_ties(offset);
    assert_reset();
    release_reset();

    if (cut_edges > 0) begin
      check_edges(cut_edges);
      assert_reset();
      release_reset();
    end

    check_edges(READY_EDGE + 5);
    if (t !== expected_code(offset_uv))
      fail($sformatf("final code %b at %0d uV, expected %b", t, offset_uv, expected_code(offset_uv)));
    if (enables != 5)
      fail($sformatf("%0d comparator enables at %0d uV", enables, offset_uv));
    searches++;
  endtask

  initial begin
    string path;

    if (!$value$plusargs("table=%s", path))
      $fatal(1, "no +table=FILE of VOUT in microvolts for each code");
    $readmemh(path, vout_uv);
    for (int code = 0; code < 32; code++)
      if ((^vout_uv[code]) === 1'bx || (code > 0 && vout_uv[code] <= vout_uv[code - 1]))
        fail($sformatf("table entry %0d is %h", code, vout_uv[code]));

    // offsets half a step from every decision point, one for each code
    for (int step = 0; step < 32; step++)
      search(-38_750 + 2_500 * step, step % 4 == 3 ? 1 + random_below(READY_EDGE) : 0);

    // offsets between steps and beyond both ends of the range
    for (int offset = -50_000 + 37; offset < 50_000; offset += 100)
      search(offset, random_below(5) == 0 ? 1 + random_below(READY_EDGE + 3) : 0);

    wait (trials_done == RESET_TRIALS);
    $display("checked %0d searches and %0d reset trials", searches, trials_done);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
