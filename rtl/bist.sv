// ============================================================================
// bist.sv    March C- test and trim search of kresram
// ============================================================================

`include "kept_code.svh"

module bist #(
  parameter int FLOOR_CODE = KEPT_FLOOR_CODE,
  parameter int CEIL_CODE  = KEPT_CEIL_CODE
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] q,
  output logic        cen,
  output logic        wen,
  output logic [3:0]  address,
  output logic [15:0] data,
  output logic [3:0]  trim,
  output logic        done,
  output logic        flag,
  output logic [3:0]  kept_code
);

  localparam int MARGIN = 15 - FLOOR_CODE;

  typedef enum logic [1:0] {IDLE, MARCH, DRAIN, FINISHED} state_t;

  state_t      state;
  logic [2:0]  element;
  logic        second;
  logic [3:0]  position;
  logic        background;
  logic        error;
  logic        data_bit;

  // Read pipeline: issued, read by the macro, compared
  logic        issued_read, issued_bit;
  logic        pending_read, pending_bit;

  // ------------------------------------------------------------------------
  // March C- elements
  // ------------------------------------------------------------------------
  // 0 up (w0), 1 up (r0, w1), 2 up (r1, w0), 3 down (r0, w1),
  // 4 down (r1, w0), 5 up (r0)

  logic two_ops, descending, reading, polarity, last_address, last_op;

  always_comb begin
    two_ops      = element >= 3'd1 && element <= 3'd4;
    descending   = element == 3'd3 || element == 3'd4;
    reading      = element == 3'd5 || (two_ops && !second);
    polarity     = reading ? (element == 3'd2 || element == 3'd4)
                           : (element == 3'd1 || element == 3'd3);
    last_address = descending ? position == 4'd0 : position == 4'd15;
    last_op      = !two_ops || second;
  end

  // ------------------------------------------------------------------------
  // Kept code and flag of a passing code
  // ------------------------------------------------------------------------

  logic signed [5:0] reduced;
  logic [3:0]        pass_code;
  logic              pass_flag;

  assign reduced   = $signed({2'b00, trim}) - $signed(6'(MARGIN));
  assign pass_code = reduced < 0 ? 4'd0 : reduced[3:0];
  assign pass_flag = reduced < 0 || int'(pass_code) < CEIL_CODE;

  // ------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------

  assign data = {16{data_bit}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      element      <= 3'd0;
      second       <= 1'b0;
      position     <= 4'd0;
      background   <= 1'b0;
      error        <= 1'b0;
      cen          <= 1'b1;
      wen          <= 1'b1;
      address      <= 4'd0;
      data_bit     <= 1'b0;
      trim         <= 4'd15;
      issued_read  <= 1'b0;
      issued_bit   <= 1'b0;
      pending_read <= 1'b0;
      pending_bit  <= 1'b0;
      done         <= 1'b0;
      flag         <= 1'b0;
      kept_code    <= 4'd0;
    end else begin
      cen          <= 1'b1;
      wen          <= 1'b1;
      issued_read  <= 1'b0;
      pending_read <= issued_read;
      pending_bit  <= issued_bit;

      if (pending_read && q != {16{pending_bit}})
        error <= 1'b1;

      case (state)
        IDLE, FINISHED: begin
          if (start) begin
            state      <= MARCH;
            element    <= 3'd0;
            second     <= 1'b0;
            position   <= 4'd0;
            background <= 1'b0;
            error      <= 1'b0;
            done       <= 1'b0;
            flag       <= 1'b0;
            kept_code  <= 4'd0;
            trim       <= 4'd15;
          end
        end

        MARCH: begin
          cen         <= 1'b0;
          wen         <= reading;
          address     <= position;
          data_bit    <= polarity ^ background;
          issued_read <= reading;
          issued_bit  <= polarity ^ background;

          if (two_ops)
            second <= !second;
          if (last_op) begin
            if (!last_address) begin
              position <= descending ? position - 4'd1 : position + 4'd1;
            end else if (element != 3'd5) begin
              element  <= element + 3'd1;
              position <= element == 3'd2 || element == 3'd3 ? 4'd15 : 4'd0;
            end else if (!background) begin
              element    <= 3'd0;
              position   <= 4'd0;
              background <= 1'b1;
            end else begin
              state <= DRAIN;
            end
          end
        end

        // Wait until the last read has been compared. TRIM moves only here,
        // where the macro's present and next cycles are idle.
        DRAIN: begin
          if (!issued_read && !pending_read) begin
            if (!error) begin
              state     <= FINISHED;
              done      <= 1'b1;
              flag      <= pass_flag;
              kept_code <= pass_code;
              trim      <= pass_code;
            end else if (trim == 4'd0) begin
              state     <= FINISHED;
              done      <= 1'b1;
              flag      <= 1'b1;
              kept_code <= 4'd0;
            end else begin
              state      <= MARCH;
              element    <= 3'd0;
              second     <= 1'b0;
              position   <= 4'd0;
              background <= 1'b0;
              error      <= 1'b0;
              trim       <= trim - 4'd1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
