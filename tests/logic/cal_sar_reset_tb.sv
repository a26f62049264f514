// Calibration SAR reset from unknown state

`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int CYCLES = 3;

  // Idle design: clk and cmp stay unknown until after the first check
  logic       idle_clk;
  logic       idle_rst_n;
  logic       idle_cmp;
  logic [5:0] idle_code;
  logic       idle_done;

  // Running design: clk and cmp toggle from time zero
  logic       running_clk;
  logic       running_rst_n;
  logic       running_cmp;
  logic [5:0] running_code;
  logic       running_done;

  int         unknowns = 0;
  int         seed = 2027;
  bit         clocks_on = 1'b0;

  cal_sar idle (
      .clk  (idle_clk),
      .rst_n(idle_rst_n),
      .cmp  (idle_cmp),
      .code (idle_code),
      .done (idle_done)
  );

  cal_sar running (
      .clk  (running_clk),
      .rst_n(running_rst_n),
      .cmp  (running_cmp),
      .code (running_code),
      .done (running_done)
  );

  // Clocks and comparators
  initial begin
    running_clk = 1'b0;
    forever #(PERIOD / 2) running_clk = ~running_clk;
  end

  always @(posedge running_clk) running_cmp <= #7 $random(seed) & 1;

  always @(posedge running_clk)
    if (clocks_on) begin
      #3 idle_clk = 1'b1;
      #(PERIOD / 2) idle_clk = 1'b0;
    end

  always @(negedge running_clk) if (clocks_on) idle_cmp <= #11 (idle_cmp === 1'b1) ? 1'bx : 1'b1;

  // Count unknown output bits
  task automatic count_unknowns(input string label, input logic [5:0] code, input logic done);
    int found = 0;
    for (int i = 0; i < 6; i++) if ($isunknown(code[i])) found++;
    if ($isunknown(done)) found++;
    if (found > 0) $display("reset: %s has %0d unknown outputs (code %b done %b)", label, found,
                            code, done);
    unknowns += found;
  endtask

  initial begin
    // Assert reset mid-cycle with every register unknown
    #37.5;
    idle_rst_n = 1'b0;
    running_rst_n = 1'b0;

    // Check within the first cycle
    #5;
    count_unknowns("idle design 5 ns after reset", idle_code, idle_done);
    count_unknowns("running design 5 ns after reset", running_code, running_done);

    // Start the idle clock and check again after a few cycles
    clocks_on = 1'b1;
    repeat (CYCLES) @(posedge running_clk);
    #20;
    count_unknowns($sformatf("idle design %0d cycles after reset", CYCLES), idle_code, idle_done);
    count_unknowns($sformatf("running design %0d cycles after reset", CYCLES), running_code,
                   running_done);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
