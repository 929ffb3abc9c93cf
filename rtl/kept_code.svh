// ============================================================================
// kept_code.svh    written by python/kresram/kept_code.py
// ============================================================================
// From the model splits of the model-only runs of model_split.py at the five locked corners and six crossings (signoff sim of the model_corners bench, commit b73c4c2 and the DC fix that followed it).

`ifndef KEPT_CODE_SVH
`define KEPT_CODE_SVH

localparam int KEPT_FLOOR_CODE = 12;
localparam int KEPT_CEIL_CODE  = 13;

`endif
