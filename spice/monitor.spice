* =============================================================================
* monitor.spice  duty-cycle monitor, drawn as one cell
* =============================================================================

* HOLD high stops the monitor: the splitter's second stage and the window
* gate's CK are stopped and the counter is set to its state between windows,
* so the chains and the arbiter keep their last state and the window current
* has no path. The stages that FAST drives keep running, so FAST's load does
* not change. The macro drives HOLD from CAL_DONE, so a new calibration starts
* the monitor again.

.include ../build/cells/splitter.spice
.include ../build/cells/window_gate.spice
.include ../build/cells/window_starver.spice
.include ../build/cells/detector_first.spice
.include ../build/cells/detector_unit.spice
.include ../build/cells/arbiter.spice

.subckt monitor VDD VSS VBP FAST SLOW HOLD WIN_H WIN_L

xsplit  VDD VSS FAST open done HOLD phase_h phase_l                 splitter
xgate   VDD VSS FAST SLOW HOLD open done rst rst_n                  window_gate
xsteer  VDD VSS VBP done phase_h phase_l node_h node_l finish_n     window_starver

* chain H, high phase
xh1     VDD VSS node_h finish_n rst rst_n h1                        detector_first
xh2     VDD VSS h1 rst rst_n h2                                     detector_unit
xh3     VDD VSS h2 rst rst_n h3                                     detector_unit
xh4     VDD VSS h3 rst rst_n req_h                                  detector_unit

* chain L, low phase
xl1     VDD VSS node_l finish_n rst rst_n l1                        detector_first
xl2     VDD VSS l1 rst rst_n l2                                     detector_unit
xl3     VDD VSS l2 rst rst_n l3                                     detector_unit
xl4     VDD VSS l3 rst rst_n req_l                                  detector_unit

xarb    VDD VSS req_h req_l rst WIN_H WIN_L                         arbiter

.ends
