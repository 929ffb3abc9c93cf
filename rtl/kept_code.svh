// ============================================================================
// kept_code.svh    written by python/kresram/kept_code.py
// ============================================================================

`ifndef KEPT_CODE_SVH
`define KEPT_CODE_SVH

localparam int KEPT_FLOOR_CODE = 15;
localparam int KEPT_CEIL_CODE  = 12;

`endif
