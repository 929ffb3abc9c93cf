// ============================================================================
// kresram_behav.sv    behavioural kresram with per-code column fails
// ============================================================================

`timescale 1ns / 1ps

module kresram_behav #(
  parameter real Q_DELAY = 3.0
) (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [3:0]  TRIM,
  output logic [15:0] Q
);

  // Columns that read inverted at each trim code, for a stored 0 and a 1
  logic [15:0] fail0 [0:15];
  logic [15:0] fail1 [0:15];

  logic [15:0] memory [0:15];
  logic        active;
  int          trim_errors;

  task automatic clear();
    for (int word = 0; word < 16; word++) begin
      memory[word] = 'x;
      fail0[word]  = '0;
      fail1[word]  = '0;
    end
    Q           = 'x;
    active      = 1'b0;
    trim_errors = 0;
  endtask

  initial clear();

  always @(posedge CLK) begin
    active = CEN === 1'b0;
    if (CEN === 1'b0 && WEN === 1'b0) begin
      memory[A] = D;
    end else if (CEN === 1'b0 && WEN === 1'b1) begin
      logic [15:0] stored, wrong;
      stored = memory[A];
      wrong  = (stored & fail1[TRIM]) | (~stored & fail0[TRIM]);
      Q <= #(Q_DELAY) stored ^ wrong;
    end else if (CEN !== 1'b1) begin
      for (int word = 0; word < 16; word++)
        memory[word] = 'x;
      Q <= #(Q_DELAY) 'x;
    end
  end

  // TRIM gates the replica wordline, so it must hold while CLK is high in
  // an access.
  always @(TRIM) begin
    if (CLK === 1'b1 && active)
      trim_errors++;
  end

endmodule
