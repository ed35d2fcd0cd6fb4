`timescale 1ns / 1ps

// pb_sar runs one process calibration each time power-good rises. It enables the detector, waits
// for it to settle, finds the 5-bit process code by an MSB-first successive-approximation search and
// then loads the feed word from the code. In skew mode a second search on the PMOS detector follows
// the first and the feed word is taken from both codes. Once DONE is set, the kit's clock-gate cell
// stops the clock of every flop, so the block holds its outputs without switching until power-good falls.
module pb_sar (
    input  logic       clk,
    input  logic       pg,
    input  logic       skew,
    input  logic       cmp,
    output logic       en_cal,
    output logic       en_det,
    output logic       en_pbias,
    output logic       en_pdet,
    output logic [4:0] dac,
    output logic [4:0] feed,
    output logic [4:0] code,
    output logic [4:0] codep,
    output logic       done,
    output logic       ring_en
);

  `include "pb_feed_table.svh"

  // Count seen at the edges of cycles 15, 19 and 20 after 12 cycles of settling, 17 cycles later in the P search
  localparam logic [4:0] FirstRead = 5'd12;
  localparam logic [4:0] LastRead = 5'd16;
  localparam logic [4:0] Finish = 5'd17;

  logic [1:0] pg_sync;
  logic [1:0] skew_sync;
  logic [4:0] count;
  logic       gated_clock;

  logic [4:0] trial;
  logic [4:0] decided;

  // Clock gate
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (clk),
      .GATE(~done)
  );

  // Search step
  assign trial   = 5'b10000 >> (count - FirstRead);
  assign decided = cmp ? dac : (dac & ~trial);

  // EN_PBIAS doubles as the mode register. It is set from the synchronised SKEW pin only at the start
  // and stays high exactly while a skew calibration runs, so a later change of the pin has no effect.
  always_ff @(posedge gated_clock or negedge pg) begin
    if (!pg) begin
      pg_sync   <= 2'b00;
      skew_sync <= 2'b00;
      count     <= 5'd0;
      en_cal    <= 1'b0;
      en_det    <= 1'b0;
      en_pbias  <= 1'b0;
      en_pdet   <= 1'b0;
      dac       <= 5'd0;
      code      <= 5'd0;
      codep     <= 5'd0;
      feed      <= 5'd0;
      done      <= 1'b0;
    end else begin
      pg_sync   <= {pg_sync[0], 1'b1};
      skew_sync <= {skew_sync[0], skew};

      // Start
      if (pg_sync[1] && !en_cal && !done) begin
        en_cal   <= 1'b1;
        en_det   <= 1'b1;
        en_pbias <= skew_sync[1];
        dac      <= 5'b10000;
      end

      if (en_cal) begin
        count <= count + 5'd1;

        // Bit trials
        if (count >= FirstRead && count <= LastRead) dac <= decided | (trial >> 1);
        if (en_det && count == LastRead) code <= decided;
        if (en_pdet && count == LastRead) codep <= decided;

        // P detector start
        // The count restarts, so the P search reuses the N search's read window 12 cycles later.
        if (en_pbias && en_det && count == LastRead) begin
          en_det  <= 1'b0;
          en_pdet <= 1'b1;
          dac     <= 5'b10000;
          count   <= 5'd0;
        end

        // Hold
        if (count == Finish) begin
          en_cal   <= 1'b0;
          en_det   <= 1'b0;
          en_pbias <= 1'b0;
          en_pdet  <= 1'b0;
          feed     <= en_pbias ? feed_word_skew(code, codep) : feed_word(code);
          done     <= 1'b1;
        end
      end
    end
  end

  // The ring start hold is released half a cycle after DONE, on the falling edge, which is the
  // last edge the gate lets through.
  always_ff @(negedge gated_clock or negedge pg) begin
    if (!pg) ring_en <= 1'b0;
    else ring_en <= done;
  end

endmodule
