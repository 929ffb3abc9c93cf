// ============================================================================
// kept_code.svh    written by python/kresram/kept_code.py
// ============================================================================
// From the model splits of the clean-clone run of .ci/run on commit b3c7684 (model_split at the five locked corners, model_corners at the six crossings).

`ifndef KEPT_CODE_SVH
`define KEPT_CODE_SVH

localparam int KEPT_FLOOR_CODE = 15;
localparam int KEPT_CEIL_CODE  = 13;

`endif
