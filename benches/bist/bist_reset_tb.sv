// ============================================================================
// bist_reset_tb.sv    unknown BIST outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module bist_reset_tb;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] q;
  logic        cen, wen, done, flag;
  logic [3:0]  address, trim, kept_code;
  logic [15:0] data;

  bist dut (
    .clk, .rst_n, .start, .q, .cen, .wen, .address, .data, .trim,
    .done, .flag, .kept_code
  );

  kresram_behav macro (
    .CLK(clk), .CEN(cen), .WEN(wen), .A(address), .D(data), .TRIM(trim), .Q(q)
  );

  always #10 clk = ~clk;

  int unknown = 0;
  int checks  = 0;

  task automatic check(input string when);
    logic [31:0] outputs;
    int          count;
    outputs = {cen, wen, address, data, trim, done, flag, kept_code};
    count = 0;
    for (int bit_index = 0; bit_index < 32; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        count++;
    if (count != 0)
      $display("%s: %0d unknown output bits (%b)", when, count, outputs);
    unknown += count;
    checks++;
  endtask

  // Reset from power-up, idle, then one full search
  initial begin
    int cycles;

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (cycles = 1; cycles <= 8; cycles++) begin
      @(negedge clk);
      if (cycles == 1 || cycles == 2 || cycles == 3 || cycles == 5 || cycles == 8)
        check($sformatf("cycle %0d after reset", cycles));
    end

    start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (cycles = 1; done !== 1'b1 && cycles < 6400; cycles++) begin
      @(negedge clk);
      if (cycles <= 4 || cycles == 20 || cycles == 200 || cycles == 322)
        check($sformatf("cycle %0d after start", cycles));
    end
    if (done !== 1'b1)
      $fatal(1, "done did not come within %0d cycles", cycles);
    check("done");

    $display("%0d checks of 32 outputs", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
