`timescale 1ns / 1ps

// Reset test of pb_sar: no output may be unknown once power-good has been low
module tb_pb_sar_reset;

  localparam real Period = 100.0;
  localparam int Target = 22;

  logic clk = 1'b0;
  logic pg;
  logic cmp = 1'bx;
  logic run_clock = 1'b0;
  logic en_det, done, ring_en;
  logic [4:0] dac, feed, code;

  pb_sar dut (
      .clk(clk),
      .pg(pg),
      .cmp(cmp),
      .en_det(en_det),
      .dac(dac),
      .feed(feed),
      .code(code),
      .done(done),
      .ring_en(ring_en)
  );

  always #(Period / 2) if (run_clock) clk = ~clk;

  // The comparator output is unknown until its clock first runs with en_det high.
  always @(negedge clk) if (en_det) cmp <= #5 (Target >= dac);

  logic [17:0] unknown_bits = '0;
  int failures = 0;

  task automatic sample(input string where);
    logic [17:0] outputs;
    outputs = {en_det, dac, feed, code, done, ring_en};
    for (int i = 0; i < 18; i++) begin
      if ($isunknown(outputs[i]) && !unknown_bits[i]) begin
        unknown_bits[i] = 1'b1;
        $display("UNKNOWN t=%0t output bit %0d %s", $realtime, i, where);
      end
    end
  endtask

  task automatic expect_zero(input string where);
    if ({en_det, dac, feed, code, done, ring_en} !== 18'd0) begin
      failures++;
      $display("FAIL t=%0t outputs %b not reset %s", $realtime, {en_det, dac, feed, code, done, ring_en}, where);
    end
  endtask

  initial begin
    // Power-good is unknown until it falls at 1 ns, as at power-up, so the asynchronous reset sees
    // an edge. A level held from time zero triggers no always block in simulation.
    #1 pg = 1'b0;

    // Reset without a clock
    #9;
    sample("in reset with the clock stopped");
    expect_zero("with the clock stopped");

    // Reset with the clock running
    run_clock = 1'b1;
    repeat (8) begin
      #(Period / 4);
      sample("in reset with the clock running");
    end
    expect_zero("with the clock running");

    // Calibration and hold
    @(posedge clk);
    #37;
    pg = 1'b1;
    repeat (4 * 40) begin
      #(Period / 4);
      sample("after power-good rose");
    end
    if (!(done === 1'b1 && code === 5'(Target))) begin
      failures++;
      $display("FAIL calibration ended with done %b code %b", done, code);
    end

    // Second reset
    pg = 1'b0;
    #1;
    sample("after power-good fell");
    expect_zero("after power-good fell");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
