`timescale 1ns / 1ps

// the signal bench's pattern on the model: every amplifier's input difference as SAE rises, signed
// by the level that the read expects, and the worst of them
module signal_tb;

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [1:0] mode = READ, section = 2'd0, row = 2'd0;
  logic [5:0] wdata = 6'd0;
  logic [5:0] rdata;
  logic       busy;

  logic L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1;
  logic C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1;
  logic R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1;
  logic GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE;
  logic D_L_T, D_L_M, D_L_B, D_C_T, D_C_M, D_C_B, D_R_T, D_R_M, D_R_B;
  logic Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B;

  string map_directory;

  sequencer control (.*);
  mldram macro (.*);

  // 200 MHz, first rising edge at 2.5 ns
  initial forever #2.5 clk = ~clk;

  real worst_mv = 1e9;
  int reads = 0, wrong = 0;
  logic [5:0] expected_word;
  logic       checking = 1'b0, complement = 1'b0;

  // margins as SAE rises, before the latches move
  always @(posedge SAE)
    if (checking)
      for (int x = 0; x < 3; x++)
        for (int s = 0; s < 3; s++) begin
          int level, k;
          real cell_side, reference_side, margin;
          level = expected_word[2*x +: 2];
          k = 3 * s + x;
          cell_side = complement ? macro.core.amplifier_complement[k] : macro.core.amplifier_true[k];
          reference_side = complement ? macro.core.amplifier_true[k] : macro.core.amplifier_complement[k];
          margin = (level >= s + 1 ? 1.0 : -1.0) * (cell_side - reference_side) * 1000.0;
          $display("%0t margin section %0d column %0d level %0d: %.2f mV", $time, s, x, level, margin);
          if (margin < worst_mv) worst_mv = margin;
        end

  task automatic cycle(input logic [1:0] m, input int s, input int r, input logic [5:0] word,
                       input bit check, input logic [5:0] expected);
    start <= 1'b1;
    mode <= m;
    section <= 2'(s);
    row <= 2'(r);
    wdata <= word;
    checking <= check;
    complement <= r % 2;
    expected_word <= expected;
    @(posedge clk);
    start <= 1'b0;
    repeat (17) @(posedge clk);
    if (check) begin
      reads++;
      if (rdata !== expected) begin
        wrong++;
        $display("%0t read section %0d row %0d expected %h read %h WRONG", $time, s, r, expected, rdata);
      end
    end
    repeat (25 - 18) @(posedge clk);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk);
    rst_n <= 1'b1;

    cycle(WRITE, 0, 0, 6'b100100, 0, 6'd0);
    cycle(WRITE, 2, 0, 6'b011011, 0, 6'd0);
    cycle(WRITE, 1, 3, 6'b011011, 0, 6'd0);
    cycle(WRITE, 2, 1, 6'b100100, 0, 6'd0);
    cycle(WRITE, 0, 0, 6'b011011, 1, 6'b100100);
    cycle(READ, 2, 0, 6'd0, 1, 6'b011011);
    cycle(WRITE, 1, 3, 6'b100100, 1, 6'b011011);
    cycle(READ, 2, 1, 6'd0, 1, 6'b100100);

    $display("reads = %0d", reads);
    $display("wrong_reads = %0d", wrong);
    $display("signal_mv = %.3f", worst_mv);
    $display("access_ns = %.3f", 20.0 - macro.core.wl_delay * 1e9 + 1e9 *
             (macro.core.latch_delay[0] > macro.core.latch_delay[1] ?
              (macro.core.latch_delay[0] > macro.core.latch_delay[2] ? macro.core.latch_delay[0] : macro.core.latch_delay[2]) :
              (macro.core.latch_delay[1] > macro.core.latch_delay[2] ? macro.core.latch_delay[1] : macro.core.latch_delay[2])));
    if ($value$plusargs("maps=%s", map_directory)) begin
      macro.write_maps(map_directory);
      $display("retention_us = %.3f", macro.worst_retention_us);
      $display("idle_retention_us = %.3f", macro.worst_idle_retention_us);
      $display("level_errors = %0d", macro.level_errors);
    end
    $finish;
  end

endmodule
