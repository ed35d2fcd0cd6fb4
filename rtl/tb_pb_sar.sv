`timescale 1ns / 1ps

// Self-checking testbench of pb_sar against a comparator with a hidden target code
module tb_pb_sar;

  `include "pb_feed_table.svh"

  localparam real Period = 100.0;
  localparam real Sample = 10.0;
  localparam real ComparatorDelay = 5.0;
  localparam int FirstTrial = 14;
  localparam int CodeCycle = FirstTrial + 5;
  localparam int DoneCycle = CodeCycle + 1;
  localparam int MaxCycles = 40;
  localparam int HoldCycles = 20;

  logic clk = 1'b0;
  logic pg;
  logic cmp = 1'b0;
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

  always #(Period / 2) clk = ~clk;

  // Comparator model
  // The sense copy sits half an LSB above the target's DAC word, so the search must end on the target.
  int target = 0;

  always @(negedge clk) begin
    if (en_det) cmp <= #(ComparatorDelay) (real'(target) + 0.5 > real'(dac));
  end

  // Hold monitors
  int failures = 0;
  int checks = 0;
  bit holding = 1'b0;
  int gated_edges = 0;
  int output_changes = 0;
  realtime pg_time, done_time;

  // Only the gated clock is probed inside, so the bench also runs on the synthesised netlist.
  always @(dut.gated_clock) if (holding) gated_edges++;
  always @({en_det, dac, feed, code, done, ring_en}) if (holding) output_changes++;
  always @(posedge done) done_time = $realtime;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL t=%0t target=%0d %s", $realtime, target, what);
    end
  endtask

  task automatic expect_reset(input string where);
    expect_true({en_det, dac, feed, code, done, ring_en} === 18'd0,
                $sformatf("outputs not reset %s", where));
  endtask

  function automatic logic [4:0] trial_word(input int target_code, input int cycle);
    int decided_bits;
    int high_mask;
    if (cycle < 2) return 5'd0;
    if (cycle <= FirstTrial) return 5'b10000;
    if (cycle >= CodeCycle) return target_code[4:0];
    decided_bits = cycle - FirstTrial;
    high_mask = 32 - (1 << (5 - decided_bits));
    return 5'((target_code & high_mask) | (1 << (4 - decided_bits)));
  endfunction

  // One calibration, optionally broken off by a power-good drop after the edge of cycle drop_cycle
  task automatic calibrate(input int target_code, input real phase, input int drop_cycle);
    logic [4:0] expected_feed;
    logic [17:0] held;

    target = target_code;
    expected_feed = feed_word(5'(target_code));
    done_time = 0;

    @(posedge clk);
    #(phase);
    expect_reset("before power-good");
    pg = 1'b1;
    pg_time = $realtime;

    for (int cycle = 0; cycle <= DoneCycle + 1; cycle++) begin
      @(posedge clk);
      #(Sample);
      expect_true(en_det === (cycle >= 2 && cycle < DoneCycle), $sformatf("en_det at cycle %0d", cycle));
      expect_true(dac === trial_word(target_code, cycle), $sformatf("dac %b at cycle %0d", dac, cycle));
      expect_true(code === (cycle >= CodeCycle ? 5'(target_code) : 5'd0), $sformatf("code %0d at cycle %0d", code, cycle));
      expect_true(feed === (cycle >= DoneCycle ? expected_feed : 5'd0), $sformatf("feed %0d at cycle %0d", feed, cycle));
      expect_true(done === (cycle >= DoneCycle), $sformatf("done at cycle %0d", cycle));
      expect_true(ring_en === (cycle > DoneCycle), $sformatf("ring_en at cycle %0d", cycle));

      if (cycle == drop_cycle) begin
        #(phase / 4);
        pg = 1'b0;
        #1;
        expect_reset($sformatf("after power-good fell in cycle %0d", cycle));
        return;
      end

      @(negedge clk);
      #(Sample);
      expect_true(ring_en === (cycle >= DoneCycle), $sformatf("ring_en at cycle %0d.5", cycle));
    end

    // A drop cycle past the end would leave the restart untested.
    expect_true(drop_cycle < 0, $sformatf("power-good drop at cycle %0d never reached", drop_cycle));

    // Timing
    expect_true(done_time > pg_time, "done never rose");
    expect_true(done_time - pg_time < real'(MaxCycles) * Period,
                $sformatf("calibration took %.2f cycles", (done_time - pg_time) / Period));
    expect_true(feed === feed_word(code), "feed does not follow the table");

    // Held after done
    gated_edges = 0;
    output_changes = 0;
    held = {en_det, dac, feed, code, done, ring_en};
    holding = 1'b1;
    repeat (HoldCycles) @(posedge clk);
    #(phase / 2);
    holding = 1'b0;
    expect_true(gated_edges == 0, $sformatf("%0d gated clock edges after done", gated_edges));
    expect_true(output_changes == 0, $sformatf("%0d output changes after done", output_changes));
    expect_true({en_det, dac, feed, code, done, ring_en} === held, "outputs moved after done");

    // Power-good drop with the clock stopped
    pg = 1'b0;
    #1;
    expect_reset("after power-good fell with the clock gated");
  endtask

  int drop_cycles[7] = '{0, 1, 5, FirstTrial, FirstTrial + 2, CodeCycle, DoneCycle};

  initial begin
    #1 pg = 1'b0;
    #(Period * 2.3);
    expect_reset("at start");

    // Every target code
    for (int code_value = 0; code_value < 32; code_value++) begin
      calibrate(code_value, 1.0 + real'((code_value * 37) % 97), -1);
      #(Period * 2.5);
    end

    // Restart after a power-good drop
    foreach (drop_cycles[i]) begin
      calibrate(31 - 3 * i, 20.0 + 10.0 * i, drop_cycles[i]);
      #(Period * 2.3);
      calibrate(3 * i + 2, 60.0 - 5.0 * i, -1);
      #(Period * 1.7);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
