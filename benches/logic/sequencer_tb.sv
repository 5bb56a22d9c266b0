`timescale 1ns / 1ps

module sequencer_tb;

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, TRIM = 2'd2;

  // expected waveforms of a true-row access, one character a step
  //                            step 0         1         2
  //                                 0123456789012345678901234
  string PRE_EQ_WAVE = "0000000110000000000000001";
  string ISO_WAVE    = "0000000111111000011000001";
  string GEN_WAVE    = "0110000000000000000000000";
  string REF0_WAVE   = "0000111100000000000000000";
  string REF1_WAVE   = "0000111111111000000000000";
  string SWT0_WAVE   = "0000000111111000000011100";
  string SWT1_WAVE   = "0000000100000000000000000";
  string WL_WAVE     = "0000000000111111111111000";
  string RW1_WAVE    = "0111110000111110000000000";
  string BALANCE_WAVE= "0111110000000000011111000";
  string DUMMY_WAVE  = "0111110000000000000000000";
  string SAE_WAVE    = "0000000000000011111111100";
  string WE_WAVE     = "0000000000000000110000000";

  // trim cycle
  //                                    012345678901234567
  string TRIM_GEN_WAVE    = "011000000000000000";
  string TRIM_GW_WAVE     = "011111000000000000";
  string TRIM_RW_WAVE     = "011111000011111000";
  string TRIM_REF_WAVE    = "000011111111100000";
  string TRIM_SWT_WAVE    = "000000011000000000";
  string TRIM_ISO_WAVE    = "000000011111100001";
  string TRIM_PRE_WAVE    = "000000011000000001";
  string TRIM_EQ_WAVE     = "000000011000000001";
  string TRIM_SAE_WAVE    = "000000000000001100";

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

  sequencer dut (.*);

  always #2.5 clk = ~clk;

  // grouped views, bit 4*s + r for wordlines and 3*s + x for the code
  logic [11:0] wordlines;
  logic [2:0] rw0, rw1, gw0, gw1;
  logic [8:0] d_code, q_code;
  logic [31:0] switches;

  assign wordlines = {R_WL3, R_WL2, R_WL1, R_WL0, C_WL3, C_WL2, C_WL1, C_WL0,
                      L_WL3, L_WL2, L_WL1, L_WL0};
  assign rw0 = {R_RW0, C_RW0, L_RW0};
  assign rw1 = {R_RW1, C_RW1, L_RW1};
  assign gw0 = {R_GW0, C_GW0, L_GW0};
  assign gw1 = {R_GW1, C_GW1, L_GW1};
  assign d_code = {D_R_B, D_R_M, D_R_T, D_C_B, D_C_M, D_C_T, D_L_B, D_L_M, D_L_T};
  assign {Q_R_B, Q_R_M, Q_R_T, Q_C_B, Q_C_M, Q_C_T, Q_L_B, Q_L_M, Q_L_T} = q_code;
  assign switches = {wordlines, rw0, rw1, gw0, gw1, GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ};

  int passed = 0, failed = 0, unknown_outputs = 0;

  task automatic judge(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // core model: nine latches and 36 cells held as levels
  logic [1:0] level [3][4][3];
  logic [8:0] latch = 9'd0;
  logic [11:0] last_wordlines = '0;
  logic last_sae = 1'b0;
  logic [8:0] trim_code = 9'b100110101;

  assign q_code = SAE ? latch : 9'd0;

  function automatic logic [8:0] sensed(input int s_addr, input int r_addr);
    for (int s = 0; s < 3; s++)
      for (int x = 0; x < 3; x++)
        sensed[3*s + x] = (level[s_addr][r_addr][x] > 2'(s)) ^ r_addr[0];
  endfunction

  function automatic logic [1:0] restored(input logic [8:0] code, input int x, input bit odd);
    int ones;
    ones = code[x] + code[3 + x] + code[6 + x];
    return odd ? 2'(3 - ones) : 2'(ones);
  endfunction

  always @(negedge clk) begin
    int hits, s_addr, r_addr;
    hits = 0;
    for (int s = 0; s < 3; s++)
      for (int r = 0; r < 4; r++)
        if (wordlines[4*s + r]) begin
          hits++;
          s_addr = s;
          r_addr = r;
        end
    if (SAE && !last_sae) latch = hits == 1 ? sensed(s_addr, r_addr) : trim_code;
    if (WE) latch = d_code;
    for (int s = 0; s < 3; s++)
      for (int r = 0; r < 4; r++)
        if (last_wordlines[4*s + r] && !wordlines[4*s + r] && SAE)
          for (int x = 0; x < 3; x++) level[s][r][x] = restored(latch, x, r[0]);
    last_wordlines = wordlines;
    last_sae = SAE;
  end

  // unknown outputs at every sample from time zero
  logic [51:0] all_outputs;
  assign all_outputs = {switches, SAE, WE, d_code, rdata, busy};

  always @(negedge clk) if ($isunknown(all_outputs)) unknown_outputs++;

  // break-before-make: no switch may close on the edge where another opens
  logic [31:0] last_switches;
  int overlaps = 0;
  bit reset_seen = 0;

  // a reset forces the idle state at once and is left out
  always @(negedge rst_n) reset_seen = 1;

  always @(negedge clk) begin
    if (reset_seen)
      reset_seen = 0;
    else if ((switches & ~last_switches) != 0 && (~switches & last_switches) != 0) begin
      overlaps++;
      $display("overlap at %0t: closing %h opening %h", $time,
               switches & ~last_switches, ~switches & last_switches);
    end
    last_switches = switches;
  end

  // expected controls of one step, in the order of switches plus SAE and WE
  function automatic logic [33:0] expected(input logic [1:0] m, input logic [1:0] s_addr,
                                           input logic [1:0] r_addr, input int k, input bit idle);
    logic [11:0] wl;
    logic [2:0] true_ref, comp_ref, true_dummy, comp_dummy;
    logic gen, ref_true, ref_comp, swt_true, swt_comp, iso, pre, eq, sae, we;
    bit odd;
    wl = '0;
    odd = r_addr[0];
    if (idle)
      return {12'd0, 12'd0, 5'b0, 3'b111, 2'b00};
    if (m == TRIM) begin
      gen = TRIM_GEN_WAVE[k] == "1";
      {true_ref, comp_ref} = {6{TRIM_RW_WAVE[k] == "1"}};
      {true_dummy, comp_dummy} = {6{TRIM_GW_WAVE[k] == "1"}};
      {ref_true, ref_comp} = {2{TRIM_REF_WAVE[k] == "1"}};
      {swt_true, swt_comp} = {2{TRIM_SWT_WAVE[k] == "1"}};
      iso = TRIM_ISO_WAVE[k] == "1";
      pre = TRIM_PRE_WAVE[k] == "1";
      eq  = TRIM_EQ_WAVE[k] == "1";
      sae = TRIM_SAE_WAVE[k] == "1";
      we  = 1'b0;
      return {wl, true_ref, comp_ref, true_dummy, comp_dummy,
              gen, ref_true, ref_comp, swt_true, swt_comp, iso, pre, eq, sae, we};
    end

    // written for a true row, mirrored below for a complement row
    wl[4*s_addr + r_addr] = WL_WAVE[k] == "1";
    for (int s = 0; s < 3; s++) begin
      true_ref[s]   = (s == s_addr ? DUMMY_WAVE[k] : BALANCE_WAVE[k]) == "1";
      true_dummy[s] = true_ref[s];
      comp_ref[s]   = RW1_WAVE[k] == "1";
      comp_dummy[s] = DUMMY_WAVE[k] == "1";
    end
    gen      = GEN_WAVE[k] == "1";
    ref_true = REF0_WAVE[k] == "1";
    ref_comp = REF1_WAVE[k] == "1";
    swt_true = SWT0_WAVE[k] == "1";
    swt_comp = SWT1_WAVE[k] == "1";
    iso      = ISO_WAVE[k] == "1";
    pre      = PRE_EQ_WAVE[k] == "1";
    eq       = pre;
    sae      = SAE_WAVE[k] == "1";
    we       = m == WRITE && WE_WAVE[k] == "1";
    if (odd) begin
      {true_ref, comp_ref} = {comp_ref, true_ref};
      {true_dummy, comp_dummy} = {comp_dummy, true_dummy};
      {ref_true, ref_comp} = {ref_comp, ref_true};
      {swt_true, swt_comp} = {swt_comp, swt_true};
    end
    return {wl, true_ref, comp_ref, true_dummy, comp_dummy,
            gen, ref_true, ref_comp, swt_true, swt_comp, iso, pre, eq, sae, we};
  endfunction

  function automatic logic [8:0] thermometer(input logic [5:0] word, input bit odd);
    for (int x = 0; x < 3; x++) begin
      thermometer[x]     = (word[2*x +: 2] > 0) ^ odd;
      thermometer[3 + x] = (word[2*x +: 2] > 1) ^ odd;
      thermometer[6 + x] = (word[2*x +: 2] > 2) ^ odd;
    end
  endfunction

  // shadow of the stored words
  logic [5:0] stored [3][4];

  // one cycle, accepted at the next rising edge; start stays high with a
  // decoy command when busy_start is set, which the sequencer must ignore
  task automatic cycle(input logic [1:0] m, input logic [1:0] s_addr, input logic [1:0] r_addr,
                       input logic [5:0] word, input bit busy_start = 0);
    int length, table_errors, earlier_overlaps;
    string name;
    length = m == TRIM ? 18 : 25;
    name = $sformatf("%s section %0d row %0d", m == TRIM ? "trim" : m == WRITE ? "write" : "read",
                     s_addr, r_addr);
    start <= 1'b1;
    mode <= m;
    section <= s_addr;
    row <= r_addr;
    wdata <= word;
    earlier_overlaps = overlaps;
    table_errors = 0;
    @(posedge clk);
    if (busy_start) begin
      mode <= READ;
      section <= s_addr + 2'd1;
      row <= r_addr + 2'd1;
    end else
      start <= 1'b0;

    for (int k = 0; k < length; k++) begin
      @(negedge clk);
      if ({switches, SAE, WE} !== expected(m, s_addr, r_addr, k, 0) || busy !== 1'b1) begin
        table_errors++;
        $display("%s step %0d: controls %b expected %b", name, k, {switches, SAE, WE},
                 expected(m, s_addr, r_addr, k, 0));
      end
      if (m == WRITE && WE && d_code !== thermometer(word, r_addr[0])) begin
        table_errors++;
        $display("%s step %0d: D %b expected %b", name, k, d_code, thermometer(word, r_addr[0]));
      end
      if (m != TRIM && k == 16)
        judge(rdata === stored[s_addr][r_addr],
              $sformatf("%s: read %h expected %h", name, rdata, stored[s_addr][r_addr]));
    end
    if (busy_start) start <= 1'b0;

    judge(table_errors == 0, {name, ": step table"});
    judge(overlaps == earlier_overlaps, {name, ": break-before-make"});
    if (m == WRITE) stored[s_addr][r_addr] = word;
  endtask

  task automatic idle(input int steps);
    for (int k = 0; k < steps; k++) begin
      @(negedge clk);
      judge({switches, SAE, WE} === expected(READ, 0, 0, 0, 1) && busy === 1'b0,
            $sformatf("idle at %0t", $time));
    end
  endtask

  initial begin
    for (int s = 0; s < 3; s++)
      for (int r = 0; r < 4; r++) begin
        stored[s][r] = 6'd0;
        for (int x = 0; x < 3; x++) level[s][r][x] = 2'd0;
      end

    // reset state before the first clock
    #0.5 rst_n = 1'b0;
    #0.5;
    judge(!$isunknown(all_outputs), "known outputs in reset");
    judge({switches, SAE, WE} === expected(READ, 0, 0, 0, 1) && d_code === 9'd0 && busy === 1'b0,
          "idle controls in reset");
    @(negedge clk);
    rst_n = 1'b1;
    idle(2);

    // every row written, back to back
    for (int r = 0; r < 4; r++)
      for (int s = 0; s < 3; s++)
        cycle(WRITE, 2'(s), 2'(r), 6'(7 * (4 * s + r) + 5));

    // every row read twice, then rewritten with its read checked
    for (int pass = 0; pass < 2; pass++)
      for (int r = 0; r < 4; r++)
        for (int s = 0; s < 3; s++)
          cycle(READ, 2'(s), 2'(r), 6'd0, pass == 1);
    for (int r = 0; r < 4; r++)
      for (int s = 0; s < 3; s++)
        cycle(WRITE, 2'(s), 2'(r), ~stored[s][r]);
    for (int r = 3; r >= 0; r--)
      for (int s = 0; s < 3; s++)
        cycle(READ, 2'(s), 2'(r), 6'd0);

    // trim between accesses, and idle gaps
    cycle(TRIM, 2'd0, 2'd0, 6'd0);
    cycle(READ, 2'd1, 2'd1, 6'd0);
    idle(3);
    cycle(TRIM, 2'd2, 2'd3, 6'd0, 1);
    idle(1);
    cycle(WRITE, 2'd2, 2'd3, 6'b111001);
    cycle(READ, 2'd2, 2'd3, 6'd0);

    // reserved mode and section are ignored
    start <= 1'b1;
    mode <= 2'd3;
    @(posedge clk);
    mode <= READ;
    section <= 2'd3;
    @(posedge clk);
    start <= 1'b0;
    idle(2);

    // reset in the middle of a write, before its restore
    start <= 1'b1;
    mode <= WRITE;
    section <= 2'd1;
    row <= 2'd2;
    wdata <= 6'd0;
    @(posedge clk);
    start <= 1'b0;
    repeat (15) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 judge({switches, SAE, WE} === expected(READ, 0, 0, 0, 1) && busy === 1'b0 && d_code === 9'd0,
             "idle controls after reset in a cycle");
    @(negedge clk) rst_n = 1'b1;
    idle(2);
    cycle(READ, 2'd0, 2'd0, 6'd0);
    cycle(READ, 2'd1, 2'd2, 6'd0);

    judge(unknown_outputs == 0, "no unknown output");
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    // the reset bench reads the figures above; make tests wants a failing exit code as well
    if ($test$plusargs("strict") && (failed != 0 || unknown_outputs != 0)) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
