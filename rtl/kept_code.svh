// ============================================================================
// kept_code.svh    written by python/kresram/kept_code.py
// ============================================================================
// From the model splits of the signoff sim runs of model_split at the five locked corners and model_corners at the six crossings on commit 1001dc8.

`ifndef KEPT_CODE_SVH
`define KEPT_CODE_SVH

localparam int KEPT_FLOOR_CODE = 15;
localparam int KEPT_CEIL_CODE  = 15;

`endif
