`timescale 1ns / 1ps

// Reset test of pb_sar: no output may be unknown once power-good has been low, in either mode
module tb_pb_sar_reset;

  localparam real Period = 100.0;
  localparam int Target = 22;
  localparam int TargetP = 9;

  logic clk = 1'b0;
  logic pg;
  logic skew = 1'bx;
  logic cmp = 1'bx;
  logic run_clock = 1'b0;
  logic en_cal, en_det, en_pbias, en_pdet, done, ring_en;
  logic [4:0] dac, feed, code, codep;

  pb_sar dut (
      .clk(clk),
      .pg(pg),
      .skew(skew),
      .cmp(cmp),
      .en_cal(en_cal),
      .en_det(en_det),
      .en_pbias(en_pbias),
      .en_pdet(en_pdet),
      .dac(dac),
      .feed(feed),
      .code(code),
      .codep(codep),
      .done(done),
      .ring_en(ring_en)
  );

  always #(Period / 2) if (run_clock) clk = ~clk;

  // The comparator output is unknown until its clock first runs with a detector enabled.
  always @(negedge clk) begin
    if (en_det) cmp <= #5 (Target >= dac);
    else if (en_pdet) cmp <= #5 (TargetP >= dac);
  end

  logic [25:0] unknown_bits = '0;
  int failures = 0;

  task automatic sample(input string where);
    logic [25:0] outputs;
    outputs = {en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en};
    for (int i = 0; i < 26; i++) begin
      if ($isunknown(outputs[i]) && !unknown_bits[i]) begin
        unknown_bits[i] = 1'b1;
        $display("UNKNOWN t=%0t output bit %0d %s", $realtime, i, where);
      end
    end
  endtask

  task automatic expect_zero(input string where);
    if ({en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en} !== 26'd0) begin
      failures++;
      $display("FAIL t=%0t outputs %b not reset %s", $realtime,
               {en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en}, where);
    end
  endtask

  // One calibration from a power-good rise, and the reset after it
  task automatic calibrate(input logic mode, input string name);
    skew = mode;
    @(posedge clk);
    #37;
    pg = 1'b1;
    repeat (4 * 40) begin
      #(Period / 4);
      sample($sformatf("after power-good rose in %s", name));
    end
    if (!(done === 1'b1 && code === 5'(Target) && codep === (mode ? 5'(TargetP) : 5'd0) && en_pbias === 1'b0)) begin
      failures++;
      $display("FAIL %s calibration ended with done %b code %b codep %b", name, done, code, codep);
    end

    pg = 1'b0;
    #1;
    sample($sformatf("after power-good fell in %s", name));
    expect_zero($sformatf("after power-good fell in %s", name));
  endtask

  initial begin
    // Power-good is unknown until it falls at 1 ns, as at power-up, so the asynchronous reset sees
    // an edge. A level held from time zero triggers no always block in simulation.
    #1 pg = 1'b0;

    // Reset without a clock, SKEW still unknown and then high
    #4;
    sample("in reset with the clock stopped and SKEW unknown");
    skew = 1'b1;
    #5;
    sample("in reset with the clock stopped");
    expect_zero("with the clock stopped");

    // Reset with the clock running
    run_clock = 1'b1;
    repeat (8) begin
      #(Period / 4);
      sample("in reset with the clock running");
    end
    expect_zero("with the clock running");

    // Calibration and hold in skew mode, then in N mode
    calibrate(1'b1, "skew mode");
    #(Period * 2.2);
    calibrate(1'b0, "N mode");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
