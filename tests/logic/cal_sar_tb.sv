// Calibration SAR testbench

`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD = 50.0;
  localparam real COMPARATOR_DELAY = 3.0;
  localparam real TOLERANCE_UA = 1e-4;
  localparam int CODES = 64;
  localparam int FIELDS = CODES + 6;
  localparam int MAX_VECTORS = 2000;
  localparam int RESET_CODE = 32;
  localparam int RESET_CYCLES = 3;
  localparam int SETTLE_CYCLES = 6;

  // Edges are counted from the rise of rst_n, and the first rising clk edge after it is
  // edge 1. The synchroniser still holds reset through edge 2, the search counts at edges
  // 3 to 26 and decides bit 0 at edge 26, and edge 27 sets done. done must therefore be low
  // after edge 26 and high after edge 27.
  localparam int DONE_EDGE = 27;
  localparam int LAST_DECISION_EDGE = 26;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [5:0] code;
  logic       done;

  cal_sar dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  // Vectors
  string names[MAX_VECTORS];
  real   light_ua[MAX_VECTORS];
  real   offset_ua[MAX_VECTORS];
  real   half_ua[MAX_VECTORS];
  real   dac_ua[MAX_VECTORS * CODES];
  int    expected_code[MAX_VECTORS];
  real   expected_residual_ua[MAX_VECTORS];
  int    vector_count = 0;
  string vector_path;

  // Comparator state
  int    vector = 0;
  int    loaded = 0;
  bit    toggle_mode = 1'b0;
  bit    toggle_phase = 1'b0;
  logic  cmp_model = 1'b0;
  logic  cmp_toggle = 1'b0;
  real   margin_ua;

  // Run records
  int    edges = 0;
  int    done_rise_edge = 0;
  int    done_rises = 0;
  int    failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  // Count edges since release
  always @(posedge rst_n) begin
    edges = 0;
    done_rise_edge = 0;
    done_rises = 0;
  end

  always @(posedge clk) begin
    edges = edges + 1;
    if (toggle_mode) cmp_toggle <= #(COMPARATOR_DELAY) toggle_phase ^ edges[0];
  end

  always @(posedge done) begin
    done_rises = done_rises + 1;
    if (done_rise_edge == 0) done_rise_edge = edges;
  end

  // Behavioural comparator
  // The decision follows the code and the half step after a short delay, as the comparator
  // does behind its input filters. Transport delay keeps every change.
  always @(code, done, loaded) begin
    if ($isunknown(code)) begin
      cmp_model <= #(COMPARATOR_DELAY) 1'bx;
    end else begin
      margin_ua = light_ua[vector] - dac_ua[vector * CODES + code]
          - (done === 1'b1 ? half_ua[vector] : 0.0) - offset_ua[vector];
      cmp_model <= #(COMPARATOR_DELAY) (margin_ua > 0.0);
    end
  end

  assign cmp = toggle_mode ? cmp_toggle : cmp_model;

  // Vector file
  // Tokens are read with $fscanf and line ends with $fgetc, because a character loop over
  // every line is slow in Icarus.
  real   fields[FIELDS];
  bit    unreadable[FIELDS];

  task automatic parse_real(input string text, output real value, output bit ok);
    string rest;
    ok = $sscanf(text, "%f%s", value, rest) == 1 && value == value && value < 1e300
        && value > -1e300;
  endtask

  function automatic int to_code(input string text);
    int value = 0;
    if (text.len() == 0 || text.len() > 2) return -1;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") return -1;
      value = value * 10 + (text[i] - "0");
    end
    return value < CODES ? value : -1;
  endfunction

  task store_line(input string path, input int line_number, input int count, input string name,
                  input int line_code);
    if (count != FIELDS)
      $fatal(1, "%s line %0d: %0d fields, %0d expected", path, line_number, count, FIELDS);
    for (int i = 1; i < FIELDS; i++)
      if (unreadable[i])
        $fatal(1, "%s line %0d: field %0d is not a number", path, line_number, i + 1);
    if (line_code < 0)
      $fatal(1, "%s line %0d: the code is not a whole number from 0 to %0d", path, line_number,
             CODES - 1);
    if (vector_count >= MAX_VECTORS) $fatal(1, "%s: more than %0d vectors", path, MAX_VECTORS);

    names[vector_count] = name;
    light_ua[vector_count] = fields[1];
    offset_ua[vector_count] = fields[2];
    half_ua[vector_count] = fields[3];
    for (int c = 0; c < CODES; c++) dac_ua[vector_count * CODES + c] = fields[4 + c];
    expected_code[vector_count] = line_code;
    expected_residual_ua[vector_count] = fields[FIELDS - 1];
    vector_count++;
  endtask

  task read_vectors(input string path);
    int    handle;
    int    character;
    int    line_number;
    int    count;
    int    line_code;
    string token;
    string name;
    string rest;
    bit    ok;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open vector file %s", path);
    line_number = 1;
    count = 0;
    line_code = -1;

    forever begin
      character = $fgetc(handle);
      if (character < 0) break;

      // End a line
      if (character == 10) begin
        if (count > 0) store_line(path, line_number, count, name, line_code);
        count = 0;
        line_number++;
        continue;
      end
      if (character == " " || character == 9 || character == 13) continue;

      // Read one field
      void'($ungetc(character, handle));
      if ($fscanf(handle, "%s", token) != 1)
        $fatal(1, "%s line %0d: unreadable", path, line_number);

      // Skip a comment line
      if (count == 0 && token[0] == "#") begin
        void'($fgets(rest, handle));
        line_number++;
        continue;
      end

      if (count == 0) begin
        name = token;
      end else if (count < FIELDS) begin
        parse_real(token, fields[count], ok);
        unreadable[count] = !ok;
      end
      if (count == FIELDS - 2) line_code = to_code(token);
      count++;
    end

    if (count > 0) $fatal(1, "%s line %0d: the file ends inside a line", path, line_number);
    $fclose(handle);
    if (vector_count == 0) $fatal(1, "%s: no vectors", path);
  endtask

  // Reset checks
  task automatic check_reset_state(input string label, input string when, inout bit bad);
    if (code !== RESET_CODE[5:0] || done !== 1'b0) begin
      $display("MISS %s: code %b done %b %s, reset state is code %0d done 0", label, code,
               done, when, RESET_CODE);
      bad = 1'b1;
    end
  endtask

  task automatic hold_reset(input string label, inout bit bad);
    rst_n = 1'b0;
    #2;
    check_reset_state(label, "2 ns after rst_n fell", bad);
    repeat (RESET_CYCLES) begin
      @(posedge clk);
      #1;
      check_reset_state(label, "with rst_n held low", bad);
    end
  endtask

  // Release away from both clock edges
  task automatic release_reset(input real phase);
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;
  endtask

  function automatic real release_phase(input int index);
    return 6.5 + ((index * 11) % 37);
  endfunction

  // Search checks
  task automatic watch_search(input string label, input int expected, input bit check_residual,
                              input real expected_residual, inout bit bad);
    logic done_after[DONE_EDGE + SETTLE_CYCLES + 1];
    logic done_at_sample[DONE_EDGE + SETTLE_CYCLES + 1];
    logic [5:0] final_code;
    real residual;

    for (int n = 1; n <= DONE_EDGE + SETTLE_CYCLES; n++) begin
      @(posedge clk);
      #1;
      if (edges != n) $fatal(1, "%s: edge count %0d, %0d expected", label, edges, n);
      done_after[n] = done;
      if (n == DONE_EDGE) final_code = code;
      if (n > DONE_EDGE && code !== final_code) begin
        $display("MISS %s: code moved from %0d to %0d after edge %0d", label, final_code, code, n);
        bad = 1'b1;
      end
      @(negedge clk);
      done_at_sample[n] = done;
    end

    // Timing of done
    for (int n = 1; n <= DONE_EDGE + SETTLE_CYCLES; n++)
      if (done_after[n] !== (n >= DONE_EDGE)) begin
        $display("MISS %s: done %b after edge %0d, expected low to edge %0d and high from edge %0d",
                 label, done_after[n], n, DONE_EDGE - 1, DONE_EDGE);
        bad = 1'b1;
        break;
      end
    if (done_rise_edge != DONE_EDGE || done_rises != 1) begin
      $display("MISS %s: done rose %0d times, first at edge %0d, expected once at edge %0d", label,
               done_rises, done_rise_edge, DONE_EDGE);
      bad = 1'b1;
    end

    // Half step off for every decision
    for (int n = 1; n < LAST_DECISION_EDGE; n++)
      if (done_at_sample[n] !== 1'b0) begin
        $display("MISS %s: done %b at the comparator sample after edge %0d", label,
                 done_at_sample[n], n);
        bad = 1'b1;
        break;
      end

    // Final code and residual
    if (final_code !== expected[5:0]) begin
      $display("MISS %s: code %0d, expected %0d", label, final_code, expected);
      bad = 1'b1;
    end
    if (check_residual && !$isunknown(final_code)) begin
      residual = dac_ua[vector * CODES + final_code] + half_ua[vector] - light_ua[vector];
      if (residual - expected_residual > TOLERANCE_UA ||
          expected_residual - residual > TOLERANCE_UA) begin
        $display("MISS %s: residual %.6f uA, expected %.6f uA", label, residual, expected_residual);
        bad = 1'b1;
      end
    end
  endtask

  task automatic select_vector(input int index);
    vector = index;
    toggle_mode = 1'b0;
    loaded++;
  endtask

  task automatic count_run(input bit bad);
    if (bad) failures++;
  endtask

  initial begin
    bit bad;
    int abort_edge;
    int expected;

    if (!$value$plusargs("vectors=%s", vector_path)) vector_path = "tests/cases/sar_vectors.txt";
    read_vectors(vector_path);
    $display("logic: %0d vectors read from %s", vector_count, vector_path);

    // Reset state from power-up
    #10;
    bad = 1'b0;
    hold_reset("power_up_reset", bad);
    count_run(bad);

    // Search every vector
    for (int i = 0; i < vector_count; i++) begin
      bad = 1'b0;
      select_vector(i);
      hold_reset(names[i], bad);
      release_reset(release_phase(i));
      watch_search(names[i], expected_code[i], 1'b1, expected_residual_ua[i], bad);
      count_run(bad);
    end
    $display("logic: %0d searches run, %0d missed so far", vector_count, failures);

    // Reset again during the third bit (edges 11 to 14), then search anew
    for (int i = 0; i < vector_count; i++) begin
      bad = 1'b0;
      select_vector(i);
      hold_reset({names[i], "_abort"}, bad);
      release_reset(release_phase(i));
      abort_edge = 11 + i % 3;
      wait (edges == abort_edge);
      #(release_phase(i + 1) / 2);
      hold_reset({names[i], "_abort"}, bad);
      release_reset(release_phase(i + 5));
      watch_search({names[i], "_abort"}, expected_code[i], 1'b1, expected_residual_ua[i], bad);
      count_run(bad);
    end
    $display("logic: %0d searches repeated after a reset during bit 3, %0d missed so far",
             vector_count, failures);

    // Toggling comparator
    // After edge n the comparator gives phase ^ (n mod 2). The decisions at edges 6, 10, ...,
    // 26 use the falling-edge samples after the odd edges 5, 9, ..., 25, so phase 0 gives
    // code 63 and phase 1 gives code 0.
    for (int phase = 0; phase < 2; phase++) begin
      bad = 1'b0;
      toggle_phase = phase[0];
      toggle_mode = 1'b1;
      expected = (toggle_phase ^ 1'b1) ? 63 : 0;
      hold_reset($sformatf("toggle_phase_%0d", phase), bad);
      release_reset(release_phase(phase + 3));
      watch_search($sformatf("toggle_phase_%0d", phase), expected, 1'b0, 0.0, bad);
      count_run(bad);
    end
    toggle_mode = 1'b0;

    $display("vectors = %0d", vector_count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
