`timescale 1ps / 1ps

module sequencer_cosim #(
    parameter string PATTERN = "function"
) (
    input  wire [9:0]  inputs,
    output wire [23:0] rows,
    output wire [18:0] controls,
    output wire [8:0]  status
);

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, TRIM = 2'd2;

  // compared at run time because iverilog cannot fold string parameters of unequal length
  string pattern = PATTERN;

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
  logic clk, Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B;

  logic [6:0] correct = 7'd0;
  logic       done = 1'b0;
  logic       toggle = 1'b0;

  assign {clk, Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B} = inputs;

  // ivlng passes one 32-bit word a port, so the outputs are split in three
  // ports, which it lists in the order declared and most significant bit first
  assign rows = {L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
                 C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
                 R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1};
  assign controls = {GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE,
                     D_L_T, D_L_M, D_L_B, D_C_T, D_C_M, D_C_B, D_R_T, D_R_M, D_R_B};
  assign status = {correct, done, toggle};

  sequencer control (.*);

  // bookkeeping of checked reads: sub-bitline 6*s + 2*x + (row & 1), by level
  bit seen [18][4];
  bit wrong [18][4];
  int cycles = 0, right_reads = 0, checked_reads = 0;

  function automatic string show(input logic [5:0] word);
    return $sformatf("T=%0d M=%0d B=%0d", word[1:0], word[3:2], word[5:4]);
  endfunction

  function automatic logic [5:0] level_word(input int s, input int r, input bit second);
    for (int x = 0; x < 3; x++) begin
      level_word[2*x +: 2] = 2'((r + x + s) % 4);
      if (second) level_word[2*x +: 2] = 2'd3 - level_word[2*x +: 2];
    end
  endfunction

  // a word with one column at level lone and the other two at 3 - lone
  function automatic logic [5:0] lone_word(input int column, input logic [1:0] lone);
    for (int x = 0; x < 3; x++) lone_word[2*x +: 2] = x == column ? lone : 2'd3 - lone;
  endfunction

  function automatic logic [6:0] correct_pairs();
    int count;
    count = 0;
    for (int b = 0; b < 18; b++)
      for (int k = 0; k < 4; k++)
        if (seen[b][k] && !wrong[b][k]) count++;
    return 7'(count);
  endfunction

  // one cycle; returns at the edge that begins its last step, so that the
  // next command is taken at the following edge
  task automatic cycle(input logic [1:0] m, input int s, input int r, input logic [5:0] word,
                       input bit check, input logic [5:0] expected);
    int length, x;
    logic [1:0] got;
    string name;
    length = m == TRIM ? 18 : 25;
    name = m == TRIM ? "trim" : m == WRITE ? "write" : "read";
    start <= 1'b1;
    mode <= m;
    section <= 2'(s);
    row <= 2'(r);
    wdata <= word;
    @(posedge clk);
    start <= 1'b0;
    toggle <= !toggle;

    repeat (17) @(posedge clk);
    if (m == TRIM)
      $display("%0t cycle %0d trim Q_L=%b%b%b Q_C=%b%b%b Q_R=%b%b%b", $time, cycles,
               Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B);
    else if (check) begin
      for (x = 0; x < 3; x++) begin
        got = rdata[2*x +: 2];
        seen[6*s + 2*x + r % 2][expected[2*x +: 2]] = 1;
        checked_reads++;
        if (got == expected[2*x +: 2]) right_reads++;
        else wrong[6*s + 2*x + r % 2][expected[2*x +: 2]] = 1;
      end
      correct <= pattern == "function" ? correct_pairs() : 7'(right_reads);
      if (m == WRITE)
        $display("%0t cycle %0d write section %s row %0d data %s expected %s read %s %s", $time,
                 cycles, s == 0 ? "L" : s == 1 ? "C" : "R", r, show(word), show(expected),
                 show(rdata), rdata === expected ? "right" : "WRONG");
      else
        $display("%0t cycle %0d read section %s row %0d expected %s read %s %s", $time, cycles,
                 s == 0 ? "L" : s == 1 ? "C" : "R", r, show(expected), show(rdata),
                 rdata === expected ? "right" : "WRONG");
    end else
      $display("%0t cycle %0d %s section %s row %0d data %s", $time, cycles, name,
               s == 0 ? "L" : s == 1 ? "C" : "R", r, show(word));

    repeat (length - 18) @(posedge clk);
    cycles++;
  endtask

  task automatic report();
    start <= 1'b0;
    done <= 1'b1;
    $display("%0t done: %0d cycles, %0d of %0d checked reads right, correct = %0d", $time,
             cycles, right_reads, checked_reads,
             pattern == "function" ? correct_pairs() : right_reads);
  endtask

  // the first command is taken at the second rising edge of clk
  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk);
    rst_n <= 1'b1;

    if (pattern == "function") begin
      for (int r = 0; r < 4; r++)
        for (int s = 0; s < 3; s++) cycle(WRITE, s, r, level_word(s, r, 0), 0, 6'd0);
      for (int r = 0; r < 4; r++)
        for (int s = 0; s < 3; s++) cycle(READ, s, r, 6'd0, 1, level_word(s, r, 0));
      for (int r = 0; r < 4; r++)
        for (int s = 0; s < 3; s++)
          cycle(WRITE, s, r, level_word(s, r, 1), 1, level_word(s, r, 0));
      for (int r = 0; r < 4; r++)
        for (int s = 0; s < 3; s++) cycle(READ, s, r, 6'd0, 1, level_word(s, r, 1));
    end else if (pattern == "signal" || pattern == "words") begin
      // a true row of L, a complement row of C and both kinds of row of R, each written then
      // read; a write's own Sense reads the previous data, and no two cycles in a row share a section
      cycle(WRITE, 0, 0, 6'b100100, 0, 6'd0);
      cycle(WRITE, 2, 0, 6'b011011, 0, 6'd0);
      cycle(WRITE, 1, 3, 6'b011011, 0, 6'd0);
      cycle(WRITE, 2, 1, 6'b100100, 0, 6'd0);
      cycle(WRITE, 0, 0, 6'b011011, 1, 6'b100100);
      cycle(READ, 2, 0, 6'd0, 1, 6'b011011);
      cycle(WRITE, 1, 3, 6'b100100, 1, 6'b011011);
      cycle(READ, 2, 1, 6'd0, 1, 6'b100100);
      // then in every section a lone level 0 beside two 3s (rows 0 and 1) and a lone 3 beside
      // two 0s (rows 2 and 3) in each column in turn, each word read by the next cycle of its row
      if (pattern == "words")
        for (int r = 0; r < 4; r++)
          for (int k = 0; k <= 3; k++)
            for (int s = 0; s < 3; s++)
              cycle(k < 3 ? WRITE : READ, s, r, k < 3 ? lone_word(k, r < 2 ? 2'd0 : 2'd3) : 6'd0,
                    k > 0, k > 0 ? lone_word(k - 1, r < 2 ? 2'd0 : 2'd3) : 6'd0);
    end else if (pattern == "access") begin
      cycle(WRITE, 1, 0, 6'b100011, 0, 6'd0);
      cycle(READ, 1, 0, 6'd0, 1, 6'b100011);
    end else if (pattern == "energy") begin
      cycle(WRITE, 1, 0, 6'b111001, 0, 6'd0);
      repeat (3) cycle(READ, 1, 0, 6'd0, 1, 6'b111001);
    end else if (pattern == "trim") begin
      cycle(TRIM, 0, 0, 6'd0, 0, 6'd0);
    end else
      $fatal(1, "unknown pattern %s", pattern);

    report();
  end

endmodule
