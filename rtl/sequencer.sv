`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] mode,
    input  logic [1:0] section,
    input  logic [1:0] row,
    input  logic [5:0] wdata,
    output logic [5:0] rdata,
    output logic       busy,

    output logic L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
    output logic C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
    output logic R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1,
    output logic GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE,
    output logic D_L_T, D_L_M, D_L_B, D_C_T, D_C_M, D_C_B, D_R_T, D_R_M, D_R_B,

    input  logic Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B
);

  localparam logic [1:0] READ = 2'd0, WRITE = 2'd1, TRIM = 2'd2;
  localparam logic [4:0] ACCESS_LAST = 5'd24, TRIM_LAST = 5'd17;
  localparam logic [4:0] ACCESS_SAMPLE = 5'd15;

  // cycle state
  logic [4:0] step;
  logic [1:0] cycle_mode, cycle_section;
  logic [1:0] cycle_row;
  logic [8:0] cycle_code;

  logic [4:0] next_step;
  logic [1:0] next_mode, next_section, next_row;
  logic [8:0] next_code, write_code;
  logic       next_busy, accept, last_step;

  // thermometer code, bit 3*s+x for section s and column x
  function automatic logic [8:0] encode(input logic [5:0] word, input logic complement);
    logic [1:0] level;
    for (int x = 0; x < 3; x++) begin
      level = word[2*x +: 2];
      encode[x]     = (level >= 2'd1) ^ complement;
      encode[3 + x] = (level >= 2'd2) ^ complement;
      encode[6 + x] = (level == 2'd3) ^ complement;
    end
  endfunction

  function automatic logic [5:0] decode(input logic [8:0] code, input logic complement);
    logic [1:0] count;
    for (int x = 0; x < 3; x++) begin
      count = 2'(code[x]) + 2'(code[3 + x]) + 2'(code[6 + x]);
      decode[2*x +: 2] = complement ? ~count : count;
    end
  endfunction

  function automatic logic during(input logic [4:0] k, input int low, input int high);
    during = k >= 5'(low) && k <= 5'(high);
  endfunction

  // command acceptance
  assign write_code = encode(wdata, row[0]);
  assign last_step = busy && step == (cycle_mode == TRIM ? TRIM_LAST : ACCESS_LAST);
  assign accept = start && (!busy || last_step) && mode != 2'd3 && (mode == TRIM || section != 2'd3);

  always_comb begin
    next_busy    = busy && !last_step;
    next_step    = step + 5'd1;
    next_mode    = cycle_mode;
    next_section = cycle_section;
    next_row     = cycle_row;
    next_code    = cycle_code;
    if (accept) begin
      next_busy    = 1'b1;
      next_step    = 5'd0;
      next_mode    = mode;
      next_section = section;
      next_row     = row;
      next_code    = write_code;
    end
  end

  // control decode for the coming step
  logic gen, ref_line, ref_other, swt_line, swt_other, iso, pre, eq, sae, we;
  logic all_rows, wordline, reference_row, balance_row, trim_rows;
  logic [2:0] balance_section;
  logic [8:0] d_code;
  logic [4:0] k;

  assign k = next_step;

  always_comb begin
    {gen, ref_line, ref_other, swt_line, swt_other, iso, pre, eq, sae, we} = '0;
    {all_rows, wordline, reference_row, balance_row, trim_rows} = '0;

    if (!next_busy) begin
      iso = 1'b1;
      pre = 1'b1;
      eq  = 1'b1;
    end else if (next_mode == TRIM) begin
      // GEN, PRE, EQ, ISO and SAE on a read's steps, so that a code found here holds in a read
      gen       = during(k, 1, 2);
      all_rows  = during(k, 1, 5);
      ref_line  = during(k, 4, 12);
      ref_other = during(k, 4, 12);
      swt_line  = during(k, 7, 8);
      swt_other = during(k, 7, 8);
      iso       = during(k, 7, 12) || k == 5'd17;
      pre       = during(k, 7, 8) || k == 5'd17;
      eq        = during(k, 7, 8) || k == 5'd17;
      trim_rows = during(k, 10, 14);
      sae       = during(k, 14, 15);
    end else begin
      // ref_line and swt_line stay with the addressed row's side; the other pair opens
      // while PRE still holds the lines, so that precharge takes its switches' channel charge
      gen           = during(k, 1, 2);
      all_rows      = during(k, 1, 5);
      ref_other     = during(k, 4, 7);
      ref_line      = during(k, 4, 12);
      swt_other     = k == 5'd7;
      swt_line      = during(k, 7, 12) || during(k, 20, 22);
      iso           = during(k, 7, 12) || during(k, 17, 18) || k == 5'd24;
      pre           = during(k, 7, 8) || k == 5'd24;
      eq            = during(k, 7, 8) || k == 5'd24;
      wordline      = during(k, 10, 21);
      reference_row = during(k, 10, 14);
      balance_row   = during(k, 17, 21);
      sae           = during(k, 14, 22);
      we            = next_mode == WRITE && during(k, 16, 17);
    end

    balance_section = 3'b111 & ~(3'b001 << next_section);
    d_code = we ? next_code : 9'd0;
  end

  // registered controls
  logic [2:0][3:0] wl;
  logic [2:0] rw0, rw1, gw0, gw1;
  logic odd;
  assign odd = next_row[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      step          <= 5'd0;
      cycle_mode    <= READ;
      cycle_section <= 2'd0;
      cycle_row     <= 2'd0;
      cycle_code    <= 9'd0;
      rdata         <= 6'd0;
      {GEN, REF0, REF1, SWT0, SWT1, SAE, WE} <= '0;
      {ISO, PRE, EQ} <= 3'b111;
      for (int s = 0; s < 3; s++) wl[s] <= 4'd0;
      {rw0, rw1, gw0, gw1} <= '0;
      {D_R_B, D_R_M, D_R_T, D_C_B, D_C_M, D_C_T, D_L_B, D_L_M, D_L_T} <= 9'd0;
    end else begin
      busy          <= next_busy;
      step          <= next_busy ? next_step : 5'd0;
      cycle_mode    <= next_mode;
      cycle_section <= next_section;
      cycle_row     <= next_row;
      cycle_code    <= next_code;

      // Q sampled at the end of sense
      if (busy && cycle_mode != TRIM && step == ACCESS_SAMPLE)
        rdata <= decode({Q_R_B, Q_R_M, Q_R_T, Q_C_B, Q_C_M, Q_C_T, Q_L_B, Q_L_M, Q_L_T},
                        cycle_row[0]);

      GEN  <= gen;
      REF0 <= odd ? ref_line : ref_other;
      REF1 <= odd ? ref_other : ref_line;
      SWT0 <= odd ? swt_other : swt_line;
      SWT1 <= odd ? swt_line : swt_other;
      ISO  <= iso;
      PRE  <= pre;
      EQ   <= eq;
      SAE  <= sae;
      WE   <= we;
      {D_R_B, D_R_M, D_R_T, D_C_B, D_C_M, D_C_T, D_L_B, D_L_M, D_L_T} <= d_code;

      for (int s = 0; s < 3; s++) begin
        wl[s]  <= (wordline && next_section == 2'(s)) ? 4'b0001 << next_row : 4'd0;
        rw0[s] <= all_rows || trim_rows || (odd ? reference_row : balance_row && balance_section[s]);
        rw1[s] <= all_rows || trim_rows || (odd ? balance_row && balance_section[s] : reference_row);
        gw0[s] <= all_rows || (!odd && balance_row && balance_section[s]);
        gw1[s] <= all_rows || (odd && balance_row && balance_section[s]);
      end
    end
  end

  assign {L_WL3, L_WL2, L_WL1, L_WL0} = wl[0];
  assign {C_WL3, C_WL2, C_WL1, C_WL0} = wl[1];
  assign {R_WL3, R_WL2, R_WL1, R_WL0} = wl[2];
  assign {R_RW0, C_RW0, L_RW0} = rw0;
  assign {R_RW1, C_RW1, L_RW1} = rw1;
  assign {R_GW0, C_GW0, L_GW0} = gw0;
  assign {R_GW1, C_GW1, L_GW1} = gw1;

endmodule
