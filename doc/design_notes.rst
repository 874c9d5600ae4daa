.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

==========================
mikro-toss design notes
==========================

Each note records a design that failed in simulation, why it failed and what
replaced it. Notes are grouped by block. Block figures come from `signoff sim`
runs of that block's bench on the schematic during design on 2026-12-22, and
whole-circuit figures from run R3 (README, section 4). Notes marked open
describe failures that still stand in `signoff/pending`.

1 Bias
======

1.1 Enable switch into VBN
--------------------------

A series NMOS enable switch between IBIAS and the reference diode could not
pass 10 uA at ss, because its source sat at VBN (0.82 V) and body effect
raised its threshold above the available gate drive. IBIAS then rose to several
volts. The reference diode now sits on IBIAS itself, and a transmission gate
joins it to the decoupled VBN, so the switch carries no DC current.

1.2 Slow VBN settling at ss
---------------------------

With standard-threshold devices in that transmission gate, the NMOS nearly cut
off as VBN approached 0.83 V at ss, so VBN took about 400 ns to settle and the
fast ring ran at 117 MHz meanwhile. Low-threshold devices settle VBN in 62 ns
and VBP in 88 ns with 0.5 pF of starver load.

1.3 PMOS reference threshold
----------------------------

A plain pfet_01v8 diode needed 1.3 V of gate drive at ss and sf, which left the
NMOS mirror in triode at 1.62 V. The PMOS reference and every PMOS starver are
low-threshold devices.

2 Oscillators
=============

2.1 Gate-loaded fast ring
-------------------------

The first fast ring used the switch gates as its load and ran from 175 MHz (ff)
to 412 MHz (sf). Its node charge was non-linear gate charge, and a starved stage
trips about one threshold from the far rail, so the delay scaled with
(VDD - Vt)/I. Minimum switches with a linear MIM load on every node give
193 to 264 MHz.

2.2 Restoring inverter after each stage
---------------------------------------

A plain inverter after each starved stage gave 520 MHz or 58 MHz in place of
250 MHz. The L = 1 um starvers' channel charge dumped onto the node when the
switch opened, or kept feeding it after it closed. The extra inverters were
dropped.

2.3 Stronger starvers and low-threshold switches
------------------------------------------------

Doubled NMOS starvers and low-threshold NMOS switches both widened the
frequency spread over corners (474 to 646 MHz at sf). Both were dropped.

2.4 Slow output edge at fs
--------------------------

With a three-inverter buffer the slow output rose in 103 ps at fs, because the
long-channel first stage's slow edge carried through. A five-inverter buffer
gives 53 ps.

3 Corrector and sampler
=======================

3.1 Finger width at the model bin edge
--------------------------------------

Fingered legs of W = 0.42 um a finger failed with "no valid modelname", because
W/nf rounded just below the 0.42 um bin edge. Unit fingers are 0.5 um wide.

3.2 Leg drains on the ramp node
-------------------------------

With the leg drains on the ramp node, its capacitance grew with the code's
current. The legs sit behind a low-threshold cascode.

3.3 Cascode gate from VBN
-------------------------

With the cascode gate on VBN the leg node sat at 0.16 V and the base leg went
into triode. The cascode has its own gate bias from a low-threshold diode
stacked on the unit-leg reference.

3.4 Falling stage sensed by a PMOS-dominated gate
-------------------------------------------------

The first falling stage was sensed by a PMOS-dominated gate, so the mid-code
duty followed the PMOS threshold at the cross corners, and ss failed. The falling
stage is a replica of the rising stage held at a fixed code, with matched sense
inverters.

3.5 Replica idling for a shorter time
-------------------------------------

Gated from the delayed signal, the replica idled for a shorter time than the
rising stage, its ramp ran fast and code 75 gave 42%. Its foot is driven from IN
through three inverters and its code is 56.

3.6 Lost pulses at low current
------------------------------

With too little leg current the ramp missed the sense point before IN fell, and
output pulses were lost (1% steps). The base and unit currents were raised.

3.7 Wide units kicking VBL
--------------------------

Units 4 um wide put enough overlap capacitance on the unit-leg bias that leg
switching kicked it by about 40 mV. The units are 0.5 um wide.

3.8 Slow settling after a code change (open)
--------------------------------------------

After a code change the duty settles over about 40 ns (code 15 to 16 reads
45.8% in the first period and 43.2% later), which gives the large steps and the
non-monotonic transfer. The node between an off leg's unit device and its
switch floats, and charges and discharges through the unit device every cycle.
Moving each switch between the cascode and its unit device settles code 15 to
16 within 0.06% in the first period, but removes the stored charge that gives
the range, and the transfer then spans only 41.7% to 49.8% at tt. About 870 ps of
the rising delay is fixed path delay (sense inverters, precharge and buffers)
that the code does not move, and the falling stage's precharge window shrinks as
the rising delay grows. Both must change before the settling fix can be kept,
so the first cut stays as it is.

3.9 Leg thresholds at the cross corners (open)
----------------------------------------------

The kit's corner threshold shift scales with a device's total width, so legs of
different finger counts shift by 13 to 18 mV against each other at sf and fs.
Repeated unit instances would remove it at about five times the CPU time.

3.10 Sampler evaluate device
----------------------------

With a 1 um clocked evaluate device the aperture asymmetry was 44 ps, because a
late rising D still discharged the first node. An 8 um evaluate device with a
1.3 um device under it gives -8.9 ps at tt. At the other corners the falling
aperture moves by over 100 ps, probably because the second stage resolves slowly
without regeneration, so the result depends on when Q is read. This is open.

4 Monitor
=========

4.1 Sense gate as the integrating capacitor
-------------------------------------------

The first unit used the sense device's gate as its node capacitor, and the chain
fired 15 ns after the window because gate capacitance jumps at inversion. A small
sense device with a PMOS capacitor held in inversion gives a linear node.

4.2 Series starver and switch
-----------------------------

With the starver in series with the phase switch, a unit at 50% duty took 2.9
times its ungated time, not 2, because the starver's own capacitance kept
charging the node through the off phase. The first unit now steers its current
to VSS through a dump switch while the phase is inactive.

4.3 Window edges against data edges
-----------------------------------

Opening and closing the window on fast rising edges raced the splitter's data
edges, and chain H led by 185 ps (0.4% of duty). OPEN and DONE are retimed to
about 0.6 ns after the falling edge, in the middle of a low phase.

4.4 Reset overlapping DONE
--------------------------

DONE was still high when RST fell, so the starver drain charge dumped unequally
into both nodes (0.15 V). RST lasts a full fast period and ends after DONE falls.

4.5 Short units firing inside the window at 125 C
-------------------------------------------------

At ff and fs, leakage through low-threshold XIN switches and the soft handoff let
the short units fire inside the window, and chain L led by 1.1 ns (2.3% of duty).
Standard-threshold XIN switches and a keeper on every OUT stop it.

4.6 Window length at fs
-----------------------

With the keepers, a window of six fast periods fired too late at fs, so the
window is five fast periods.

4.7 DONE acting before OPEN
---------------------------

Chain H had a systematic advantage of 0.1% to 0.4% because DONE's single NMOS
switched before OPEN's two-transistor stack. That NMOS is lengthened to
L = 0.4 um.

4.8 Arbiter offset
------------------

At ff the arbiter disagreed with leads of about 6 ps from its own offset. The
balance bench requires agreement only for leads over 10 ps (0.025% of duty).

4.9 Mismatch of the first unit
------------------------------

With an 80 um2 low-threshold starver, the 30-sample balance run reached 1.33%,
because the starver's current sigma is about 0.8% at that area (matching
constant near 10.9 mV um, gm/Id near 6.4 per volt at VBP). Meeting the 0.25%
mismatch budget needs about 800 um2, or one steered starver shared by both
chains inside the window. This is open.

5 Whole circuit
===============

5.1 Late firing at fs (open)
----------------------------

At fs the slow period is 46 ns, against 10.9 fast periods, and the chains fire
42 to 46 ns after the slow edge as the fast phase drifts. Twice in a calibration
they fire after the next slow edge, so the window gives no decision, CAL_FAULT
is set and function fails. The window and the reset take a fixed number of fast
periods, so a lower fast/slow ratio at fs leaves less time to finish.

5.2 Calibration under the supply wave at ss (open)
--------------------------------------------------

At ss a calibration under the 13 MHz supply wave ends at code 87 against 79 when
quiet, 0.49% of duty away, while the held code moves by only 0.0001%. The wave
is not synchronous with the windows, so it moves the monitor's decisions rather
than the corrected duty.

6 Benches
=========

6.1 Two Icarus designs in one simulation
----------------------------------------

A second d_cosim instance running Icarus (the bench sequencer beside the
calibrator) reported zero ports, because ngspice loads one Icarus design a
simulation. The sequencer and the calibrator now share one instance through a
bench wrapper, with the calibrator's own wrapper unchanged inside it.

6.2 ngspice control language
----------------------------

In a ``.control`` block ``>`` redirects output, so comparisons use ``gt``.
A measure that is expected to fail voids the run, so a crossing is measured
only after a maximum shows that it exists.

6.3 First slow cycle after the operating point
----------------------------------------------

The window gate's counter starts in a random state after the operating point,
so the first slow cycle of a monitor bench can decide wrongly. Monitor benches
leave that cycle out, and the calibrator ignores it through its settling cycles.

6.4 Integration method
----------------------

Trapezoidal integration stopped with "timestep too small" on a detector unit, so
the monitor benches use Gear integration.
