// ============================================================================
// bist_tb.sv    BIST trim search against behavioural dies
// ============================================================================

`timescale 1ns / 1ps
`include "kept_code.svh"

module bist_tb #(
  parameter int FLOOR_CODE = KEPT_FLOOR_CODE,
  parameter int CEIL_CODE  = KEPT_CEIL_CODE,
  parameter int BOUND      = 16 * 400
);

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] q;
  logic        cen, wen, done, flag;
  logic [3:0]  address, trim, kept_code;
  logic [15:0] data;

  bist #(.FLOOR_CODE(FLOOR_CODE), .CEIL_CODE(CEIL_CODE)) dut (
    .clk, .rst_n, .start, .q, .cen, .wen, .address, .data, .trim,
    .done, .flag, .kept_code
  );

  kresram_behav macro (
    .CLK(clk), .CEN(cen), .WEN(wen), .A(address), .D(data), .TRIM(trim), .Q(q)
  );

  always #10 clk = ~clk;

  // --------------------------------------------------------------------------
  // Die file
  // --------------------------------------------------------------------------

  string       path;
  int          line_number;
  string       tokens [0:19];
  int          token_count;
  logic [15:0] table_words [0:15];

  task automatic tokenize(input string line);
    string word;
    byte   character;
    token_count = 0;
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      character = i < line.len() ? line[i] : 8'h20;
      if (character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d) begin
        if (word.len() > 0) begin
          if (token_count < 20)
            tokens[token_count] = word;
          token_count++;
          word = "";
        end
      end else begin
        word = {word, string'(character)};
      end
    end
  endtask

  function automatic bit is_decimal(input string token);
    if (token.len() == 0 || token.len() > 2)
      return 0;
    for (int i = 0; i < token.len(); i++)
      if (token[i] < "0" || token[i] > "9")
        return 0;
    return 1;
  endfunction

  function automatic bit is_word(input string token);
    byte character;
    if (token.len() != 4)
      return 0;
    for (int i = 0; i < 4; i++) begin
      character = token[i];
      if (!((character >= "0" && character <= "9") || (character >= "a" && character <= "f")
            || (character >= "A" && character <= "F")))
        return 0;
    end
    return 1;
  endfunction

  // Icarus mishandles string methods on array elements, so each token is
  // copied to a plain string first.
  function automatic bit is_comment();
    string first;
    first = tokens[0];
    return token_count == 0 || first[0] == "#";
  endfunction

  function automatic int number(input string token);
    return token.atoi();
  endfunction

  function automatic logic [15:0] word_value(input string token);
    return token.atohex();
  endfunction

  task automatic read_table(input string kind);
    if (token_count != 17 || tokens[0] != kind)
      $fatal(1, "%s line %0d: expected %s and 16 words of 4 hex digits", path, line_number, kind);
    for (int code = 0; code < 16; code++) begin
      if (!is_word(tokens[code + 1]))
        $fatal(1, "%s line %0d: %s is not a word of 4 hex digits", path, line_number,
               tokens[code + 1]);
      table_words[code] = word_value(tokens[code + 1]);
    end
  endtask

  // --------------------------------------------------------------------------
  // One die from reset
  // --------------------------------------------------------------------------

  int failures = 0;

  task automatic run_die(input string name, input int expected_kept, input int expected_flag);
    int cycles;
    bit wrong;

    @(negedge clk) rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    cycles = 1;
    while (done !== 1'b1 && cycles < BOUND) begin
      @(negedge clk);
      cycles++;
    end

    $display("die %s kept %0d flag %0d", name, kept_code, flag);
    wrong = 0;
    if (done !== 1'b1) begin
      $display("FAIL %s: done did not come within %0d cycles", name, BOUND);
      wrong = 1;
    end else begin
      $display("cycles %s %0d", name, cycles);
      if (kept_code !== 4'(expected_kept)) begin
        $display("FAIL %s: kept code %0d, expected %0d", name, kept_code, expected_kept);
        wrong = 1;
      end
      if (flag !== 1'(expected_flag)) begin
        $display("FAIL %s: flag %0d, expected %0d", name, flag, expected_flag);
        wrong = 1;
      end
      if (trim !== kept_code) begin
        $display("FAIL %s: TRIM left at %0d, kept code %0d", name, trim, kept_code);
        wrong = 1;
      end
    end
    if (macro.trim_errors != 0) begin
      $display("FAIL %s: TRIM moved %0d times while CLK was high in an access", name,
               macro.trim_errors);
      wrong = 1;
    end
    if (wrong)
      failures++;
  endtask

  // --------------------------------------------------------------------------
  // Every die in the file
  // --------------------------------------------------------------------------

  initial begin
    int    file, dies, expected_kept, expected_flag;
    string line, name;
    logic [15:0] zeros [0:15];

    if (!$value$plusargs("dies=%s", path))
      $fatal(1, "no die file given (+dies=PATH)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the die file %s", path);

    dies = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      tokenize(line);
      if (is_comment())
        continue;

      if (tokens[0] != "die" || token_count != 4 || !is_decimal(tokens[2])
          || !is_decimal(tokens[3]))
        $fatal(1, "%s line %0d: expected die NAME KEPT FLAG", path, line_number);
      name          = tokens[1];
      expected_kept = number(tokens[2]);
      expected_flag = number(tokens[3]);
      if (expected_kept > 15 || expected_flag > 1)
        $fatal(1, "%s line %0d: kept code or flag out of range", path, line_number);

      for (int table_index = 0; table_index < 2; table_index++) begin
        line = "";
        do begin
          if ($fgets(line, file) <= 0)
            $fatal(1, "%s: die %s ends before its fail tables", path, name);
          line_number++;
          tokenize(line);
        end while (is_comment());
        read_table(table_index == 0 ? "fail0" : "fail1");
        if (table_index == 0)
          for (int code = 0; code < 16; code++)
            zeros[code] = table_words[code];
      end

      macro.clear();
      for (int code = 0; code < 16; code++) begin
        macro.fail0[code] = zeros[code];
        macro.fail1[code] = table_words[code];
      end
      run_die(name, expected_kept, expected_flag);
      dies++;
    end
    $fclose(file);

    if (dies == 0)
      $fatal(1, "%s holds no die", path);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
