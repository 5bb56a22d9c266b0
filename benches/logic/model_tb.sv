`timescale 1ns / 1ps

// the sequencer driving the macro model at the plan's nominal parameters: March C- on four levels,
// the test chip's functional order, complement rows, back-to-back cycles, a reset in mid-cycle,
// and break-before-make at every clock edge
module model_tb;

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

  sequencer control (.*);
  mldram macro (.*);

  initial forever #2.5 clk = ~clk;

  int wrong_reads = 0, protocol_misses = 0, reads = 0, cycles = 0;

  // what each cell should hold, by section, row and column
  logic [1:0] stored[0:2][0:3][0:2];
  bit known[0:2][0:3][0:2];

  // break-before-make: at a clock edge the switches either only close or only open; an
  // asynchronous reset is left out, because it opens and closes at once by design
  logic [31:0] switches, last_switches;
  assign switches = {L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
                     C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
                     R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1,
                     GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ};
  bit reset_seen = 0;
  always @(negedge rst_n) reset_seen = 1;

  initial last_switches = '0;
  always @(posedge clk) begin
    #0.5;
    if (!reset_seen && rst_n && (|(switches & ~last_switches)) && (|(~switches & last_switches))) begin
      protocol_misses++;
      $display("%0t break-before-make: closing %b opening %b", $time,
               switches & ~last_switches, ~switches & last_switches);
    end
    if ($isunknown(switches)) begin
      protocol_misses++;
      $display("%0t unknown switch control %b", $time, switches);
    end
    if (rst_n) reset_seen = 0;
    last_switches = switches;
  end

  function automatic logic [5:0] word_of(input int s, input int r);
    return {stored[s][r][2], stored[s][r][1], stored[s][r][0]};
  endfunction

  // one cycle, taken back to back with the one before; a write also reads the old word
  task automatic cycle(input logic [1:0] m, input int s, input int r, input logic [5:0] word);
    logic [5:0] expected;
    bit check;
    check = known[s][r][0] && known[s][r][1] && known[s][r][2];
    expected = word_of(s, r);
    start <= 1'b1;
    mode <= m;
    section <= 2'(s);
    row <= 2'(r);
    wdata <= word;
    @(posedge clk);
    start <= 1'b0;
    repeat (17) @(posedge clk);
    if (check) begin
      reads++;
      if (rdata !== expected) begin
        wrong_reads++;
        $display("%0t %s section %0d row %0d expected %h read %h WRONG", $time,
                 m == WRITE ? "write" : "read", s, r, expected, rdata);
      end
    end
    if (m == WRITE)
      for (int x = 0; x < 3; x++) begin
        stored[s][r][x] = word[2*x +: 2];
        known[s][r][x] = 1;
      end
    repeat (25 - 18) @(posedge clk);
    cycles++;
  endtask

  function automatic logic [5:0] fill(input logic [1:0] level);
    return {level, level, level};
  endfunction

  // March C- over the twelve words, each three cells: w0; up (r0, w1); up (r1, w0);
  // down (r0, w1); down (r1, w0); r0, with the levels low and high standing for 0 and 1
  task automatic march(input logic [1:0] low, input logic [1:0] high);
    for (int w = 0; w < 12; w++) cycle(WRITE, w % 3, w / 3, fill(low));
    for (int w = 0; w < 12; w++) begin
      cycle(READ, w % 3, w / 3, 6'd0);
      cycle(WRITE, w % 3, w / 3, fill(high));
    end
    for (int w = 0; w < 12; w++) begin
      cycle(READ, w % 3, w / 3, 6'd0);
      cycle(WRITE, w % 3, w / 3, fill(low));
    end
    for (int w = 11; w >= 0; w--) begin
      cycle(READ, w % 3, w / 3, 6'd0);
      cycle(WRITE, w % 3, w / 3, fill(high));
    end
    for (int w = 11; w >= 0; w--) begin
      cycle(READ, w % 3, w / 3, 6'd0);
      cycle(WRITE, w % 3, w / 3, fill(low));
    end
    for (int w = 0; w < 12; w++) cycle(READ, w % 3, w / 3, 6'd0);
  endtask

  // the test chip's order: level k, then k + 1 on the next row of the same column, then the first
  // read back; the three columns take different levels
  task automatic functional_order();
    for (int s = 0; s < 3; s++)
      for (int r = 0; r < 3; r++)
        for (int k = 0; k < 4; k++) begin
          logic [5:0] first, second;
          for (int x = 0; x < 3; x++) begin
            first[2*x +: 2] = 2'((k + x) % 4);
            second[2*x +: 2] = 2'((k + x + 1) % 4);
          end
          cycle(WRITE, s, r, first);
          cycle(WRITE, s, r + 1, second);
          cycle(READ, s, r, 6'd0);
        end
  endtask

  // reset while a write is driving its lines: the sequencer must come back idle, the cell that
  // was being written is lost, and every other cell must read back
  task automatic reset_in_cycle();
    for (int w = 0; w < 12; w++) cycle(WRITE, w % 3, w / 3, {2'(w % 4), 2'((w + 1) % 4), 2'((w + 2) % 4)});
    start <= 1'b1;
    mode <= WRITE;
    section <= 2'd1;
    row <= 2'd2;
    wdata <= 6'b111111;
    @(posedge clk);
    start <= 1'b0;
    repeat (18) @(posedge clk);
    #1 rst_n = 1'b0;
    #1;
    if (busy !== 1'b0 || {ISO, PRE, EQ} !== 3'b111 || {GEN, REF0, REF1, SWT0, SWT1, SAE, WE} !== 7'd0) begin
      protocol_misses++;
      $display("%0t controls not idle in reset", $time);
    end
    for (int x = 0; x < 3; x++) known[1][2][x] = 0;
    @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
    for (int w = 0; w < 12; w++) cycle(READ, w % 3, w / 3, 6'd0);
    cycle(WRITE, 1, 2, 6'b100100);
    cycle(READ, 1, 2, 6'd0);
  endtask

  initial begin
    for (int s = 0; s < 3; s++)
      for (int r = 0; r < 4; r++)
        for (int x = 0; x < 3; x++) known[s][r][x] = 0;

    #1 rst_n = 1'b0;
    @(posedge clk);
    rst_n <= 1'b1;

    march(2'd0, 2'd3);
    march(2'd1, 2'd2);
    functional_order();
    reset_in_cycle();

    $display("cycles = %0d", cycles);
    $display("reads = %0d", reads);
    $display("wrong_reads = %0d", wrong_reads);
    $display("protocol_misses = %0d", protocol_misses);
    $display("failures = %0d", wrong_reads + protocol_misses);
    $finish;
  end

endmodule
