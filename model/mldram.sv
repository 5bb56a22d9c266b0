`timescale 1ns / 1ps

// one column group as charge on real-valued nodes, driven by the sequencer's own controls
module mldram_column_group #(
    parameter real STEP_NS = 0.1
) (
    input  logic L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
    input  logic C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
    input  logic R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1,
    input  logic GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE,
    input  logic D_L_T, D_L_M, D_L_B, D_C_T, D_C_M, D_C_B, D_R_T, D_R_M, D_R_B,
    output logic Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B
);

  // node numbering: section s (L, C, R), column x (T, M, B), side (0 true, 1 complement), row r
  function automatic int line_of(input int s, input int x, input int side);
    return (3 * s + x) * 2 + side;
  endfunction

  function automatic int cell_of(input int s, input int x, input int r);
    return (3 * s + x) * 4 + r;
  endfunction

  function automatic int amplifier_of(input int s, input int x);
    return 3 * s + x;
  endfunction

  // parameters at the corner, from the characterisation's file; without one, a 30 fF cell on
  // 20 fF lines, ideal references and 10 kohm switches
  real vdd = 1.8, vpp = 3.3, vblp = 0.9;
  real cs = 30e-15, r_d = 0.3333, r_r = 0.3333;
  localparam int SWT = 0, REF = 1, ACCESS = 2;
  real g[0:2][1:5], g_voltage[1:5];
  real reference_level[0:2][0:1];
  real restore_error[0:3];
  // the settled shift of a group when its row opens, beyond the share: data at each cell level,
  // reference at each section's trapped level
  real data_kick[0:3], reference_kick[0:2];
  // net current into a storage node at each level, the line at VBLP, 0 V and VDD, and the part
  // of it that is junction current
  localparam int IDLE = 0, LOW = 1, HIGH = 2;
  real leakage[0:2][0:3], junction[0:2][0:3];
  real leak_sigma_ln = 0.0;
  real off_sigma[0:2], trim_step[0:2], shift_mean[0:2], shift_sigma[0:2];
  real wl_delay = 1e-9;
  real latch_delay[0:2];
  real offset[0:8];

  // strong paths: precharge and equalizer, and a resolved latch driving its line
  localparam real G_PRECHARGE = 1e-3;
  localparam real G_LATCH = 1e-3;

  // names that the parameter file must give, each once
  localparam int PARAMETER_COUNT = 84;

  real c_data_line, c_reference_line;
  string parameter_file;

  // state
  real line[0:17];
  real storage[0:35];
  real dummy[0:17];
  real amplifier_true[0:8], amplifier_complement[0:8];
  logic decided[0:8], state[0:8];
  real cell_updated[0:35];
  logic settled = 1'b0;

  function automatic real vdc(input int s, input int x);
    // pair T at VSS in L and C, pair B at VDD in C and R, pair M at VBLP
    if (x == 1) return vblp;
    if (x == 0) return s == 2 ? vdd : 0.0;
    return s == 0 ? 0.0 : vdd;
  endfunction

  function automatic real ideal_reference(input int s);
    return (vdc(s, 0) + vdc(s, 1) + vdc(s, 2)) / 3.0;
  endfunction

  // parameter file: one "name value deck" line a parameter
  task automatic read_parameters(input string path);
    int file, count;
    logic [8*48-1:0] name_text, deck_text;
    string name;
    real value;
    int known = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f %s\n", name_text, value, deck_text);
      name = $sformatf("%0s", name_text);
      if (count == 3) begin
        set_parameter(name, value, known);
      end else if (count > 0) $fatal(1, "model: unparsed line in %s", path);
    end
    $fclose(file);
    if (known != PARAMETER_COUNT)
      $fatal(1, "model: %s gives %0d of the %0d parameters", path, known, PARAMETER_COUNT);
  endtask

  task automatic set_parameter(input string name, input real value, inout int known);
    int k;
    bit matched;
    matched = 1'b1;
    if (name == "vdd") vdd = value;
    else if (name == "vpp") vpp = value;
    else if (name == "vblp") vblp = value;
    else if (name == "cs") cs = value;
    else if (name == "r_d") r_d = value;
    else if (name == "r_r") r_r = value;
    else if (name == "ref_l_t") reference_level[0][0] = value;
    else if (name == "ref_l_c") reference_level[0][1] = value;
    else if (name == "ref_c_t") reference_level[1][0] = value;
    else if (name == "ref_c_c") reference_level[1][1] = value;
    else if (name == "ref_r_t") reference_level[2][0] = value;
    else if (name == "ref_r_c") reference_level[2][1] = value;
    else if (name == "wl_delay") wl_delay = value;
    else if (name == "leak_sigma_ln") leak_sigma_ln = value;
    else if (name == "latch_l") latch_delay[0] = value;
    else if (name == "latch_c") latch_delay[1] = value;
    else if (name == "latch_r") latch_delay[2] = value;
    else if (name == "kick_ref_l") reference_kick[0] = value;
    else if (name == "kick_ref_c") reference_kick[1] = value;
    else if (name == "kick_ref_r") reference_kick[2] = value;
    else if (name == "off_sigma_l") off_sigma[0] = value;
    else if (name == "off_sigma_c") off_sigma[1] = value;
    else if (name == "off_sigma_r") off_sigma[2] = value;
    else if (name == "trim_step_l") trim_step[0] = value;
    else if (name == "trim_step_c") trim_step[1] = value;
    else if (name == "trim_step_r") trim_step[2] = value;
    else if (name == "shift_mean_l") shift_mean[0] = value;
    else if (name == "shift_mean_c") shift_mean[1] = value;
    else if (name == "shift_mean_r") shift_mean[2] = value;
    else if (name == "shift_sigma_l") shift_sigma[0] = value;
    else if (name == "shift_sigma_c") shift_sigma[1] = value;
    else if (name == "shift_sigma_r") shift_sigma[2] = value;
    else begin
      matched = 1'b0;
      for (k = 1; k <= 5; k++) begin
        if (name == $sformatf("v_g_%0d", k)) begin matched = 1'b1; g_voltage[k] = value; end
        if (name == $sformatf("g_swt_%0d", k)) begin matched = 1'b1; g[SWT][k] = value; end
        if (name == $sformatf("g_ref_%0d", k)) begin matched = 1'b1; g[REF][k] = value; end
        if (name == $sformatf("g_access_%0d", k)) begin matched = 1'b1; g[ACCESS][k] = value; end
      end
      for (k = 0; k < 4; k++) begin
        if (name == $sformatf("restore_%0d", k)) begin matched = 1'b1; restore_error[k] = value; end
        if (name == $sformatf("kick_%0d", k)) begin matched = 1'b1; data_kick[k] = value; end
        if (name == $sformatf("i_%0d_vblp", k)) begin matched = 1'b1; leakage[IDLE][k] = value; end
        if (name == $sformatf("i_%0d_gnd", k)) begin matched = 1'b1; leakage[LOW][k] = value; end
        if (name == $sformatf("i_%0d_vdd", k)) begin matched = 1'b1; leakage[HIGH][k] = value; end
        if (name == $sformatf("j_%0d_vblp", k)) begin matched = 1'b1; junction[IDLE][k] = value; end
        if (name == $sformatf("j_%0d_gnd", k)) begin matched = 1'b1; junction[LOW][k] = value; end
        if (name == $sformatf("j_%0d_vdd", k)) begin matched = 1'b1; junction[HIGH][k] = value; end
      end
    end
    if (matched) known++;
  endtask

  // switch conductance through its five characterised points, held at the ends; a gate's
  // conductance near its dip is set by subthreshold current, so log g is interpolated, not g
  function automatic real conductance(input int kind, input real v);
    real fraction;
    if (v <= g_voltage[1]) return g[kind][1];
    for (int k = 1; k < 5; k++)
      if (v <= g_voltage[k+1]) begin
        fraction = (v - g_voltage[k]) / (g_voltage[k+1] - g_voltage[k]);
        return g[kind][k] * $pow(g[kind][k+1] / g[kind][k], fraction);
      end
    return g[kind][5];
  endfunction

  // charge between two capacitors through g over one step, taken exactly for g at the mean
  // voltage; a source is a node of infinite capacitance
  function automatic real decay(input real conductance, input real c_series);
    return $exp(-conductance * STEP_NS * 1e-9 / c_series);
  endfunction

  function automatic real series(input real ca, input real cb);
    return ca * cb / (ca + cb);
  endfunction

  // a figure characterised at the four levels, linear between them and held beyond
  function automatic real by_level(input real v, input real at_0, input real at_1, input real at_2,
                                   input real at_3);
    real position;
    position = 3.0 * v / vdd;
    if (position <= 0.0) return at_0;
    if (position < 1.0) return at_0 + (at_1 - at_0) * position;
    if (position < 2.0) return at_1 + (at_2 - at_1) * (position - 1.0);
    if (position < 3.0) return at_2 + (at_3 - at_2) * (position - 2.0);
    return at_3;
  endfunction

  // a line's capacitance in the group that it shares in: across the section while REF joins its
  // side, along the bitline otherwise
  function automatic real line_capacitance(input int side);
    return (side == 0 ? REF0 : REF1) ? c_reference_line : c_data_line;
  endfunction

  // controls as vectors: word line 4 s + r, rows and code by section and column
  logic [11:0] wordline;
  logic [2:0] rw0, rw1, gw0, gw1;
  logic [8:0] d;
  assign wordline = {R_WL3, R_WL2, R_WL1, R_WL0, C_WL3, C_WL2, C_WL1, C_WL0,
                     L_WL3, L_WL2, L_WL1, L_WL0};
  assign rw0 = {R_RW0, C_RW0, L_RW0};
  assign rw1 = {R_RW1, C_RW1, L_RW1};
  assign gw0 = {R_GW0, C_GW0, L_GW0};
  assign gw1 = {R_GW1, C_GW1, L_GW1};
  assign d = {D_R_B, D_R_M, D_R_T, D_C_B, D_C_M, D_C_T, D_L_B, D_L_M, D_L_T};

  function automatic logic dummy_row(input int s, input int x, input int side);
    if (x == 1) return side == 0 ? rw0[s] : rw1[s];
    return side == 0 ? gw0[s] : gw1[s];
  endfunction

  // one integration step of every closed switch; each pair moves toward its charge-weighted mean
  // by the exact decay for its conductance at the pair's voltage, and a source has no capacitance
  // to lose
  task automatic integrate(output real largest);
    int s, x, side, r, a, b, k;
    real previous[0:17], conductance_now, ca, cb, mean, factor, source;
    for (k = 0; k < 18; k++) previous[k] = line[k];

    // generate to VDC, precharge and equalizer to VBLP
    for (s = 0; s < 3; s++)
      for (x = 0; x < 3; x++)
        for (side = 0; side < 2; side++) begin
          a = line_of(s, x, side);
          ca = line_capacitance(side);
          if (GEN) begin
            source = vdc(s, x);
            line[a] = source + (line[a] - source) * decay(conductance(REF, line[a]), ca);
          end
          if (PRE || EQ) line[a] = vblp + (line[a] - vblp) * decay(G_PRECHARGE, ca);
        end

    // vertical switches, M between T and B
    for (side = 0; side < 2; side++)
      if (side == 0 ? REF0 : REF1)
        for (s = 0; s < 3; s++)
          for (x = 0; x < 3; x += 2) begin
            a = line_of(s, 1, side);
            b = line_of(s, x, side);
            conductance_now = conductance(REF, 0.5 * (line[a] + line[b]));
            factor = decay(conductance_now, 0.5 * c_reference_line);
            mean = 0.5 * (line[a] + line[b]);
            line[a] = mean + (line[a] - mean) * factor;
            line[b] = mean + (line[b] - mean) * factor;
          end

    // horizontal switches, L to C and C to R along each column
    for (side = 0; side < 2; side++)
      if (side == 0 ? SWT0 : SWT1)
        for (x = 0; x < 3; x++)
          for (s = 0; s < 2; s++) begin
            a = line_of(s, x, side);
            b = line_of(s + 1, x, side);
            conductance_now = conductance(SWT, 0.5 * (line[a] + line[b]));
            factor = decay(conductance_now, 0.5 * c_data_line);
            mean = 0.5 * (line[a] + line[b]);
            line[a] = mean + (line[a] - mean) * factor;
            line[b] = mean + (line[b] - mean) * factor;
          end

    // data cells through their access devices, conducting at the lower terminal's voltage
    for (s = 0; s < 3; s++)
      for (r = 0; r < 4; r++)
        if (wordline[4 * s + r])
          for (x = 0; x < 3; x++) begin
            a = line_of(s, x, r % 2);
            k = cell_of(s, x, r);
            cb = line_capacitance(r % 2);
            conductance_now = conductance(ACCESS, storage[k] < line[a] ? storage[k] : line[a]);
            factor = decay(conductance_now, series(cs, cb));
            mean = (cs * storage[k] + cb * line[a]) / (cs + cb);
            storage[k] = mean + (storage[k] - mean) * factor;
            line[a] = mean + (line[a] - mean) * factor;
          end

    // dummy cells, RW on column M and GW on T and B
    for (s = 0; s < 3; s++)
      for (x = 0; x < 3; x++)
        for (side = 0; side < 2; side++)
          if (dummy_row(s, x, side)) begin
            a = line_of(s, x, side);
            cb = line_capacitance(side);
            conductance_now = conductance(ACCESS, dummy[a] < line[a] ? dummy[a] : line[a]);
            factor = decay(conductance_now, series(cs, cb));
            mean = (cs * dummy[a] + cb * line[a]) / (cs + cb);
            dummy[a] = mean + (dummy[a] - mean) * factor;
            line[a] = mean + (line[a] - mean) * factor;
          end

    // amplifiers follow their lines through ISO, and drive them once resolved
    if (ISO)
      for (s = 0; s < 3; s++)
        for (x = 0; x < 3; x++) begin
          k = amplifier_of(s, x);
          a = line_of(s, x, 0);
          b = line_of(s, x, 1);
          if (SAE && decided[k]) begin
            source = state[k] ? vdd : 0.0;
            line[a] = source + (line[a] - source) * decay(G_LATCH, line_capacitance(0));
            source = state[k] ? 0.0 : vdd;
            line[b] = source + (line[b] - source) * decay(G_LATCH, line_capacitance(1));
          end else begin
            amplifier_true[k] = line[a];
            amplifier_complement[k] = line[b];
          end
        end

    largest = 0.0;
    for (k = 0; k < 18; k++)
      if ($abs(line[k] - previous[k]) > largest) largest = $abs(line[k] - previous[k]);
  endtask

  // a cell's idle leakage, its net current at its level with the line at VBLP
  function automatic real idle_current(input real v);
    return by_level(v, leakage[IDLE][0], leakage[IDLE][1], leakage[IDLE][2], leakage[IDLE][3]);
  endfunction

  task automatic restore(input int k, input real shared);
    int level;
    level = $rtoi(3.0 * shared / vdd + 0.5);
    if (level < 0) level = 0;
    if (level > 3) level = 3;
    storage[k] = level * vdd / 3.0 + restore_error[level];
    cell_updated[k] = $realtime;
  endtask

  // a group's settled shift as charge put on one of its lines
  task automatic kick(input int a, input real shift, input real c_group, input real c_line);
    line[a] += shift * c_group / c_line;
    settled = 1'b0;
  endtask

  function automatic real data_kick_at(input real v);
    return by_level(v, data_kick[0], data_kick[1], data_kick[2], data_kick[3]);
  endfunction

  task automatic trap(input int s, input int side);
    real injection;
    injection = reference_level[s][side] - ideal_reference(s);
    dummy[line_of(s, 1, side)] = ideal_reference(s) + injection;
  endtask

  task automatic leak_until_now(input int k);
    real elapsed;
    elapsed = ($realtime - cell_updated[k]) * 1e-9;
    storage[k] += idle_current(storage[k]) * elapsed / cs;
    cell_updated[k] = $realtime;
  endtask

  // word line edges: leakage brought up to date on rise, restore's clip and kick on fall
  generate
    for (genvar gs = 0; gs < 3; gs++)
      for (genvar gr = 0; gr < 4; gr++) begin : rows
        always @(posedge wordline[4 * gs + gr])
          for (int x = 0; x < 3; x++) begin
            leak_until_now(cell_of(gs, x, gr));
            kick(line_of(gs, x, gr % 2), data_kick_at(storage[cell_of(gs, x, gr)]),
                 3.0 * c_data_line + cs, c_data_line);
          end
        always @(negedge wordline[4 * gs + gr])
          for (int x = 0; x < 3; x++) restore(cell_of(gs, x, gr), line[line_of(gs, x, gr % 2)]);
      end
  endgenerate

  // references trapped when the rows close in Share: the ideal share (sum of C V over sum of C)
  // with the switches' and rows' injection that the characterisation measured
  // and the reference row's kick as it opens in Signal, the only step with one REF closed
  generate
    for (genvar gs = 0; gs < 3; gs++) begin : dummies
      always @(negedge rw0[gs]) if (REF0 && REF1) trap(gs, 0);
      always @(negedge rw1[gs]) if (REF0 && REF1) trap(gs, 1);
      always @(posedge rw0[gs])
        if (REF0 && !REF1) kick(line_of(gs, 1, 0), reference_kick[gs], 3.0 * c_reference_line + cs, c_reference_line);
      always @(posedge rw1[gs])
        if (REF1 && !REF0) kick(line_of(gs, 1, 1), reference_kick[gs], 3.0 * c_reference_line + cs, c_reference_line);
    end
  endgenerate

  // latches: decide on SAE with ISO open, resolve after the section's latch time
  generate
    for (genvar ga = 0; ga < 9; ga++) begin : latches
      always @(posedge SAE) begin
        decided[ga] = 1'b0;
        state[ga] = amplifier_true[ga] - amplifier_complement[ga] + offset[ga] > 0.0;
        #(latch_delay[ga / 3] * 1e9);
        if (SAE) decided[ga] = 1'b1;
      end
      always @(negedge SAE) decided[ga] = 1'b0;
      always @(posedge WE or d[ga]) if (WE && SAE) state[ga] = d[ga];
    end
  endgenerate

  // Q is NOR(BLC, SAPB): high once the true side has won, low with SAE off
  logic [8:0] q;
  always_comb
    for (int a = 0; a < 9; a++) q[a] = SAE && decided[a] && state[a];
  assign {Q_R_B, Q_R_M, Q_R_T, Q_C_B, Q_C_M, Q_C_T, Q_L_B, Q_L_M, Q_L_T} =
         {q[8], q[7], q[6], q[5], q[4], q[3], q[2], q[1], q[0]};

  // integration while anything moves, restarted by every control edge
  always @(L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
           C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
           R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1,
           GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE)
    settled = 1'b0;

  always begin
    real largest;
    #(STEP_NS);
    if (!settled) begin
      integrate(largest);
      if (largest < 1e-7) settled = 1'b1;
    end
  end

  initial begin
    g_voltage[1] = 0.35 * vdd;
    g_voltage[2] = 0.45 * vdd;
    g_voltage[3] = 0.50 * vdd;
    g_voltage[4] = 0.55 * vdd;
    g_voltage[5] = 0.65 * vdd;
    for (int kind = 0; kind < 3; kind++)
      for (int k = 1; k <= 5; k++) g[kind][k] = 1e-4;
    for (int s = 0; s < 3; s++) reference_kick[s] = 0.0;
    for (int k = 0; k < 4; k++) begin
      restore_error[k] = 0.0;
      data_kick[k] = 0.0;
      for (int line_state = 0; line_state < 3; line_state++) begin
        leakage[line_state][k] = 0.0;
        junction[line_state][k] = 0.0;
      end
    end
    for (int s = 0; s < 3; s++) begin
      off_sigma[s] = 0.0;
      trim_step[s] = 1e-3;
      shift_mean[s] = 0.0;
      shift_sigma[s] = 0.0;
    end
    for (int k = 0; k < 9; k++) offset[k] = 0.0;
    for (int s = 0; s < 3; s++) latch_delay[s] = 1e-9;
    for (int s = 0; s < 3; s++)
      for (int side = 0; side < 2; side++) reference_level[s][side] = ideal_reference(s);
    if ($value$plusargs("parameters=%s", parameter_file)) read_parameters(parameter_file);

    // lines from the transfer ratios: r = Cs / (Cs + 3 Cbl)
    c_data_line = cs * (1.0 - r_d) / (3.0 * r_d);
    c_reference_line = cs * (1.0 - r_r) / (3.0 * r_r);

    for (int k = 0; k < 18; k++) begin
      line[k] = vblp;
      dummy[k] = vblp;
    end
    for (int k = 0; k < 36; k++) begin
      storage[k] = 0.0;
      cell_updated[k] = 0.0;
    end
    for (int a = 0; a < 9; a++) begin
      amplifier_true[a] = vblp;
      amplifier_complement[a] = vblp;
      decided[a] = 1'b0;
      state[a] = 1'b0;
    end
  end

endmodule

// the macro: eight banks of 16 column groups, of which the sequencer drives one through the
// column group model; the others exist as the retention and level-error maps
module mldram #(
    parameter int BANKS = 8,
    parameter int GROUPS = 16,
    parameter int SEED = 20261221
) (
    input  logic L_WL0, L_WL1, L_WL2, L_WL3, L_RW0, L_RW1, L_GW0, L_GW1,
    input  logic C_WL0, C_WL1, C_WL2, C_WL3, C_RW0, C_RW1, C_GW0, C_GW1,
    input  logic R_WL0, R_WL1, R_WL2, R_WL3, R_RW0, R_RW1, R_GW0, R_GW1,
    input  logic GEN, REF0, REF1, SWT0, SWT1, ISO, PRE, EQ, SAE, WE,
    input  logic D_L_T, D_L_M, D_L_B, D_C_T, D_C_M, D_C_B, D_R_T, D_R_M, D_R_B,
    output logic Q_L_T, Q_L_M, Q_L_B, Q_C_T, Q_C_M, Q_C_B, Q_R_T, Q_R_M, Q_R_B
);

  mldram_column_group core (.*);

  // the plate's matching, 0.47 % for 1 um2 (kit), on the 3.7 um plate
  localparam real CS_SIGMA = 0.0047 / 3.7;
  localparam int TRIM_RANGE = 7;
  // Signal lasts from the word line's rise to Isolate, three steps of 5 ns
  localparam real SIGNAL_NS = 15.0;
  localparam real FOREVER_US = 1e6;

  // fixed-seed normal draws: xorshift and Box-Muller
  int unsigned random_state = SEED;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  function automatic int signal_steps();
    return $rtoi((SIGNAL_NS - core.wl_delay * 1e9) / core.STEP_NS);
  endfunction

  // Signal, data group: the cell in section cell_section and the column's three lines joined by
  // the horizontal switches, integrated over the window
  task automatic data_signal(input int cell_section, input real v_cell, input real c_cell,
                             output real l0, output real l1, output real l2);
    real v[0:3], c_line, factor, mean, g_now;
    c_line = core.c_data_line;
    v[0] = core.vblp;
    v[1] = core.vblp;
    v[2] = core.vblp;
    v[3] = v_cell;
    repeat (signal_steps()) begin
      g_now = core.conductance(core.ACCESS, v[3] < v[cell_section] ? v[3] : v[cell_section]);
      factor = $exp(-g_now * core.STEP_NS * 1e-9 * (c_cell + c_line) / (c_cell * c_line));
      mean = (c_cell * v[3] + c_line * v[cell_section]) / (c_cell + c_line);
      v[3] = mean + (v[3] - mean) * factor;
      v[cell_section] = mean + (v[cell_section] - mean) * factor;
      for (int s = 0; s < 2; s++) begin
        g_now = core.conductance(core.SWT, 0.5 * (v[s] + v[s+1]));
        factor = $exp(-g_now * core.STEP_NS * 1e-9 * 2.0 / c_line);
        mean = 0.5 * (v[s] + v[s+1]);
        v[s] = mean + (v[s] - mean) * factor;
        v[s+1] = mean + (v[s+1] - mean) * factor;
      end
    end
    l0 = v[0];
    l1 = v[1];
    l2 = v[2];
  endtask

  // Signal, reference group: the trapped M dummy cell and the section's three lines joined by the
  // vertical switches, M between T and B
  task automatic reference_signal(input int section, input int side,
                                  output real t, output real m, output real b);
    real v[0:3], c_line, factor, mean, g_now;
    c_line = core.c_reference_line;
    v[0] = core.vblp;
    v[1] = core.vblp;
    v[2] = core.vblp;
    v[3] = core.reference_level[section][side];
    repeat (signal_steps()) begin
      g_now = core.conductance(core.ACCESS, v[3] < v[1] ? v[3] : v[1]);
      factor = $exp(-g_now * core.STEP_NS * 1e-9 * (core.cs + c_line) / (core.cs * c_line));
      mean = (core.cs * v[3] + c_line * v[1]) / (core.cs + c_line);
      v[3] = mean + (v[3] - mean) * factor;
      v[1] = mean + (v[1] - mean) * factor;
      for (int x = 0; x < 3; x += 2) begin
        g_now = core.conductance(core.REF, 0.5 * (v[1] + v[x]));
        factor = $exp(-g_now * core.STEP_NS * 1e-9 * 2.0 / c_line);
        mean = 0.5 * (v[1] + v[x]);
        v[1] = mean + (v[1] - mean) * factor;
        v[x] = mean + (v[x] - mean) * factor;
      end
    end
    t = v[0];
    m = v[1];
    b = v[2];
  endtask

  // an amplifier's residual after trim at 1.8 V and 27 C, moved to the corner: the untrimmed
  // offset, the code nearest to cancelling it within the range, and the instance's shift
  function automatic real residual_offset(input int section);
    real untrimmed;
    int code;
    untrimmed = core.off_sigma[section] * normal();
    code = $rtoi(-untrimmed / core.trim_step[section] + (untrimmed < 0.0 ? 0.5 : -0.5));
    if (code > TRIM_RANGE) code = TRIM_RANGE;
    if (code < -TRIM_RANGE) code = -TRIM_RANGE;
    return untrimmed + code * core.trim_step[section] + core.shift_mean[section]
           + core.shift_sigma[section] * normal();
  endfunction

  // net current into a storage node with its line at VBLP, 0 V or VDD, linear between the
  // levels, with the channel part scaled by the access device's threshold draw
  function automatic real cell_current(input real v, input int line_state, input real channel_scale);
    real total, junction_part;
    total = core.by_level(v, core.leakage[line_state][0], core.leakage[line_state][1],
                          core.leakage[line_state][2], core.leakage[line_state][3]);
    junction_part = core.by_level(v, core.junction[line_state][0], core.junction[line_state][1],
                                  core.junction[line_state][2], core.junction[line_state][3]);
    return junction_part + (total - junction_part) * channel_scale;
  endfunction

  // time for a level to drift to the threshold that it must not cross, in us: the current is
  // linear in V between the characterised levels, so each piece integrates C dV / I in closed form
  function automatic real retention_time(input real v_start, input real low, input real high,
                                         input real c_cell, input int line_state,
                                         input real channel_scale);
    real v, v_next, target, t, i_here, i_next, slope, breakpoint;
    int direction, k;
    i_here = cell_current(v_start, line_state, channel_scale);
    if (i_here == 0.0) return FOREVER_US;
    direction = i_here > 0.0 ? 1 : -1;
    target = direction > 0 ? high : low;
    if (target > core.vdd || target < 0.0) return FOREVER_US;
    v = v_start;
    t = 0.0;
    while (direction > 0 ? v < target : v > target) begin
      // next breakpoint of the interpolation, or the target
      k = $rtoi(3.0 * v / core.vdd);
      breakpoint = direction > 0 ? (k + 1) * core.vdd / 3.0 : k * core.vdd / 3.0;
      if (direction < 0 && breakpoint >= v - 1e-12) breakpoint = (k - 1) * core.vdd / 3.0;
      v_next = direction > 0 ? (breakpoint < target ? breakpoint : target) : (breakpoint > target ? breakpoint : target);
      i_here = cell_current(v, line_state, channel_scale);
      i_next = cell_current(v_next, line_state, channel_scale);
      if (i_here * direction <= 0.0 || i_next * direction <= 0.0) return FOREVER_US;
      slope = (i_next - i_here) / (v_next - v);
      if (slope == 0.0 || (slope > 0.0 ? slope : -slope) * (v_next - v) * direction < 1e-6 * (i_here > 0.0 ? i_here : -i_here))
        t += c_cell * (v_next - v) / i_here;
      else
        t += c_cell * $ln(i_next / i_here) / slope;
      v = v_next;
      if (t * 1e6 > FOREVER_US) return FOREVER_US;
    end
    return t * 1e6;
  endfunction

  real worst_retention_us = FOREVER_US, worst_idle_retention_us = FOREVER_US;
  int level_errors = 0;

  task automatic write_maps(input string directory);
    int retention_file, error_file, bank, group, s, x, r, k, side;
    real offset[0:8], reference[0:2][0:1][0:2], threshold[0:2][0:1], data[0:2];
    real v_cell, c_cell, scale, low, high, retention, worst_cell, idle_cell, margin, ratio;
    real transferred[0:2][0:3][0:2];
    real t_line, m_line, b_line;
    logic wrong;
    int cell_errors;

    retention_file = $fopen({directory, "/retention_map.txt"}, "w");
    error_file = $fopen({directory, "/level_error_map.txt"}, "w");
    if (retention_file == 0 || error_file == 0) $fatal(1, "model: cannot write maps into %s", directory);
    $fdisplay(retention_file, "bank group section column row retention_us idle_retention_us");
    $fdisplay(error_file, "bank group section column row wrong_levels worst_margin_mv");

    // references at each amplifier input, and the cell voltage that each reference stands for
    for (s = 0; s < 3; s++)
      for (side = 0; side < 2; side++) begin
        reference_signal(s, side, t_line, m_line, b_line);
        reference[s][side][0] = t_line;
        reference[s][side][1] = m_line;
        reference[s][side][2] = b_line;
        threshold[s][side] = core.vblp + (core.reference_level[s][side] - core.vblp) * core.r_r / core.r_d;
      end

    // data at each amplifier for a nominal cell of each section and level; a drawn cell's own
    // capacitance scales the transfer as r = Cs / (Cs + 3 Cbl)
    for (s = 0; s < 3; s++)
      for (k = 0; k < 4; k++) begin
        data_signal(s, k * core.vdd / 3.0 + core.restore_error[k], core.cs, t_line, m_line, b_line);
        transferred[s][k][0] = t_line;
        transferred[s][k][1] = m_line;
        transferred[s][k][2] = b_line;
      end

    for (bank = 0; bank < BANKS; bank++)
      for (group = 0; group < GROUPS; group++) begin
        for (k = 0; k < 9; k++) offset[k] = residual_offset(k / 3);
        for (s = 0; s < 3; s++)
          for (x = 0; x < 3; x++)
            for (r = 0; r < 4; r++) begin
              side = r % 2;
              c_cell = core.cs * (1.0 + CS_SIGMA * normal());
              scale = $exp(core.leak_sigma_ln * normal());

              // retention: the worst level, drifting to the reference on either side of it, with
              // the line idle at VBLP, and with the line held at whichever of VBLP, 0 V and VDD
              // moves it fastest, as accesses to the other rows of its line can
              worst_cell = FOREVER_US;
              idle_cell = FOREVER_US;
              cell_errors = 0;
              margin = 1e9;
              for (k = 0; k < 4; k++) begin
                v_cell = k * core.vdd / 3.0 + core.restore_error[k];
                low = k == 0 ? -100.0 : threshold[k-1][1-side];
                high = k == 3 ? 100.0 : threshold[k][1-side];
                for (int line_state = core.IDLE; line_state <= core.HIGH; line_state++) begin
                  retention = retention_time(v_cell, low, high, c_cell, line_state, scale);
                  if (retention < worst_cell) worst_cell = retention;
                  if (line_state == core.IDLE && retention < idle_cell) idle_cell = retention;
                end

                // read: every section's amplifier of this column against its own reference
                ratio = (c_cell / (c_cell + 3.0 * core.c_data_line))
                        / (core.cs / (core.cs + 3.0 * core.c_data_line));
                for (int a = 0; a < 3; a++)
                  data[a] = core.vblp + (transferred[s][k][a] - core.vblp) * ratio;
                wrong = 1'b0;
                for (int a = 0; a < 3; a++) begin
                  real difference, signed_margin;
                  // the amplifier sees true minus complement, plus its offset
                  difference = side == 0 ? data[a] - reference[a][1][x]
                                         : reference[a][0][x] - data[a];
                  difference += offset[3 * a + x];
                  signed_margin = (side == 0) == (k >= a + 1) ? difference : -difference;
                  if (signed_margin <= 0.0) wrong = 1'b1;
                  if (signed_margin * 1000.0 < margin) margin = signed_margin * 1000.0;
                end
                if (wrong) begin
                  cell_errors++;
                  level_errors++;
                end
              end
              if (worst_cell < worst_retention_us) worst_retention_us = worst_cell;
              if (idle_cell < worst_idle_retention_us) worst_idle_retention_us = idle_cell;
              $fdisplay(retention_file, "%0d %0d %0d %0d %0d %.3f %.3f", bank, group, s, x, r,
                        worst_cell, idle_cell);
              $fdisplay(error_file, "%0d %0d %0d %0d %0d %0d %.2f", bank, group, s, x, r, cell_errors, margin);
            end
      end
    $fclose(retention_file);
    $fclose(error_file);
  endtask

endmodule
