* =============================================================================
* monitor.spice  duty-cycle monitor, two detector chains and arbiter
* =============================================================================

.subckt monitor VDD VSS VBP FAST SLOW WIN_H WIN_L

xsplit  VDD VSS FAST open done phase_h phase_l                splitter
xgate   VDD VSS FAST SLOW open done rst rst_n                 window_gate

* chain H, high phase
xh1     VDD VSS VBP phase_h rst  rst rst_n h1                 detector_first
xh2     VDD VSS VBP phase_h h1   rst rst_n h2                 detector_unit
xh3     VDD VSS VBP phase_h h2   rst rst_n h3                 detector_unit
xh4     VDD VSS VBP phase_h h3   rst rst_n req_h              detector_unit

* chain L, low phase
xl1     VDD VSS VBP phase_l rst  rst rst_n l1                 detector_first
xl2     VDD VSS VBP phase_l l1   rst rst_n l2                 detector_unit
xl3     VDD VSS VBP phase_l l2   rst rst_n l3                 detector_unit
xl4     VDD VSS VBP phase_l l3   rst rst_n req_l              detector_unit

xarb    VDD VSS req_h req_l rst WIN_H WIN_L                   arbiter

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

cw_phase_h  phase_h  VSS  4f
cw_phase_l  phase_l  VSS  4f
cw_open     open     VSS  3f
cw_done     done     VSS  3f
cw_rst      rst      VSS  6f
cw_rst_n    rst_n    VSS  6f
cw_h1       h1       VSS  1f
cw_h2       h2       VSS  1f
cw_h3       h3       VSS  1f
cw_l1       l1       VSS  1f
cw_l2       l2       VSS  1f
cw_l3       l3       VSS  1f
cw_req_h    req_h    VSS  3f
cw_req_l    req_l    VSS  3f

.ends
