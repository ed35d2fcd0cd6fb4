`timescale 1ns / 1ps

// Self-checking testbench of pb_sar against a comparator with hidden N and P target codes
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

  // Skew mode, the P search 17 cycles after the N search
  localparam int PhaseP = CodeCycle - 2;
  localparam int CodePCycle = CodeCycle + PhaseP;
  localparam int DoneSkewCycle = CodePCycle + 1;

  logic clk = 1'b0;
  logic pg;
  logic skew = 1'b0;
  logic cmp = 1'b0;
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

  always #(Period / 2) clk = ~clk;

  // Comparator model
  // The sense copy sits half an LSB above the target's DAC word, so the search must end on the target.
  int target = 0;
  int target_p = 0;

  always @(negedge clk) begin
    if (en_det) cmp <= #(ComparatorDelay) (real'(target) + 0.5 > real'(dac));
    else if (en_pdet) cmp <= #(ComparatorDelay) (real'(target_p) + 0.5 > real'(dac));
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
  always @({en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en}) if (holding) output_changes++;
  always @(posedge done) done_time = $realtime;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL t=%0t target=%0d target_p=%0d skew=%b %s", $realtime, target, target_p, skew, what);
    end
  endtask

  task automatic expect_reset(input string where);
    expect_true({en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en} === 26'd0,
                $sformatf("outputs not reset %s", where));
  endtask

  // Enables that must hold at any sample, in either mode
  task automatic expect_enables(input bit skew_mode, input string where);
    expect_true(!(en_det && en_pdet), $sformatf("en_det and en_pdet both high %s", where));
    expect_true(en_cal || !(en_det || en_pdet), $sformatf("a detector enabled without en_cal %s", where));
    expect_true(skew_mode || !(en_pbias || en_pdet), $sformatf("P detector enabled in N mode %s", where));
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

  // The P search is the N search moved by PhaseP cycles.
  function automatic logic [4:0] trial_word_skew(input int target_code, input int target_code_p, input int cycle);
    if (cycle < CodeCycle) return trial_word(target_code, cycle);
    return trial_word(target_code_p, cycle - PhaseP);
  endfunction

  // One calibration, optionally broken off by a power-good drop after the edge of cycle drop_cycle. SKEW is
  // set to skew_mode before power-good rises and flipped after the edge of cycle toggle_cycle, or during the
  // hold after DONE if toggle_cycle is past the end.
  task automatic calibrate(input int target_code, input int target_code_p, input bit skew_mode, input real phase,
                           input int drop_cycle, input int toggle_cycle);
    logic [4:0] expected_feed;
    logic [25:0] held;
    int done_cycle;
    int last_cycle;

    target = target_code;
    target_p = target_code_p;
    expected_feed = skew_mode ? feed_word_skew(5'(target_code), 5'(target_code_p)) : feed_word(5'(target_code));
    done_cycle = skew_mode ? DoneSkewCycle : DoneCycle;
    done_time = 0;

    @(posedge clk);
    #(phase);
    expect_reset("before power-good");
    skew = skew_mode;
    #(phase / 8);
    pg = 1'b1;
    pg_time = $realtime;

    last_cycle = done_cycle + 1;
    for (int cycle = 0; cycle <= last_cycle; cycle++) begin
      @(posedge clk);
      #(Sample);
      if (skew_mode) begin
        expect_true(en_cal === (cycle >= 2 && cycle < DoneSkewCycle), $sformatf("en_cal at cycle %0d", cycle));
        expect_true(en_det === (cycle >= 2 && cycle < CodeCycle), $sformatf("en_det at cycle %0d", cycle));
        expect_true(en_pbias === (cycle >= 2 && cycle < DoneSkewCycle), $sformatf("en_pbias at cycle %0d", cycle));
        expect_true(en_pdet === (cycle >= CodeCycle && cycle < DoneSkewCycle), $sformatf("en_pdet at cycle %0d", cycle));
        expect_true(dac === trial_word_skew(target_code, target_code_p, cycle),
                    $sformatf("dac %b at cycle %0d", dac, cycle));
        expect_true(codep === (cycle >= CodePCycle ? 5'(target_code_p) : 5'd0),
                    $sformatf("codep %0d at cycle %0d", codep, cycle));
      end else begin
        expect_true(en_det === (cycle >= 2 && cycle < DoneCycle), $sformatf("en_det at cycle %0d", cycle));
        expect_true(dac === trial_word(target_code, cycle), $sformatf("dac %b at cycle %0d", dac, cycle));
        expect_true(en_cal === en_det, $sformatf("en_cal apart from en_det at cycle %0d", cycle));
        expect_true(en_pbias === 1'b0 && en_pdet === 1'b0, $sformatf("P detector enabled at cycle %0d", cycle));
        expect_true(codep === 5'd0, $sformatf("codep %0d at cycle %0d", codep, cycle));
      end
      expect_true(code === (cycle >= CodeCycle ? 5'(target_code) : 5'd0), $sformatf("code %0d at cycle %0d", code, cycle));
      expect_true(feed === (cycle >= done_cycle ? expected_feed : 5'd0), $sformatf("feed %0d at cycle %0d", feed, cycle));
      expect_true(done === (cycle >= done_cycle), $sformatf("done at cycle %0d", cycle));
      expect_true(ring_en === (cycle > done_cycle), $sformatf("ring_en at cycle %0d", cycle));
      expect_enables(skew_mode, $sformatf("at cycle %0d", cycle));

      if (cycle == drop_cycle) begin
        #(phase / 4);
        pg = 1'b0;
        #1;
        expect_reset($sformatf("after power-good fell in cycle %0d", cycle));
        return;
      end

      if (cycle == toggle_cycle) skew = ~skew;

      @(negedge clk);
      #(Sample);
      expect_true(ring_en === (cycle >= done_cycle), $sformatf("ring_en at cycle %0d.5", cycle));
      expect_enables(skew_mode, $sformatf("at cycle %0d.5", cycle));
    end

    // A drop cycle past the end would leave the restart untested.
    expect_true(drop_cycle < 0, $sformatf("power-good drop at cycle %0d never reached", drop_cycle));

    // Timing
    expect_true(done_time > pg_time, "done never rose");
    expect_true(done_time - pg_time < real'(MaxCycles) * Period,
                $sformatf("calibration took %.2f cycles", (done_time - pg_time) / Period));
    if (skew_mode) expect_true(feed === feed_word_skew(code, codep), "feed does not follow the skew tables");
    else expect_true(feed === feed_word(code), "feed does not follow the table");

    // Held after done, with SKEW flipped in the middle if asked
    gated_edges = 0;
    output_changes = 0;
    held = {en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en};
    holding = 1'b1;
    repeat (HoldCycles / 2) @(posedge clk);
    if (toggle_cycle > last_cycle) skew = ~skew;
    repeat (HoldCycles / 2) @(posedge clk);
    #(phase / 2);
    holding = 1'b0;
    expect_true(gated_edges == 0, $sformatf("%0d gated clock edges after done", gated_edges));
    expect_true(output_changes == 0, $sformatf("%0d output changes after done", output_changes));
    expect_true({en_cal, en_det, en_pbias, en_pdet, dac, feed, code, codep, done, ring_en} === held,
                "outputs moved after done");

    // Power-good drop with the clock stopped
    pg = 1'b0;
    #1;
    expect_reset("after power-good fell with the clock gated");
  endtask

  int drop_cycles[7] = '{0, 1, 5, FirstTrial, FirstTrial + 2, CodeCycle, DoneCycle};
  int drop_cycles_skew[6] = '{2, CodeCycle, CodeCycle + 5, CodePCycle - 2, CodePCycle, DoneSkewCycle};
  int toggle_cycles[8] = '{0, 1, 2, 3, FirstTrial, CodeCycle - 1, CodeCycle, CodePCycle};

  initial begin
    #1 pg = 1'b0;
    #(Period * 2.3);
    expect_reset("at start");

    // Every target code
    for (int code_value = 0; code_value < 32; code_value++) begin
      calibrate(code_value, 0, 1'b0, 1.0 + real'((code_value * 37) % 97), -1, -1);
      #(Period * 2.5);
    end

    // Restart after a power-good drop
    foreach (drop_cycles[i]) begin
      calibrate(31 - 3 * i, 0, 1'b0, 20.0 + 10.0 * i, drop_cycles[i], -1);
      #(Period * 2.3);
      calibrate(3 * i + 2, 0, 1'b0, 60.0 - 5.0 * i, -1, -1);
      #(Period * 1.7);
    end

    // Skew mode, every N code against a spread of P codes, and the four corners
    for (int code_value = 0; code_value < 32; code_value++) begin
      calibrate(code_value, (code_value * 13 + 7) % 32, 1'b1, 3.0 + real'((code_value * 41) % 89), -1, -1);
      #(Period * 2.5);
    end
    calibrate(0, 0, 1'b1, 15.0, -1, -1);
    calibrate(0, 31, 1'b1, 35.0, -1, -1);
    calibrate(31, 0, 1'b1, 55.0, -1, -1);
    calibrate(31, 31, 1'b1, 75.0, -1, -1);

    // Mode alternating from one power-good rise to the next
    for (int i = 0; i < 6; i++) begin
      calibrate(5 * i + 1, 29 - 4 * i, 1'(i % 2), 12.0 + 9.0 * i, -1, -1);
      #(Period * 0.6);
    end

    // Skew mode restart after a power-good drop, then an N calibration
    foreach (drop_cycles_skew[i]) begin
      calibrate(4 * i + 3, 30 - 5 * i, 1'b1, 25.0 + 8.0 * i, drop_cycles_skew[i], -1);
      #(Period * 2.3);
      calibrate(28 - 4 * i, 4 * i + 1, 1'b0, 50.0 - 4.0 * i, -1, -1);
      #(Period * 1.7);
    end

    // SKEW flipped during a calibration in either mode, no effect until the next power-good rise
    foreach (toggle_cycles[i]) begin
      calibrate(9 + i, 22 - i, 1'b1, 30.0 + 5.0 * i, -1, toggle_cycles[i]);
      #(Period * 2.1);
      calibrate(20 - i, 3 + i, 1'b0, 45.0 - 3.0 * i, -1, toggle_cycles[i]);
      #(Period * 2.1);
    end

    // SKEW flipped after DONE, outputs hold
    calibrate(17, 6, 1'b0, 33.0, -1, 1000);
    calibrate(6, 17, 1'b1, 66.0, -1, 1000);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
