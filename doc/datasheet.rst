.. ============================================================================
.. datasheet.rst  mikro-toss random number generator macro
.. ============================================================================

=====================
mikro-toss datasheet
=====================

1 Description
=============

mikro-toss is an oscillator-based true random number generator macro for a
SKY130 microcontroller. A current-starved fast ring near 250 MHz is sampled by
a deliberately weak slow ring near 20 MHz, so the probability of a one is the
fast signal's duty cycle as the sampler sees it. At power-up, and after every
enable, a calibrator clocked by the slow ring trims that duty cycle to 50%
through a rising-edge corrector. Its measure is a monitor of two detector
chains of one device polarity, one integrating the high phase and one the low
phase over a window of whole fast periods, and a cross-coupled NAND arbiter
that reports which chain fired first. NMOS-PMOS skew moves both chains alike,
so the balance point stays at 50% at the cross corners. The code is then held,
and a decimator passes one sampled bit every 400 slow cycles (50 kb/s at
20 MHz).

The block diagram is shown below. Bias voltages from the 10 uA bench current
feed every starved block.

.. code-block:: text

    IBIAS ─► bias ─ VBN, VBP ─► fast_osc, corrector, slow_osc, monitor

    EN ───► fast_osc ─ fast_raw ─► corrector ─ fast ─┬─► sampler D ─ BIT ─► decimator ─ RND, RND_VALID
                                      ▲              └─► monitor ─ WIN_H, WIN_L ─┐
                                      │ CODE[7:0]                                │
    EN ───► slow_osc ─ CLK_SLOW ──────┼──► sampler clock, monitor window gate    │
                             │        │                                          │
    RST_N, EN ───────────────┴─► calibrator ◄────────────────────────────────────┘

The analog blocks are designed at transistor level on the SKY130 PDK. Leaf
cells are xschem schematics, the monitor, the corrector's level and the
analog top are SPICE subcircuits, and the calibrator and decimator are
synthesisable SystemVerilog. The monitor core and the bias cell are drawn in
Magic (section 8).

2 Pins
======

The macro's pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - IBIAS
     - input
     - 10 uA bias current into the pin
   * - EN
     - input
     - enable; every rising edge starts a new calibration
   * - RST_N
     - input
     - reset, active low; must be low while VDD ramps
   * - CLK_SLOW
     - output
     - slow ring, the clock of the logic
   * - RND
     - output
     - random bit, valid while RND_VALID is high
   * - RND_VALID
     - output
     - one slow cycle high every 400 slow cycles after a clean calibration
   * - CAL_DONE
     - output
     - calibration finished, code held
   * - CAL_FAULT
     - output
     - a window gave no decision, or the code ended at 0 or 255
   * - BIT
     - output
     - raw sampler output, one bit per slow rising edge, for test

3 Operation
===========

3.1 One slow cycle
------------------

Every slow cycle is one measurement of the duty cycle. The events of a cycle
are listed in the following table with their times at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Event
     - Time after the slow rising edge
     - Rule at every corner
   * - Calibrator takes WIN_H and WIN_L and updates the code; the sampler
       decides BIT
     - 0 to 2 ns
     - WIN held past the capture (capture_margin_ns)
   * - Reset of chains and arbiter
     - 3 to 8 ns
     - later than the logic's clock insertion plus hold
   * - Window of five whole fast periods
     - about 10 to 30 ns
     - opens after the corrector has settled on the new code
   * - Ungated finish, both chains fire
     - about 35 ns
     - at least 10% of the slow period before the next edge (fire_margin)
   * - Decimator takes BIT
     - slow falling edge
     - half a slow period away from the sampler's decision

3.2 Calibration
---------------

The calibrator's reset is RST_N and EN together, asserted asynchronously and
released through a two-stage synchroniser on CLK_SLOW. After six settling
cycles it resolves the 8-bit code from the top bit down, starting at 128. For
each bit it takes three monitor windows and keeps the bit when at least two
say the duty is low (chain L first). A window with no decision gives no vote,
sets CAL_FAULT and is taken again. CAL_DONE rises 33 slow cycles after the
release when no window is taken again, and CAL_FAULT is also set when the
code ends at 0 or 255. Successive approximation truncates, so the calibrated
duty lies up to one step below the monitor's balance point.

CAL_DONE also holds the monitor. It stops the splitter's second stage and the
window counter's clock and sets the counter to its state between windows, so
the window current stops and the arbiter keeps its last decision. The stages
that FAST drives keep running, so the sampler's input sees the same load as
during calibration. A new calibration starts the monitor again.

3.3 Random bits
---------------

The decimator shares the calibrator's reset. It takes BIT on every slow
falling edge and starts counting slow rising edges at CAL_DONE. The first
RND_VALID comes exactly 400 slow cycles after CAL_DONE, so the slow ring has
accumulated 400 periods of jitter since the calibration, and then one every
400 cycles. RND_VALID lasts one slow cycle, and RND holds its bit until the
next one. RND_VALID is never asserted before CAL_DONE or while CAL_FAULT is
set, so a failed calibration gives no bits.

4 Results
=========

Every figure below comes from the clean-clone CI run of commit eb186e1
(started 2026-12-25 19:23 UTC), in which ``signoff run
signoff/mikro_toss.toml`` ran every bench at the five corners of the
following table, and the top bench once more with slow devices and high
passives at 1.98 V and 125 C (row residual_slow_hot), where the fast ring
runs at its longest period of the range. The bias cell is simulated from its
extraction and every other block from its schematic, the monitor included, so
residual_error, which the specification asks of the extracted monitor, is met
on the schematic; with the drawn monitor it reads 0.418% at tt (the monitor's
configuration in the same CI run), and with the present drawing it is missed
at ss (2.17%), ff (1.00%), sf (3.71%) and fs (0.727%), where the calibration
ends with CAL_FAULT low in 33 slow cycles (fs and sf in the same CI run, ss
and ff in a ``signoff sim`` run of 2026-12-25 18:20 to 18:36 UTC). Mismatch samples (30 fixed seeds) are at tt. Rows marked open
stand in the open items with their reasons (section 9), and limits are the
specification's or the project's own.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - -40
     - high
   * - ff
     - ff
     - 1.98
     - 125
     - low
   * - sf
     - sf
     - 1.62
     - -40
     - typical
   * - fs
     - fs
     - 1.62
     - 125
     - typical

The rows and their figures at each corner are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 12 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
     - State
   * - function_typical
     - works = 1
     - 1
     - .
     - .
     - .
     - .
     - schematic
     - met
   * - function
     - works = 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
     - met
   * - residual_error (%)
     - at most 0.5
     - 0.197
     - 0.142
     - 0.063
     - 0.371
     - 0.209
     - schematic
     - met on the schematic monitor; with the drawn monitor met at tt only, missed at ss, ff, sf and fs
   * - residual_error_stretch (%)
     - at most 0.25
     - 0.197
     - 0.142
     - 0.063
     - 0.371
     - 0.209
     - schematic
     - missed at sf (stretch)
   * - residual_slow_hot (%)
     - at most 0.5
     - .
     - 0.049
     - .
     - .
     - .
     - schematic
     - met at 1.98 V and 125 C
   * - calibration_cycles
     - at most 40
     - 33
     - 33
     - 33
     - 33
     - 33
     - schematic
     - met
   * - power (uW)
     - at most 400
     - 247.3
     - .
     - .
     - .
     - .
     - schematic
     - met
   * - balance_error (%)
     - at most 0.35
     - 99 (worst of 30: 2 samples not bracketed, 0.811 worst of the rest, 11 above)
     - .
     - .
     - .
     - .
     - schematic
     - open
   * - balance_nominal (%)
     - at most 0.35
     - 0.044
     - 0.041
     - 0.252
     - 0.197
     - 0.263
     - schematic
     - met
   * - balance_typical (%)
     - at most 0.35
     - 0.044
     - .
     - .
     - .
     - .
     - schematic
     - met
   * - corrector_low (%)
     - at most 44
     - 39.88
     - 35.33
     - 42.81
     - 35.29
     - 39.67
     - schematic
     - met
   * - corrector_high (%)
     - at least 56
     - 60.45
     - 61.09
     - 56.85
     - 57.63
     - 62.36
     - schematic
     - met
   * - corrector_step (%)
     - at most 0.25
     - 0.228
     - 0.301
     - 0.189
     - 0.258
     - 0.360
     - schematic
     - open
   * - corrector_settling (ns)
     - at most 6
     - 14.45
     - 11.33
     - 11.67
     - 21.29
     - 14.46
     - schematic
     - open
   * - corrector_mismatch (%)
     - at most 0.25
     - 0.510 (worst of 30, 7 above)
     - .
     - .
     - .
     - .
     - schematic
     - open
   * - supply_shift (%)
     - at most 0.25
     - 0.044
     - 0.026
     - .
     - .
     - .
     - schematic
     - met
   * - startup (ns)
     - at most 1000
     - 130.7
     - 158.6
     - 116.4
     - 145.5
     - 132.6
     - schematic
     - met
   * - enable_function
     - works = 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
     - met
   * - enable_residual (%)
     - at most 0.5
     - 0.199
     - 0.144
     - 0.054
     - 0.326
     - 0.218
     - schematic
     - met
   * - fire_margin (%)
     - at least 10
     - 30.2
     - 25.7
     - 24.8
     - 27.1
     - 18.4
     - schematic
     - met
   * - bias_current (uA)
     - at most 40
     - 10.20
     - 9.88
     - 10.66
     - 9.89
     - 10.30
     - extracted
     - met
   * - sampler_asymmetry (ps)
     - at most 3
     - 1.55
     - 0.46
     - 0.61
     - 3.90
     - 1.06
     - schematic
     - open
   * - model_agreement (%)
     - at most 0.15
     - 0.142
     - .
     - .
     - .
     - .
     - model
     - met
   * - model_p_one (%)
     - at most 0.5
     - 0.016
     - 0.121
     - 0.163
     - 0.233
     - 0.171
     - model
     - met
   * - min_entropy (bit/bit)
     - at least 0.99
     - 0.210
     - 0.142
     - 0.138
     - 0.219
     - 0.177
     - model
     - missed (stretch, estimate)
   * - logic_bench
     - 0 failures
     - 0
     - .
     - .
     - .
     - .
     - RTL and model
     - met
   * - logic_reset
     - 0 unknowns
     - 0
     - .
     - .
     - .
     - .
     - RTL
     - met
   * - flow_violations
     - 0
     - 0
     - .
     - .
     - .
     - .
     - routed logic
     - met
   * - flow_slack_slow (ns)
     - at least 0
     - 0.542
     - .
     - .
     - .
     - .
     - routed logic
     - met
   * - flow_slack_fast (ns)
     - at least 0
     - 0.303
     - .
     - .
     - .
     - .
     - routed logic
     - met

A dot marks a corner at which the row is not taken. The probability of a one
is the calibrated duty plus the sampler's aperture asymmetry over the fast
period. The following table gives both for the whole circuit on transistors,
from the top and sampler benches of the same run, beside the model's figure.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - calibrated duty (%)
     - 49.803
     - 49.858
     - 50.063
     - 49.629
     - 50.209
   * - sampler asymmetry (ps)
     - +1.55
     - -0.46
     - +0.61
     - +3.90
     - -1.06
   * - asymmetry over the fast period (%)
     - +0.039
     - -0.009
     - +0.014
     - +0.102
     - -0.025
   * - probability of a one, transistors (%)
     - 49.842
     - 49.849
     - 50.077
     - 49.731
     - 50.184
   * - probability of a one, model (%)
     - 49.984
     - 49.879
     - 50.163
     - 50.233
     - 50.171

The top bench's other figures are listed in the following table. The capture
margin is the time that WIN_H and WIN_L stay valid after a slow edge, less
1 ns for the logic's clock insertion and hold.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Figure (top bench)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - final code
     - 79
     - 90
     - 87
     - 110
     - 71
   * - fast ring (MHz)
     - 248.8
     - 192.7
     - 227.9
     - 262.7
     - 237.0
   * - slow ring (MHz)
     - 20.03
     - 15.71
     - 20.95
     - 20.44
     - 21.68
   * - capture margin (ns)
     - 3.56
     - 4.96
     - 3.84
     - 3.44
     - 3.92
   * - edge at the sampler input (ps)
     - 68
     - 87
     - 62
     - 85
     - 84
   * - power (uW)
     - 247.3
     - 156.9
     - 428.3
     - 193.8
     - 235.1

5 Calibration curves
====================

The curves below are drawn by ``scripts/plot_datasheet.py`` (``make
datasheet-plots``) from the run folders of the clean-clone CI run of commit
d94dcf7 (started 2026-12-25 20:40 UTC), whose figures equal those of the run
of section 4. The corrector's
transfer
at the corners comes from the model bench's corrector grid, which reads each
code after it has settled.

.. image:: corrector_transfer.png
   :width: 70%

The monitor's flip point at each of the eight start phases is shown below,
at the five corners without mismatch (lines) and for the 30 mismatch samples
at tt (grey points), from the balance bench on the schematic.

.. image:: balance_points.png
   :width: 70%

The code after each slow edge of one calibration at tt is shown below, for
the whole circuit on transistors and for the model on its block-simulated
parameters.

.. image:: calibration_trace.png
   :width: 70%

The calibrated duty of the model at each corner is shown below beside that
of the whole circuit on transistors (top bench), both as the distance from
50%.

.. image:: model_transistors.png
   :width: 70%

6 Model
=======

The model is one SystemVerilog file of real-number blocks clocked by the slow
edges, joined to the real calibrator and decimator. Its equations are given
in the following table, with D the duty cycle in percent and c the code.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Equation
   * - Corrector
     - D(c) linear between the duties simulated at codes 0, 16, ... 240 and
       255
   * - Sampler
     - p1(c) = D(c)/100 + a/T, with a the aperture asymmetry (rising against
       falling D) and T the fast period. A bit is one when the fast phase at
       the slow edge lies below p1.
   * - Monitor
     - lead = 2 (D(c) - Db)/100 N T, with Db the balance point and N the
       window's fast periods. WIN_H is set when the lead is positive, WIN_L
       when it is negative, and neither when the chains fire at or after
       the next slow edge, at tf - tw + N T after the edge (tf and tw the
       firing time and window of the balance bench).
   * - Slow ring
     - Tk = Ts (1 + y) + sigma g, with g a unit Gaussian draw a period,
       sigma the thermal period jitter and y the flicker, a sum of four
       Lorentzians (10 Hz to 10 kHz) of variance h ln 10 each for
       S_y(f) = h/f
   * - Decimated stream
     - t(k+1) = t(k) + 400 Ts (1 + y) + 20 sigma g, and the bit is taken as
       by the sampler at t(k+1)

The ``model`` bench simulates the blocks at each corner through the corner's
netlists, fits the parameters, and runs the model with the calibrator and a
stream of one million bits. At tt it also calibrates the whole circuit on
transistors once more and prints the difference of the calibrated duties. The
parameters and their sources are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 34 42

   * - Parameter
     - Block simulation
     - Fit
   * - D(c), T
     - corrector grid bench (fast ring, corrector, sampler and splitter
       loads), each code held 40 ns
     - settled duty of each grid code, the ring's period
   * - Db, N, tf, tw
     - balance bench, eight start phases
     - mean flip point of the eight phases
   * - a, clock to Q
     - sampler bench
     - as printed
   * - Ts
     - oscillator bench
     - slow period
   * - sigma, h
     - starver noise bench (.noise), estimate
     - sigma^2 = Ts (Sn/In^2 + Sp/Ip^2)/4 and h = (Kn/In^2 + Kp/Ip^2)/20,
       from S(f) = S + K/f of the slow ring's NMOS and PMOS starvers at
       their bias

ngspice has no periodic noise analysis and its devices are silent in a
transient, so sigma and h are estimates. Each of the ten edges of a slow
period integrates its starver's white current noise over a tenth of the
period, which gives sigma. Flicker moves the period's mean and is carried by
the model, but it is not credited as entropy.

The model's figures in the same run are listed in the following table. The
model calibrates to within two codes of the transistors at tt (81 against
79), and its calibrated duty lies 0.142% from theirs. At the other corners,
where the specification does not compare them, the two differ by up to
0.502% (sf). The
model takes the settled duty of each code, while in the whole circuit the
corrector settles 11 to 21 ns after a code change (corrector_settling), into
the window; that cause has not been separated by a run.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Figure (model bench)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - fast period (ns)
     - 4.015
     - 5.187
     - 4.384
     - 3.803
     - 4.216
   * - slow period (ns)
     - 49.94
     - 63.67
     - 47.75
     - 48.92
     - 46.13
   * - balance point Db (%)
     - 50.010
     - 49.990
     - 50.189
     - 50.143
     - 50.221
   * - final code
     - 81
     - 92
     - 91
     - 120
     - 73
   * - calibrated duty (%)
     - 49.945
     - 49.888
     - 50.149
     - 50.130
     - 50.197
   * - probability of a one (%)
     - 49.984
     - 49.879
     - 50.163
     - 50.233
     - 50.171
   * - thermal jitter sigma (ps, estimate)
     - 33.7
     - 39.2
     - 33.0
     - 32.6
     - 33.8

7 Entropy estimate
==================

The min-entropy at 50 kb/s is estimated in two ways at every corner, and the
lower is printed as ``min_entropy``. Both are estimates.

* The most-common-value estimate of NIST SP 800-90B (section 6.3.1) on one
  million model bits, sampled every 400th slow edge at the calibrated code.
* The bound from the accumulated thermal jitter,
  -log2(0.5 + abs(p1 - 0.5) + (2/pi) exp(-2 pi^2 Q)), with
  Q = 400 sigma^2 / T^2. The last term is the first harmonic of the sampled
  square wave that is left after the Gaussian smoothing of the accumulated
  jitter.

The figures of the same run are listed in the following table. Both
estimates are printed, and the lower is the row's figure.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Figure (model bench)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - jitter over 400 periods (ps)
     - 675
     - 784
     - 660
     - 651
     - 677
   * - most-common-value estimate
     - 0.995
     - 0.994
     - 0.989
     - 0.988
     - 0.992
   * - jitter bound
     - 0.210
     - 0.142
     - 0.138
     - 0.219
     - 0.177
   * - min_entropy (estimate)
     - 0.210
     - 0.142
     - 0.138
     - 0.219
     - 0.177

The slow ring is too quiet for the stretch row's 0.99. The jitter bound needs
Q of 0.27 to 0.32 with the model's bias at each corner, which is 104 ps of
thermal jitter a slow period at tt and 100 to 146 ps over the corners, 3.1 to
3.7 times the estimate. The row would be met with a slow ring whose starving
current carries that much more noise, as the plan proposes, or with one bit
every 3,800 to 5,500 slow periods (about 4 kb/s) with the present ring. The
estimate is on the high side, because the kit's NMOS thermal noise reads
about 2.2 times 4kT gm at the starver's bias.

8 Logic and layout
==================

8.1 Logic
---------

The calibrator and the decimator are synthesised and placed and routed by the
kit's OpenROAD flow scripts on sky130hd, with the slow and fast libraries and
a 5% derate on every cell delay. The constraints take the slow clock at
40 ns (25 MHz, above the fastest slow ring of 21.7 MHz), hold WIN_H and WIN_L
valid from 4.8 ns to 34 ns after the slow edge, give BIT the sampler's
clock-to-Q of 0.9 to 2.4 ns, and require CODE within 2 ns of the edge. The
``flow`` bench's results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - route_violations
     - 0
     - detailed route
   * - slack_slow_ns
     - 0.542
     - setup, CODE[7] against its 2 ns budget, ss_100C_1v60
   * - slack_fast_ns
     - 0.303
     - hold, ff_n40C_1v95
   * - logic power (uW)
     - 61.4
     - tt_025C_1v80, 20 MHz, inputs toggling once in ten cycles
   * - instances
     - 247, 38 of them flip-flops
     - with taps and buffers after routing, die 6,362 um2

The logic's 61.4 uW comes in addition to the analog macro's 247.3 uW at tt
with the monitor's schematic (row power), and 307.3 uW with the drawn
monitor's extraction (own row power_drawn of the monitor's configuration),
both from the run of section 4.

8.2 Layout
----------

The monitor (splitter, window gate, starver, both chains and the arbiter) and
the bias cell are drawn by one Magic script. The chains are interleaved H1 L1
H2 L2 H3 L3 H4 L4, so every link of chain H has a twin of equal length in
chain L, the starver is centred between the two first nodes and the arbiter
between the two requests. Each first unit carries its node capacitor as an
array of 80 of the fast ring's own 1 um MIM capacitors below the chain's
tracks, so the node follows the ring over the capacitor corners. The drawn
monitor is shown below.

.. image:: monitor.png
   :width: 90%

The drawn cells are judged by their own configuration, which also runs the
top bench at tt, fs and sf with their extractions in the whole circuit for
its own rows power_drawn (tt alone), calibration_drawn, cal_fault_drawn and
fire_margin_drawn. Its results in the clean-clone CI run of commit eb186e1
(2026-12-25, 19:23 UTC) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - DRC
     - zero errors in the kit's KLayout deck and Magic's full rules
   * - LVS
     - monitor and bias cell match their schematics
   * - Area
     - monitor 32,441 um2, bias 785 um2
   * - monitor_balance (extracted)
     - 0.678% (tt), 0.341% (ff), 1.96% (sf), 0.584% (fs), no decision (ss),
       open
   * - power_drawn (uW)
     - 307.3 at tt against 400 with the drawn monitor's extraction; open only
       because the other blocks are simulated from their schematics
   * - calibration_drawn
     - 33 slow cycles at tt, fs and sf against 40; open only for the same
       reason
   * - cal_fault_drawn
     - CAL_FAULT low at tt, fs and sf; open only for the same reason
   * - fire_margin_drawn (%)
     - 24.7 (tt), 11.9 (fs), 9.45 (sf) against at least 10, open
   * - Fault
     - crossed_chain (a mislabelled chain pin) caught by LVS

The extracted monitor is not yet balanced; its balance follows the window
gate's timing and the splitter's node loads. With it in the whole circuit,
residual_error reads 0.418% at tt in the same run. It is missed at ss
(2.17%), ff (1.00%), sf (3.71%) and fs (0.727%), where the calibration ends
with CAL_FAULT low in 33 slow cycles (ss and ff in a ``signoff sim`` run of
2026-12-25 18:20 to 18:36 UTC). Every other bench therefore simulates the
monitor's schematic.

9 Open limits
=============

The macro is not signed off. The rows and parts that stay open are listed in
the following table with their best figure of the run named in section 4. The
project's open-items list gives each one's reason and attempts in full.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Item
     - Figure
     - Reason
   * - balance_error
     - 0.811% worst of the 28 bracketed samples, 2 samples not bracketed (11 of 30 above 0.35%)
     - the monitor's steering switches and the dump of its shared window current set about 0.3% sigma, and the larger MIM first nodes give the sense threshold and the finish current more weight; with the faster finish the lead per unit of duty is smaller, so the balance bench's steps miss the flip point of two samples
   * - corrector_step
     - 0.301% (ss), 0.258% (sf), 0.360% (fs)
     - each leg that switches on loses a part of an LSB where the ramp cascode has little headroom
   * - corrector_settling
     - 11.3 to 21.3 ns against 6 ns
     - the long ramp cascodes' bias settles slowly after a code change
   * - corrector_mismatch
     - 0.510% worst of 30
     - leg mismatch at the major transitions
   * - sampler_asymmetry
     - 3.90 ps at sf
     - the track-and-hold sampler is not single-phase clocked
   * - monitor_balance, extracted monitor
     - 0.678% (tt), 1.96% (sf), 0.584% (fs), no decision at ss; met at ff (0.341%)
     - the drawn window gate's timing and the splitter's node loads set the balance, so every bench still simulates the monitor's schematic
   * - residual_error on the extracted monitor
     - 0.418% at tt; missed at ss (2.17%), ff (1.00%), sf (3.71%) and fs (0.727%), with CAL_FAULT low at every corner
     - the drawn monitor's balance
   * - fire_margin_drawn
     - 9.45% at sf against 10%
     - the drawn window gate raises OPEN late, and the finish still starts from a node that its wiring loads
   * - power_drawn, calibration_drawn and cal_fault_drawn
     - 307.3 uW at tt, 33 slow cycles and CAL_FAULT low at tt, fs and sf, within the limits on the netlist run
     - the whole-circuit bench simulates the blocks other than the monitor and the bias cell from their schematics, which are not drawn
   * - min_entropy (stretch)
     - 0.138 to 0.219
     - the slow ring is a plain weak ring (section 7)
   * - corrector-leg fault
     - caught with steps of 0.88% to 1.70%, not counted
     - signoff counts no catch on corrector_step while that row misses without the fault
   * - planted splitter slip on the model's row
     - caught on balance_typical in CI
     - a catch on model_p_one reruns the model's whole-circuit calibration, which CI's time does not allow
   * - CI time
     - see the project's README
     - the runs of a whole CI add up to more than the 180 core-minutes that a 2-core machine allows
