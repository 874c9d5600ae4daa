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

3.8 Slow settling after a code change (replaced)
------------------------------------------------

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

3.9 Leg thresholds at the cross corners (replaced)
--------------------------------------------------

The kit's corner threshold shift scales with a device's total width, so legs of
different finger counts shift by 13 to 18 mV against each other at sf and fs.
Repeated unit instances would remove it at about five times the CPU time.

3.10 Sampler evaluate device (replaced)
---------------------------------------

With a 1 um clocked evaluate device the aperture asymmetry was 44 ps, because a
late rising D still discharged the first node. An 8 um evaluate device with a
1.3 um device under it gives -8.9 ps at tt. At the other corners the falling
aperture moves by over 100 ps, probably because the second stage resolves slowly
without regeneration, so the result depends on when Q is read. This is open.

3.11 Steered legs from unit instances
-------------------------------------

The corrector was rebuilt as a hand-written level (``spice/corrector.spice``)
over three leaf cells. Every leg is a DC current source of repeated unit
devices (pfet_01v8, W = 0.42 um, L = 5 um, about 200 nA at 0.23 V overdrive),
steered at its drain into the ramp path or a dump node held by a copy of the
ramp cascode. The two lowest legs are series stacks of four and two units, the
next three are 1, 2 and 4 units, and the upper three bits select up to seven
unary segments of eight units. The falling stage is a copy of the rising stage
at a fixed leg of 4/3 of the base leg.

3.12 Corrector bias failures
----------------------------

A plain diode for the unit-leg bias VBL (2.6 uA into about 1.3 pF of leg
gates) read 0.886 V at 200 ns against 0.690 V final. A replica of six units
against 0.9 of their current now switches a pull-down on until VBL is close.
Fixed legs at L = 1 or 2 um carried 3.7 to 6.4 times a unit's current
depending on overdrive, so they have their own bias VBF from copies of their
own device. Quarter and half legs drawn by length read about 2 LSB low and are
series stacks of units. A W = 2 um cascode left the legs out of saturation at
code 255, so it is W = 10 um and the ramp path is parked on the dump node after
the trip.

3.13 Duty drift after a code change
-----------------------------------

After a code change the duty drifted for 11 to 22 ns. Ideal decoupling on the
cascode bias VCP and on VBF cut it to 8.6 ns, and on VBL alone made it worse,
so VCP and VBF were the cause. VCP now takes four mirror units into a 32-unit
diode with about 1 pF, VBF seven units into four fixed-leg devices, and the
dump path has its own keep-alive unit. At a 25 ps time step the per-period
duty still wandered by 2 to 6 ps, which the settling figure read as drift, so
settling is measured in its own bench at 10 ps (``corrector_settle``): 4.99 ns
at tt, 5.61 ns at ff, 7.35 ns at ss and 6.55 ns at fs. Widening the reset
devices to W = 3 um scattered the per-period duty by about 1% and was
reverted. Attempts at corrector_settling: 11.7 to 22 ns (first steered
design), 14.6 ns at tt (bias fix, 25 ps step), 7.35 ns worst (10 ps bench).
This is open.

3.14 Step and mismatch (open)
-----------------------------

The largest step reads 0.36% to 0.55% over the corners in the first steered
design and 0.50% (tt) and 0.46% (ff) after the bias fix, with 56 to 79 falling
steps a sweep. One LSB at low codes is about 0.17%, and the single-period duty
at the sweep's 25 ps step carries about 0.1% of numerical noise. Under
mismatch the largest major step reads 0.29% to 0.84% (30 samples, tt) and the
transfer is not monotonic. The step at code 128 is 0.05% to 0.41%. The
sampler's input load changes with its clock, which moves the corrector's
output edges by 6 to 10 ps at every slow edge. Attempts at corrector_step:
0.446% (narrow cascode), 0.363% (wide cascode, parked ramp), 0.500% (bias
fix). Attempts at corrector_mismatch: 0.82% and 0.84% worst of 30. Both are
open.

3.15 Sampler as a track-and-hold comparator
-------------------------------------------

The sampler tracks D and a reference on matched switches while CLK is low, and
a clocked comparator with a latch decides after CLK rises. The reference is one
unit of the splitter's input stage with its input tied to its output, powered
only while CLK is low, so the sampler decides at the monitor's trip point. A
comparator fed straight from D gave +113.5 ps, because it averaged D over about
300 ps. Standard-threshold switches gave +31.7 ps (tail kick and body effect),
a latch as the hold node +20.5 ps, bottom-plate sampling -63.4 ps and an
NMOS-only switch +9.1 ps. A four-unit stacked reference missed the splitter's
trip point by up to 21 mV at sf. The held nodes lag a rising D through the
NMOS and a falling D through the PMOS, and their strength ratio moves over the
corners. With the PMOS opening about 26 ps before the NMOS, the asymmetry is
+1.2 ps (tt), +11.2 (ss), -4.3 (ff), +1.0 (sf) and -6.0 ps (fs), and 10.5 ps
worst of 30 samples at tt. The switch alone with ideal 20 ps gate ramps stays
within 2.5 ps at every corner, so the gate drive is the remaining cause.
Attempts at sampler_asymmetry (worst corner): 29.1 ps, 24.1 ps, 76.2 ps,
11.2 ps, 14.8 ps and 14.2 ps.

D couples into the switch gates through the switch channels, and moved the gate
edges by 4 to 25 ps with its direction (the old inverter on tg rose to 1.87 V
at ss). A falling D near the high rail was tracked poorly at the cold corners,
because the NMOS is held off by body effect and the cold PMOS is weak, so the
held node lagged by up to 350 mV at ss. The switches are now small (NMOS
0.42 um, PMOS 3 um), both gate drivers start from one clock inverter, tgb is
delayed by a 1.5 um pass gate, the gating of tgb by CLK is removed, and a
separate clock inverter times the reference footer and the sense stage. The
signoff sim runs of 10:00 to 10:25 UTC give +1.55 ps (tt), -0.46 (ss), +0.61
(ff), +3.90 (sf) and -1.06 ps (fs), and 7.10 ps worst of 30 samples at tt (15
of 30 above 3 ps). Clock-to-Q rose to 2.31 ns at ss, still inside the 2.8 ns at
which the bench reads Q. Other attempts of that series, at ss and fs unless
noted: halved switches 9.0 and -9.4 ps; tg from a NOR on CLK 61.6 and -4.2 ps;
an NMOS pull-up on tgb 25 to 35 ps; tgb driven from tg 36.5 and 1.2 ps;
bottom-plate sampling -13 to -134 ps, because the bottom plate was forward
biased; pass-gate skew with half switches 9.9 ps at ss; pass gates of 3, 1 and
0.75 um 5.4, 4.1 and 4.4 ps at sf. The residue at sf does not follow the PMOS
to NMOS ratio or the gate delay. Under mismatch, an offset between the
sampler's threshold and the splitter's trip point moves the asymmetry by about
1 ps for 10 mV at tt, so the 30 samples need about 13 mV of combined sigma from
the reference, the splitter and the comparator pair, well below what
minimum-size reference devices give. This is open.

3.16 Lower leg current and shorter benches
------------------------------------------

The legs now run at about 0.57 of their former current (unit length 5 to 8 um,
about 130 nA each at 0.25 to 0.30 V of overdrive at every corner), with the
ramp capacitance scaled to match and the bias branches cut (MIR 3 to 2, MIF 7
to 4, MIC 4 to 2, MDC 32 to 16, cascodes 10 to 6 um, MIM capacitors 2.3 to
1.5 um). In the corrector bench at tt the corrector took 124.4 uW against
171.0 uW before, and its static current fell from 61.4 to 35.9 uA. Lows and
highs stay within the rows (tt 40.84 and 61.35%, ss 40.02 and 62.49%, ff 42.94
and 57.93%, fs 38.56 and 65.08%, signoff sim runs of 09:31 to 10:00 UTC; sf
was checked at three codes only, 40.33 and 58.47%). The largest step grew from
0.384% to 0.644% at tt and to 1.20% at fs. The series-stacked quarter and half
legs deliver about a third and three quarters of their weight to the ramp
although their DC currents are within 5% of their weight, which points at the
charge of each leg's drain node moving with the ramp node, a larger share at a
lower leg current. This is not confirmed.

The corrector benches enable the bias at the operating point, save only what
they measure and use KLU. The sweep steps the code from an XSPICE counter 1 ns
after every third falling edge of the ring and reads each code over its second
whole period, at least 2.5 periods after the change, so it still takes the
largest step over all 256 codes. It took 353 to 447 s a corner with about
seven simulations on the 8 cores. The settling and mismatch benches first run
the ring for 120 ns, then drive the corrector from a pulse source with the
ring's measured period, duty and edges, because with the ring the duty of a
settled code jittered by 0.13% from period to period at a 25 ps step, which is
numerical. With the pulse source it repeats within 0.001%, and a 10 ps step
gives the same settling figure as 25 ps (6.62 ns). Settling then reads 6.40 ns
at tt and 7.28 ns at ss, against 6.39 and 7.43 ns for the previous legs in the
same bench, in about 50 s a run, and a mismatch sample takes about 43 s (30
samples worst 0.762%, range 0.37 to 0.76%). An earlier reading of 20.9 ns at tt
was that jitter read as settling. The settling figure depends on whether the
first period after a change has settled, so it moves with the change's phase.

3.17 Ramp cascode in triode (step met at three corners)
-------------------------------------------------------

The largest steps sit at carries. In the ring-driven sweeps they were 0.93% to
code 4, 1.11% to code 8 and 1.20% to code 16 at fs, and 0.32% to 0.48% at tt,
while a step to an odd code was about 0.05%. Fixed-code runs with a 0 V source
in every leg showed the cause. The main ramp cascode (low-threshold, L =
0.5 um) let its source follow the ramp node by about 35 mV per volt, so it
rose 30 to 40 mV during the ramp at tt. At fs the ramp node trips above about
0.95 V while the cascode's source sits at 0.996 V, so the cascode is in
triode at the trip and its source moves by 110 mV. Every leg that is on drags
its drain node along, and delivers 6 to 8 nA less than its DC current during
the ramp. The charge lost is nearly the same for every leg that is on, about
0.4 LSB for a unit leg and 0.8 LSB for a stacked one at tt and more than 1 LSB
at fs, so it adds up at every carry. This confirms the drain-charge explanation
of section 3.16, but for every leg, not only the stacked ones.

The ramp cascodes are now W = 12 um, L = 2 um in two fingers, so their source
moves by 2 to 4 mV during the ramp and the ramp node keeps its drain area. The
trip devices are 1 um wide instead of 0.42 um, which lowers the trip point so
the cascode stays saturated at fs. The cascode bias diode has 12 units instead
of 16, to give the legs their headroom at -40 C, and the base leg 23 units
instead of 19, which lowers the step from code 0. The start-up replica has 13
units, to keep its ratio to the legs near 0.9. With its source held, a stacked
leg delivers its weight (steps of 0.23%, 0.21% and 0.21% from codes 0 to 3 at
fs), so the stacks stay.

The sweep now drives the corrector from a pulse source with the ring's
measured period, width and edges, as the settling and mismatch benches do, and
runs at a 10 ps step. With the ring at a 25 ps step a single-period duty moved
by up to 0.25% from numerical jitter, and with the pulse at 25 ps the edge
times still fell on a grain of about 7 ps (0.15%). A sweep takes 9 to 11
minutes a corner with about six simulations beside it, and at ss it did not
finish within 20 minutes beside about 20 others (17:36 UTC), so the bench's
time-out is 30 minutes. Run by hand at a 10 ps step on the new sizes, the largest step
reads 0.232% (tt), 0.212% (ff), 0.247% (sf) and 0.356% (fs), with lows and
highs of 39.65 and 60.40% (tt), 42.58 and 56.77% (ff), 35.46 and 57.69% (sf)
and 39.34 and 62.23% (fs); run folders ``build/work/cor10/s2_tt``,
``m3_ff``, ``m3_sf`` and ``s2_fs``. The corrector takes 111.2 uW at tt in its
bench, against 124.4 uW. At fs every remaining large step goes to an even code
(0.356% to code 8, 0.350% to 16), so about 0.1 to 0.2 LSB is still lost per
leg, because the cascode's source sits only 0.1 to 0.2 V above the trip there.

Attempts that failed on the way, at fs: a 48-unit cascode bias diode raised the
bias and lost output pulses; 4 or 6 units at L = 8 um left the ramp unable to
trip; cascodes of W = 24 um in four fingers added so much ramp capacitance that
low codes did not trip; wider cascodes without the lower trip gave steps of
0.35% to 0.49%; the cascodes and the lower trip with the old bias diode and base
leg met fs and tt (0.20% to 0.27%) but left the legs 0.29 V of headroom at ss.

4 Monitor
=========

4.1 Sense gate as the integrating capacitor (replaced)
------------------------------------------------------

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

4.9 Mismatch of the first unit (replaced)
-----------------------------------------

With an 80 um2 low-threshold starver, the 30-sample balance run reached 1.33%,
because the starver's current sigma is about 0.8% at that area (matching
constant near 10.9 mV um, gm/Id near 6.4 per volt at VBP). Meeting the 0.25%
mismatch budget needs about 800 um2, or one steered starver shared by both
chains inside the window. This is open.

4.10 One window current for both chains
---------------------------------------

A single starver (pfet_01v8_lvt, W = 4 um, L = 1 um, 10 uA) is steered into
chain H's or chain L's first node by the phases, and dumped while neither
phase is active. NMOS switches cut both nodes off at DONE. Each first unit then
finishes from its own current source (W = 3 um, L = 4 um) into a node capacitor
and a 10 um by 2 um sense device, and a latched output fires in well under a
nanosecond. Units 2 to 4 are eight-device logic stages. With PMOS steering
alone, the splitter's skew left a 200 ps gap at the L-to-H change whose charge
went to chain H (13% more charge a period), so the current is dumped between
phases. The window end came about 75 ps before the matching start (49.68% at
tt), so the end stack is L = 0.72 um. Units 2 to 4 stuck after reset until
their node reset was W = 1 um, and the first unit stuck after the operating
point at ss until its latch clear was W = 2 um.

4.11 Window timing
------------------

DONE falls half a fast period before the reset, the reset lasts half a period
and OPEN rises about 0.6 ns after a falling edge. The later request comes at
36.1 ns (tt) to 40.6 ns (ss) of a 50 ns bench period, and the firing margin is
18.8% to 32.0% in the balance bench.

4.12 Balance point under mismatch (open)
----------------------------------------

The steered window current removed the starvers' mismatch, but the steering
switches and the dump now set it. After each L-to-H gap the steering node sits
at the dump level, and chain H pays back the difference through the switches'
threshold mismatch (about 0.26% to 0.30% sigma of balance point). The other
terms add to about 0.13% to 0.16% (sense threshold 0.095%, finish current
0.10%, node capacitance 0.055%, kick at DONE 0.05%, later timing 0.03%).
Attempts at balance_error, worst of 30 samples at tt: 0.887% (shared steered
starver, kept), standard-threshold steering (tt improved, ss nominal 0.84%),
separate windows per chain (nominal offset 0.23% to 0.62%), triode NMOS
steering with delayed starts (1.47% worst of ten), a wide current limiter
(0.44% sigma) and a steered finish current (0.945% worst of 30). This is open.
Meeting it needs the steering term near 0.05%, for example double the window
current and node capacitance together, or phases that never overlap.

4.13 Window gate for its drawn wiring (attempt, not kept)
---------------------------------------------------------

A window gate with a buffered clock, a separate CK_N driver beside the
falling-edge flip-flops, a reset of exactly one fast period from its own
flip-flop, wider flip-flop outputs and no delay stages in OPEN and DONE was
tried on the extracted monitor. It read 0.201% at tt and 0.301% at fs, and in
an earlier version 0.037% at ff, 4.25% at sf and no decision at ss. At ss the
chains fire about 15 ns after DONE, so in the stepped passes one chain fired
after the next slow edge. At sf chain H held 0.456 V at DONE against 0.371 V,
with both gate outputs on time, so that error lies in the splitter and starver
path. In the whole circuit at fs the capture margin fell from 4.17 to 1.44 ns,
because the reset starts earlier. It was not run at the other corners nor on
the schematic balance bench, so the previous window gate is kept.

4.14 Chains firing inside the window at the ring's longest period
-----------------------------------------------------------------

With slow devices and high passives at 1.98 V and 125 C the whole circuit
calibrated to code 78 and a duty of 51.653%, with every vote decided and
CAL_FAULT low (top bench, 18:56 to 19:36 UTC, 2026-12-24). The fast ring runs
there at 189 MHz, so the window of five periods lasts about 26 ns and each
first node gathers a third more charge than at 250 MHz. Driven at 5.29 ns
with 50% duty, chain L's first unit fired 1.15 ns before DONE in every window,
so the order of the phases inside the window decided. With ff devices and
high passives at 1.98 V and 125 C (6.02 ns) both chains fired 5.5 to 8 ns
before DONE.

The period spread comes mostly from the ring's 1 um MIM capacitors, whose
perimeter term makes them 1.75 times larger at the high corner than at the
low one. The window current already equals the ring's starving current, so
the charge a period follows the ring's capacitance, while the first node was
a MOS capacitor and the sense threshold an NMOS threshold that falls by about
0.15 V from -40 C to 125 C. Across the crossings the node at DONE read 0.51
to 1.30 times the sense threshold.

The node capacitor is now 80 units of the ring's own 1 um MIM capacitor, so
the node follows the ring over the capacitor corners. The monitor driven at
the ring's own period of seven cases, from ss with low passives at 1.62 V and
-40 C (3.27 ns) to ff with high passives at 1.98 V and 125 C (6.02 ns), reads
0.29 to 0.46 V on the first nodes at DONE against thresholds of 0.60 to
0.77 V, and the first request comes 4.4 to 11.6 ns after DONE (schematic,
runs of 19:45 to 20:00 UTC). The finish source is W = 6 um, L = 3 um,
about five window currents, so the finish stays within the time of the old
one from a lower start, and a series switch cuts it once the unit has fired,
so the node stops near the threshold instead of charging to VDD. A finish of
W = 6 um, L = 2 um fired about 2.5 ns earlier but gave about a third of the
old lead a unit of duty, and one of L = 4 um left the fs corner a firing
margin near 10% in the monitor bench. The finish term of the lead is about
half of what it was, so the arbiter's own offset weighs about twice as much.

The whole circuit now calibrates to 49.923% (code 59) with slow devices at
1.98 V and 125 C, and to 50.059% (code 95) with ff devices and high passives
at 1.98 V and 125 C, where it read 53.336% before (top bench in the crossing
runs, 23:02 to 23:45 UTC, schematic monitor). At tt the macro takes about
374 uW against 391.6 uW, because the first nodes no longer charge to VDD in
every cycle.

The balance point under mismatch is worse, 0.925% worst of 30 samples at tt
(8 above 0.35%) against 0.694% (4 above), because the larger node and the
longer finish from a lower start give the sense device's threshold and the
finish current more weight against the window's lead. A finish source of
W = 12 um, L = 6 um read 0.866% (7 above) and was not kept, because its gain
did not repay a second pass over the corners (balance bench, 30 samples at tt,
22:07 to 22:50 UTC).

5 Whole circuit
===============

5.1 Late firing at fs (fixed)
-----------------------------

At fs the slow period is 46 ns, against 10.9 fast periods, and the chains fire
42 to 46 ns after the slow edge as the fast phase drifts. Twice in a calibration
they fire after the next slow edge, so the window gives no decision, CAL_FAULT
is set and function fails. The window and the reset take a fixed number of fast
periods, so a lower fast/slow ratio at fs leaves less time to finish.
The steered window current with its latched first unit (4.10, 4.11) fires
the later chain 32.6 to 36.5 ns after the slow edge at tt, and the whole
circuit calibrates at every corner in run R4, with a firing margin of 16.8%
at fs.

5.2 Calibration under the supply wave at ss (met, narrowly at tt)
-----------------------------------------------------------------

At ss a calibration under the 13 MHz supply wave ends at code 87 against 79 when
quiet, 0.49% of duty away, while the held code moves by only 0.0001%. The wave
is not synchronous with the windows, so it moves the monitor's decisions rather
than the corrected duty.

With the steered corrector and the ripple bench's calibration under the wave
from reset, a 06:09 run of the ripple bench gives a held shift of 0.038% (tt)
and 0.023% (ss), and a calibration under the wave ending at code 67 against 68
when quiet at tt (0.184%) and at code 71 as when quiet at ss (0.018%). The
corrector's duty still moves by 0.31% per 100 mV of supply at tt in the
corrector bench, so the row is met with little margin at tt.

5.3 Power (met)
---------------

Run R4 reads 409 uW at tt against 400 uW. The monitor's shared window current
(10 uA) runs all the time and the monitor takes about 138 uW against 83 uW
before, the steered corrector about 161 uW against a 90 uW budget, and the
sampler's reference, powered while CLK is low, about 10 uW.

The row was met later on the monitor's schematic; with the drawn monitor it
was not, which section 5.7 mends.

5.4 A window not taken (not read)
---------------------------------

At tt in run R4, one slow cycle after CAL_DONE (2224 ns) had no request from
either chain, so fire_margin reads -100 there, while every window of the
calibration decided. The window gate took no window in that cycle. The cause
was not found. The monitor is now held from CAL_DONE (section 5.7), so the
firing margin counts the cycles up to CAL_DONE only.

With sf devices at 1.98 V and 125 C, a case outside CI's corners, the gate
took no window in 7 of the 32 slow cycles before CAL_DONE (top bench,
schematic monitor, ``signoff sim`` run of 19:06 to 19:22 UTC): neither
request rose, WIN_H and WIN_L kept the previous decision, and the calibrator
counted it again as a vote. The calibration still ended with CAL_FAULT low at
49.871%, and the firing margin reads -100 there. This case was not run
before the finish source and the short units were resized (section 5.8); the
window gate was not changed, and the cause is not found.

5.5 Sampler aperture in the function check
------------------------------------------

The top measurement compared Q with D at each slow edge and skipped a cycle
only when a fast edge lay within 20 ps of it. The track-and-hold sampler takes D
about 100 to 190 ps after its clock edge, so two cycles at tt counted as misses
and works read 0. A cycle is now skipped when a fast edge lies within 300 ps of
the slow edge.

5.6 Supply wave after the gate and corrector changes (met)
----------------------------------------------------------

In the clean-clone CI run of commit 848abc9 (18:13 UTC) the calibration under
the supply wave at ss ended at code 87 against code 92 for the quiet one, a
shift of 0.645%, while the held code moved by only 0.036% and tt read 0.028%.
Before the window gate was resized and the corrector's ramp cascodes were
lengthened, ss read 0.020%. The ripple bench was not run on the changed
circuit before that CI run, and which of the two changes moves the monitor's
decisions under the wave has not been found yet.

In the clean-clone CI run of commit e8c9082 (11:37 UTC) the calibration under
the wave at ss ended at code 90, the quiet one's code, a shift of 0.035%, and
tt read 0.022%, so the row is met. That commit releases the bench's reset at
150 ns instead of 300 ns, which moves the wave's phase against the windows,
and holds the monitor after CAL_DONE; no run has separated the two.

5.7 Power with the drawn monitor
--------------------------------

With the drawn monitor's extraction in the whole circuit the macro took
672.4 uW at tt against 400 uW (own row power_drawn of the monitor's
configuration, ``signoff sim`` run of 09:35 to 09:56 UTC), where the
monitor's schematic gives 374.4 uW. The window gate's counter was clocked
from FAST in every slow cycle, not only around the window, and kept running
after CAL_DONE, when nothing reads the monitor. The drawn wiring of its clock
nets, of the FAST input, of the splitter's inverter outputs and of the
counter's precharged nodes switches at the fast rate: in a scratch bench of
the monitor and the bias cell alone (ideal 250 MHz FAST through kit inverters,
10:05 UTC) the extracted monitor took 436 uW against 141 uW from its
schematic.

The mend holds the monitor from CAL_DONE, which the macro now takes as the
monitor's input HOLD. The input stages that FAST drives keep running, so FAST
sees the same load held or not. HOLD takes the clock position of the
splitter's second stage, which was tied on, so node y stops, held low by a
small NMOS, while node x still follows FAST. The window gate's CK driver
becomes a NOR gate, so CK stops low, where each counter flip-flop keeps only
its output dynamic, and small devices drive those outputs to the counter's
state between windows (bits 1 and 3 and V1 high, the others low). No output
floats, the reset gate stays off, the arbiter keeps the last decision while
the calibrator captures it, and CK_N, which still clocks the two falling-edge
flip-flops, keeps OPEN low and DONE high as after any window, so the window
current has no path and stops. A new calibration lowers HOLD and the counter
runs on from that state. In the same scratch bench the held monitor draws
55.5 uW at tt and 55.8 uW at fs against 436 and 409 uW running (extracted,
11:34 UTC), and both chains fire again in the second slow cycle after HOLD
falls. The structure is kept: two chains of four P-type units, the NAND
arbiter, and the drawn monitor interleaved.

In the clean-clone CI run of commit e8c9082 (11:37 UTC) the macro takes
307.3 uW at tt with the drawn monitor's extraction (own row power_drawn, judged
by signoff on that netlist only because the other blocks are not drawn) and
247.3 uW with the monitor's schematic (row power), against 672.4 and 374.4 uW
before. Every row that held before still holds in that run except
model_agreement, which section 6.10 deals with; supply_shift is now met at ss
(section 5.6). The extracted monitor's balance point moved: 0.508% at tt and
0.593% at fs against 0.166% and 0.086% before, 0.456% at ff where it gave no
decision, and no decision at ss and sf, so the open row monitor_balance now
misses at every corner. The drawn window gate's CK rises through the new
series switch and the splitter's y node carries the HOLD device; with that
device drawn at the splitter's far end instead, tt read 0.882% (``signoff
sim`` run of 12:23 UTC), so it stays beside the y trim.

Tried on the way and not kept:

* HOLD stopping CK high with no set or clear: the flip-flops' dynamic nodes
  floated, the synchroniser's second stage drifted from 1.81 V to 0.83 V in
  200 ns, and the held monitor's current rose from 0.2 to 36 uW (scratch
  bench, schematic, tt).
* The window current switched off through a low-threshold pass device on its
  gate with a pull-up to VDD: at 125 C the pass device leaked from the pulled-up
  gate into VBP, which rose by 7.5 mV while the monitor was held (ff), so the
  rings slowed by 2% and the duty at the held code rose by 0.4% at fs after
  CAL_DONE (residual_error 0.511% at fs, enable_residual 0.583% at sf,
  ``signoff sim`` runs of 10:05 to 10:50 UTC); the pass device's resistance
  also let the steering node kick the current source's gate by 262 mV pp
  while running. The window current now stays on while held.
* Every output cleared low: the reset gate then fired at HOLD and reset the
  arbiter 1.8 ns after the slow edge that sets CAL_DONE, which left 0.76 ns
  for the calibrator's capture of the last decision at tt.
* The counter set to bit 1 high and every other output low: in that state
  the falling-edge flip-flops opened the window again, so one phase followed
  FAST and the held monitor drew 102 uW at tt.
* HOLD cutting the splitter's input stage and the window gate's input
  inverter as well (held monitor 19.6 uW at tt): the input devices' Miller
  load on FAST then changed when the monitor stopped, and the duty at the held
  code fell by 0.12% at sf against the same code while calibrating
  (enable_residual 0.563% at sf, ``signoff sim`` runs of 11:04 to 11:30 UTC).

5.8 Calibration with the drawn monitor at fs and sf
---------------------------------------------------

With the drawn monitor's extraction (HOLD devices drawn) in the whole circuit
the calibration at sf gave no CAL_DONE within the bench sequencer's 64 slow
cycles and set CAL_FAULT, and at fs it ended in 33 cycles with the later
request only 3.35% of the slow period before the next slow edge (own rows
calibration_drawn, cal_fault_drawn and fire_margin_drawn of the monitor's
configuration, ``signoff sim`` run of 17:44 to 18:09 UTC). The drawn monitor
decided too late in the slow period. The monitor alone at sf (bias cell, FAST at
264 MHz and 50% through kit inverters, SLOW at 48.95 ns, HOLD low; scratch
runs of 17:36 to 17:55 UTC) shows where, in ns after the slow edge:

.. list-table::
   :header-rows: 1

   * - Event
     - Drawn
     - Schematic
   * - OPEN rises
     - 10.3 to 10.9
     - 7.6 to 8.2
   * - DONE rises
     - 29.4 to 29.9
     - 26.4 to 27.0
   * - first unit fires (after DONE)
     - 15.1
     - 10.9
   * - each of units 2 to 4
     - 0.65 to 0.73
     - 0.18 to 0.19
   * - WIN_H rises
     - 47.7 to 48.3
     - 38.2 to 38.8

Most of the loss is in the finish. Each drawn first node carries 38.6 fF of
wiring beside its 80 MIM units, so it stands at 0.22 V at DONE against
0.31 V on the schematic, and the finish source (W = 6 um, L = 3 um) then needs
15 ns to reach the sense threshold at sf. Its gate, FINISH_N, carries both
finish sources' gates and fell through a 0.5 um NMOS, and the short units
drive links of 17 to 25 fF with a 0.84 um pull-down. The window gate's
falling-edge flip-flops drive OPEN_Q (24 fF) and DONE_Q (19 fF) with
minimum devices into long-channel delay stages, so OPEN rises 3.4 ns after
the falling edge that retimes it, near the next falling edge, against 0.8 ns
on the schematic.

The mend: the finish source is W = 10 um, L = 2 um, two and a half times the
old W/L at about the same area, and the short units' XIN switch is 1.5 um and
their pull-down 2 um. The structure is kept: two chains of four
P-type units, the order of their requests, the NAND arbiter and the drawn
monitor interleaved. In the same scratch bench the drawn first unit
now fires 8.7 ns after DONE, each short unit takes 0.32 to 0.34 ns, and WIN_H
rises 40.2 to 40.7 ns after the slow edge (scratch run of 18:37 UTC).

In the whole circuit with the drawn monitor's extraction the calibration now
ends in 33 slow cycles with CAL_FAULT low at every corner, and the later
request falls 24.7% (tt), 18.1% (ss), 20.1% (ff), 9.45% (sf) and 11.9% (fs)
of the slow period before the next slow edge (``signoff sim`` run of the top
bench, 18:20 to 18:36 UTC), against no calibration at sf and 3.35% at fs
before. At sf that stays under the 10% of the own row fire_margin_drawn,
which is open. The calibrated duty with the drawn monitor reads 49.583% (tt),
47.827% (ss), 48.999% (ff), 46.295% (sf) and 50.727% (fs), so residual_error
with the drawn monitor is met at tt alone (open item monitor_extracted). On
the schematic the balance point reads 0.076% (tt), 0.029% (ss), 0.192% (ff),
0.210% (sf) and 0.247% (fs) from 50% (``signoff sim`` run of the balance
bench, 18:20 to 18:25 UTC), against 0.016%, 0.036%, 0.192%, 0.121% and 0.247%
in the clean-clone CI run of commit e8c9082; extracted it reads 0.678% (tt),
0.341% (ff), 1.96% (sf) and 0.584% (fs), and gives no decision at ss, where a
request comes 47.6 ns into the bench's 50 ns slow period (run of 18:25 to
18:35 UTC).

The faster finish gives less lead for a unit of duty, about 22 ps for 1% at
tt (sample 8 of the mismatch run). In the clean-clone CI run of commit
eb186e1 (19:23 UTC) the balance bench's fixed steps therefore did not bracket
the flip point of two of the 30 mismatch samples (8 and 20, whose phase lines
put it at 49.68% and 49.63%), which print 99, and the other 28 read at most
0.811% (sample 14); balance_error was open before at 0.622%. In the same run
residual_error reads 0.197% (tt), 0.142% (ss), 0.063% (ff), 0.371% (sf) and
0.209% (fs) on the schematic monitor, fire_margin at least 18.4% (fs), and
model_agreement 0.142%.

Tried on the way and not kept:

* The finish source alone at W = 8 um, L = 2 um: the whole circuit calibrated
  at fs and sf with CAL_FAULT low, but the firing margin read 10.4% at fs and
  5.8% at sf (``signoff sim`` run of 17:44 to 17:59 UTC).
* The finish enable's driver at 2 um for both devices, on top of the mend:
  FINISH_N fell below 0.1 V 0.68 ns after DONE against 1.82 ns, and the firing
  margin at sf rose to 11.7%, but the balance point moved to 0.175% (tt),
  0.294% (ff) and 0.306% (sf) on the schematic, and the whole circuit with the
  drawn monitor calibrated to 49.313% at tt (runs of 18:37 to 19:04 UTC).
* The window gate's falling-edge flip-flop outputs and both delay lines three
  times wider, so that OPEN and DONE would rise about 0.8 ns after their
  falling edge in the drawn gate too: the reset, which ends when the open
  flip-flop switches, became too short for the drawn reset nets, and at sf
  the first units fired inside the window and the later units never fired
  (scratch run of 18:03 UTC). The window gate is unchanged, so the drawn
  gate's OPEN and DONE still rise late in the fast ring's high phase at sf.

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

6.5 Ripple bench time
---------------------

The ripple bench ran a quiet calibration, the held code under the wave and a
second calibration under it in one transient, which took about 25 minutes at
ss. It now starts two ngspice runs together from one command: the quiet
calibration with the held code under the wave (mode 1), and a calibration with
the wave on from reset (mode 3). The recalibrated shift compares the second
run's duty under the wave with the first run's quiet duty. The two runs took
7.9 minutes together at tt on the first-cut circuit. KLU is used for the
whole-circuit decks, which was about 10% to 20% faster than the default solver
in a 700 ns run at tt.

6.6 A calibration that never ends
---------------------------------

The top measurement counted a run whose CAL_DONE never rose as one cycle longer
than it ran, so a short run could still pass calibration_cycles. Such a run now
fails its measurement.

6.7 CI time (open)
------------------

The whole CI took 46 minutes on 8 cores for the circuit of run R4 and 34.6
minutes in the clean-clone CI run of commit 252b577 (12:47 UTC), against the 30
minutes that the plan aims at. The whole ``signoff run`` of that CI took 31.7
minutes, and its runs add up to 228 core minutes, so it cannot be much shorter
on 8 cores. The share of each bench is given in the following table, from the
run folders' times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core minutes
     - Longest run (min)
   * - top (modes 0 and 2)
     - 10
     - 82
     - 9.5
   * - ripple (two ngspice runs each)
     - 2
     - 28 (56 ngspice)
     - 14.3
   * - corrector
     - 5
     - 40
     - 8.9
   * - balance (30 samples and 5 corners)
     - 35
     - 32
     - 1.3
   * - corrector_mismatch
     - 30
     - 25
     - 1.1
   * - sampler, corrector_settle, bias, startup
     - 20
     - 21
     - 2.0

The top bench takes 6.9 minutes at tt on an idle core and 8 to 10 minutes when
every core is busy. Attempts to shorten the runs without changing what they
measure:

* Doubling or quadrupling the time step changed the top bench's run time by less
  than 5% in a 700 ns run, because the ring's edges set the step everywhere else.
* A relative tolerance of 2e-3 made the top bench at tt 9% faster, but moved the
  duty at the same final code by 0.11% and the power by 2%.
* ngspice lowers the truncation-error factor trtol from 7 to 1 for the whole
  circuit when it holds XSPICE devices. Restoring 7 (``set xtrtol=7``) made the
  top bench at tt about 20% faster (5.5 minutes for both modes side by side), but
  it calibrated to code 71 instead of 72 and read the fast edge as 102 ps
  against 67 ps, and the corrector sweep at tt read a largest step of 0.916%
  against 0.483%, with 87 falling steps against 63. The default is kept.
* A sweep driven by a pulse source with the ring's measured period, duty and
  edges (as in the settling and mismatch benches) took as long as the ring-driven
  one, because the corrector and its loads set the step.
* The whole-circuit rows now come first among the own rows, so the top runs from
  EN start before the short block benches. Replaying the CI run's times in that
  order gives 28.9 minutes for the whole ``signoff run`` against 31.7.

The ripple bench at ss still takes about 14 minutes beside the other runs,
against 12 minutes for a run, and it cannot be split because the row
supply_shift takes the larger of its two shifts.

On the machine of the clean-clone CI run of commit b368ec4 (2026-12-25, 04:44
UTC) the benches ran about 3.5 times slower than in the runs above: the top
bench at tt took more than 24 minutes of CPU alone, against 6.9, and 22 to 27
minutes beside seven other runs. The spec check of that run took 95.8 minutes.
Its faults check runs each planted fault's rows in a copy on two cores, and the
splitter slip's row model_p_one reran the model at all five corners, with its
whole-circuit calibration at tt, so the whole CI took 122.0 minutes (7320 s,
846 core-minutes at normal priority), past CI's 120 minutes. That run carried
two changes for time. The top bench ends five slow cycles after CAL_DONE
instead of ten and takes the power over four cycles, which reads within 0.15%
of eight at every corner with the calibration unchanged, and the two
configurations run side by side (the monitor's took 6 minutes beside the
other). The splitter slip is now judged on balance_nominal (section 8.2), a
faults run of five short balance runs, which took 5.7 minutes in the same CI
for the crossed-input fault, so the whole CI should take about 102 minutes; it
was not run whole again.

Tried and not kept, in scratch runs of 04:11 to 04:42 UTC: ngspice's device
bypass (``bypass=1``) made 500 ns of the top bench 8% faster but moved the fast
ring's edges by 1.2 ns against the default, and the corrector sweep at a 25 ps
step with ``chgtol=1e-16`` took longer over its first microsecond than the
10 ps sweep with the default tolerances.

The CI run that landed commit 7902693 took 6955 s by CI's own report. The
clean-clone CI run of commit e8c9082 (11:37 UTC) took 107.7 minutes (6459 s,
806 core-minutes at normal priority): its spec check 105.9 minutes with the
monitor configuration's new whole-circuit run at tt beside it (25.6 minutes),
and its faults check 1.5 minutes, since the two planted monitor faults are now
judged on balance_typical, one balance run at tt each. The benches also
release RST_N or EN at 150 ns instead of 300 ns, 150 ns less of each
whole-circuit run from reset, which lasts about 2.2 us at tt.

The whole-circuit calibrations set the floor. The spec check holds sixteen of
them (five top runs from reset, five from EN, residual_slow_hot, four ripple
runs and the model's run at tt), each 20 to 40 minutes on this machine, which
together exceed the 180 core-minutes of the budget, so the budget is out of
reach without fewer or shorter calibrations.

6.8 Balance bench vectors
-------------------------

ngspice's ``vector(n)`` holds 0 to n-1, so a slot of the balance bench that no
run filled read as a lead of seconds, and the third pass ran whether or not it
was needed. Every result vector now starts at zero, a slot is marked only when
its lead is measured, and the bench prints an error of 99 when either point of
the interpolation was never filled.

6.9 Crossing reported before its window
---------------------------------------

In the CI run of commit 252b577 (12:47 UTC) two corrector_mismatch samples
printed 100, the mark of a duty that could not be read. In sample 21 the first
rising crossing of code 32's window was reported at 129.983 ns for a window that
starts at 130 ns, because ngspice's measurement interpolates inside the time
step that holds the window's start. The bench now accepts a first crossing up
to 50 ps before the window, and sample 21 rerun alone reads 0.647%.

6.10 Calibrated duty over whole slow cycles
-------------------------------------------

The top bench took the calibrated duty over 32 fast periods from the first
slow edge after CAL_DONE, which is 2.6 slow cycles. In the clean-clone CI run
of commit e8c9082 (11:37 UTC) the duty of single slow cycles at the held code
at tt spread over 49.78% to 49.88%, and the 32-period window read 49.784%, so
model_agreement read 0.161% against 0.15% while the model calibrated as
before. The duty is now the mean over the same four whole slow cycles as the
power, which gives every part of the slow period its weight. Taken again from
that run's waveforms, it reads 0.191% (tt), 0.127% (ss), 0.041% (ff), 0.346%
(sf) and 0.215% (fs) from 50%, against 0.216%, 0.139%, 0.031%, 0.341% and
0.218% with the 32-period window, and model_agreement reads 0.136%.

7 Layout
========

7.1 Layout style
----------------

The monitor and the bias cell are drawn by one Magic script. Each leaf cell is
one row of single-finger devices, each run of PMOS in its own n-well, with
sources and drains tied down to metal2 tracks below the row and gates up to
tracks above it. Supply and reset tracks sit at the same heights in every
cell, so the cells join by abutment. The units are placed H1 L1 H2 L2 H3 L3 H4 L4, so chain L is
chain H moved by one unit and every link has a twin of equal length. The nets
between cells run on metal4 rails above the row, reached by metal3 columns.
The window gate, the splitter, the starver and the arbiter form a second row
above the rails. The starver is centred between the two first nodes and the
arbiter between the two requests, so the node wires and the request wires are
mirror images.

7.2 Latch-up spacing
--------------------

With one n-well tap at the left end of a cell, the far PMOS devices of the
first unit lay more than 15 um from it (LU.3). Each cell now has an n-well tap
at both ends of its PMOS group and a substrate tap at both ends of its NMOS
group.

7.3 Old cells reloaded
----------------------

Magic loaded the previous run's cells from the output folder, so the top cell
kept its old instances beside the new ones. The script deletes the folder's
cells before it draws.

7.4 Bench cells that were not drawn
-----------------------------------

The monitor's own configuration first drew only the chains, the starver and
the arbiter, but signoff measures no row whose bench holds a cell without a
layout, and the balance bench needs the splitter, the window gate and the bias.
The whole monitor and the bias cell are now drawn.

7.5 Tracks across the whole cell
--------------------------------

With every local net on a metal2 track across the whole cell, the window gate's
internal nets carried about 100 fF each and the fast input 82 fF. DONE then
failed to rise in some cycles, and the whole circuit at tt ended at code 0 with
850 uW. Each track now spans only its own terminals, tracks share a height
where their spans leave room, a net crosses the row beside its first device,
and the window gate is placed stage by stage with an n-well for each PMOS run.
The window gate's nets dropped to at most 82 fF on its clock and 85 fF on DONE,
the fast input to 30 fF, and the area from 38,300 to 23,400 um2.

7.6 First nodes of unequal capacitance
--------------------------------------

With the starver's devices in schematic order, its node pins sat at opposite
ends of the cell, and the first nodes carried 28.0 fF (chain H) and 30.7 fF
(chain L) of wiring, a balance shift near 0.5%. The starver is now placed
mirror-symmetric about its common current source, with each node pin at its
steering switch. The first nodes carry 19.63 and 19.58 fF.

7.7 Chain links across the row
------------------------------

The first arrangement mirrored the row about the starver (H4 L3 H2 L1, starver,
H1 L2 H3 L4), which made the links cross the centre at growing lengths, up to
about 140 um. Units 2 to 4 then drove 40 to 50 fF each, and chain links of one
chain differed from their twins by up to 6 fF. With the chains moved by one
unit, every link is about two units long and carries 19.3 to 19.7 fF, twins
within 0.15 fF, except the first links (18.7 and 15.5 fF).

7.8 Extracted monitor off balance (open)
----------------------------------------

With the first drawn monitor in the balance bench at tt, chain H fired 2.1 ns
before chain L at a 49.5% input duty, the reset ended about 6.5 ns later than on
the schematic, and ss and sf gave no decision. The main cause of the lead was not
the unequal phase wiring (28.6 fF on PHASE_H, 33.8 fF on PHASE_L). At the change
from the low to the high phase both phases are high for a moment, and the
starver's dump gate (DUMP_N, 14.9 fF on a 0.42 um stack) never fell fully, so
the steering node charged and dumped into chain H, about 25% more charge each
high phase. Removing the wiring of DUMP_N alone in a diagnostic run took the
ratio of the two first nodes' charge from 1.19 to 0.98.

The second layout places the starver's dump gate beside its current source and
widens it to 1 um, mirrors the splitter about its input stages, keeps the window
gate's reset nets inside the gate instead of on the reset tracks of every cell,
and puts each gate track just above its own widest device. The wiring moved as
listed in the following table (fF, from the extracted netlists).

.. list-table::
   :header-rows: 1

   * - Nets
     - First layout
     - Second layout
   * - NODE_H, NODE_L
     - 19.61, 19.35
     - 19.47, 19.06
   * - PHASE_H, PHASE_L
     - 28.62, 33.77
     - 20.29, 18.99
   * - REQ_H, REQ_L
     - 25.41, 24.16
     - 25.29, 23.96
   * - RST, RST_N
     - 205.2, 199.5
     - 84.5, 64.5
   * - DONE, OPEN
     - 108.4, 104.5
     - 42.0, 22.0
   * - DUMP_N
     - 14.9
     - 6.5
   * - window gate CK, CK_N, U1
     - 79.8, 82.2, 80.9
     - 57.5, 72.3, 70.2

A whole ``signoff run signoff/monitor.toml`` of the second layout (09:25 UTC)
passes DRC and LVS and catches the planted fault, and the extracted balance reads
0.128% at tt and 0.998% at fs, but ss, ff and sf still give no decision (99).
The schematic monitor with the wider dump gate reads 0.397% at sf, against
0.454% before. Three causes remain:

* the window gate's counter nets carry 57 to 80 fF against 0.42 um flip-flops,
  so OPEN comes about 6 ns late at tt and 16 ns late at ss, the requests come
  45.1 ns (tt) and 47.7 ns (fs) into a 50 ns slow period, and at ss one cycle
  took no window;
* at ff the reset pulse is about 0.9 ns wide, so the first unit's sense node is
  not precharged and its latch falls back. The reset ends when the open
  flip-flop switches, so a faster counter narrows it further;
* sf and fs sit about 1% either side of 50%, from the splitter's P/N skew and
  the dump timing.

The attempts that failed are listed in the following table, each from a
diagnostic run of the balance bench on the extracted monitor.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - second layout without resizing
     - tt 4.33%, sf no decision
   * - 14 fF added on the splitter's node Y, or 10 fF on node X
     - sf 0.95% and fs 1.69%, or sf 4.91% and fs 1.19%, so sf and fs move
       together and the spread cannot be closed with load
   * - dump pull-up 1 um, then with the dump gate 2 um
     - sf 4.07% and fs 0.84%, then sf 2.40% and fs 0.265%
   * - window gate flip-flop outputs 2.4 times wider, clock buffer twice
     - ss and sf no decision
   * - whole window gate twice as wide
     - reset pulse 1.2 ns
   * - only the first counter stage 2.4 times wider
     - tt 0.116%, ff no decision, some windows of six fast periods
   * - RST and RST_N drivers twice as wide
     - ss and ff unchanged
   * - metal4 dummy on the PHASE_L rail to equalise the phase wiring
       (20.29 and 20.35 fF)
     - flip point moved to 49.62%, and the arbiter disagreed at leads of
       about 30 ps, so tt gave no decision; removed

Equal total capacitance on the phase nets is therefore not the balance
criterion. The models configuration still simulates the monitor's schematic.

7.9 Window gate sized for its drawn wiring (open)
-------------------------------------------------

In the extracted balance bench at sf the window gate's CK_N reached only
1.26 V and its start node (28 fF on a stack of three 0.42 um PMOS devices)
peaked at 0.85 V, so the counter never started and OPEN never rose. At ss CK
lagged FAST by about 1.5 ns and the first counter stage floated at 0.45 V, so
the counter skipped clocks, which made OPEN late. Every counter stage now
drives its extracted wire (U1 and U2 at 1.5/1.2 um for 62 to 70 fF, V1
1.26 um, the clock driver 3/1.5 um), the decode and reset gates are wider, and
the gate's devices are placed in signal order with FAST entering beside the
splitter. CK_N fell from 72 to 21 fF, V1 from 52 to 35 fF and V2 from 46 to
23 fF. The logic, the five-period window and the ports are unchanged.

Extracted, OPEN now comes 10.1 ns (tt), 11.7 ns (ss) and 9.4 ns (ff) after the
slow edge, and the reset is 2.07, 2.38 and 1.98 ns wide (0.9 ns at ff before).
The whole ``signoff run signoff/monitor.toml`` of 16:43 UTC (run folder
``build/work/gate10/final_spec``) passes DRC and LVS and catches the planted
fault, and monitor_balance reads 0.150% at tt, 0.692% at ff, 5.17% at sf and
0.513% at fs, with no decision at ss. On the schematic the new gate reads
0.056% (tt), 0.237% (ss), 0.168% (ff), 0.101% (sf) and 0.214% (fs) in
``signoff sim`` runs of 16:35 to 16:55 UTC, against 0.088%, 0.370%, 0.146%,
0.397% and 0.274% before, so balance_nominal is met at every corner.

At ss and sf chain H still leads on the extraction, by 0.82 ns (ss) and 2.3 ns
(sf) in the first pass. The splitter's node Y carries about 25 fF against about
19 fF on node X, where the schematic's cancellation assumes Y at about twice
X, and the starver's END_N (13.6 fF on an L = 0.72 um stack) cuts the nodes
late after DONE has forced both phases on, so chain H gains in that gap. At ss
the bench's large step then pushes one chain past the next slow edge (49.98 ns
of 50), which gives no decision. Attempts that failed on the way:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - decode logic placed inside the counter
     - OPEN_N grew to 53 fF, and the output flip-flop missed its setup
   * - narrower reset stack
     - reset 1.1 ns wide and 1.5 V high at ss, so the first unit fell back
   * - first complete resizing
     - tt 0.831%, ss no decision, ff 0.436%, sf 5.51%, fs 0.666%
   * - shorter second delay stage, wider flip-flop outputs
     - tt 0.609%, sf no decision, and the schematic at tt 0.202%
   * - splitter trim devices raised to 10/5 um
     - sf lead 0.99 ns against 2.56 ns, but the schematic read 2.57% at sf
   * - narrower V1 driver
     - one window at fs had DONE falling after the reset

8 Model, logic and flow
=======================

8.1 Parameter names in Icarus
-----------------------------

The model read its parameter file through a ``case`` statement on the
parameter's name, and Icarus Verilog stopped with a width error at every
line, because it compares strings in a ``case`` by their bit width. The names
are now matched by an ``if`` chain of string comparisons, and a name that
matches nothing stops the run.

8.2 Planted fault for the model's row
-------------------------------------

The circuit fault that must move a figure of the model was first sought in
the sampler, whose aperture asymmetry adds to the probability of a one. Three
slips were simulated with the sampler bench (``signoff sim`` runs of 23:45 to
00:00 UTC, 2026-12-23). A replica NMOS drawn 10 times too wide moved the
asymmetry to +12.4 ps at tt, +13.9 ps at ss and +14.1 ps at ff, which is 0.27%
to 0.32% of the fast period. That stays inside 0.5% with the calibrated duty
at most corners, and at ss it cancels the calibrated duty's own error. A weak
PMOS pass device on D gave -4.6 ps at tt, and a replica footer gated by VSS
left the sampler without a decision (no clock-to-Q), which would crash the
model's run rather than fail its row. The planted fault is therefore the
splitter's trim load on node x instead of y, a misplaced pair of net labels.
It moves the monitor's flip point to 46.37% at tt (balance bench, 00:00 UTC)
and the model's calibrated duty with it, so the row model_p_one fails at every
corner. CI's faults check judges the slip on balance_nominal instead (3.65% at
tt, 6.89% at ss and 2.33% at ff with the slip, ``signoff sim`` runs of a patched
copy, 03:13 to 03:17 UTC, 2026-12-25), because a rerun of the model at every
corner with its whole-circuit calibration at tt does not fit CI's time on the
present machine (section 6.7); the catch on the model's own row is an open
item.

8.3 Flow constraints
--------------------

With the flow's default port buffering, the placer chose a delay cell
(clkdlybuf4s15_1) on every output, which took about 0.38 ns of the 2 ns that
CODE is allowed after the slow edge. The outputs are now buffered with
buf_2. With a hold margin of 0.1 ns the fast corner's extracted hold slack came
out at 0.093 ns, so the margin is 0.3 ns. A port name misspelt in the SDC
gave only warnings and a clean flow, so the flow script fails on any timer
warning. The first constraints gave BIT a clock-to-Q of 0.1 to 0.4 ns, while
the sampler bench reads 0.92 ns (ff) to 2.31 ns (ss) (model runs of 23:53 to
00:15 UTC), so BIT now arrives 0.9 to 2.4 ns after the rising edge. The
decimator takes it on the falling edge, so neither value binds.

8.4 Slow ring too quiet for the entropy row (open)
--------------------------------------------------

In the clean-clone CI run of commit 0d32ec8 (started 01:11 UTC, 2026-12-24)
the model's jitter bound gives a min-entropy of 0.138 to 0.222 bit per bit at
50 kb/s, against the stretch row's 0.99. The .noise estimate of the slow
ring's thermal period jitter is 32.6 to 39.2 ps, so 400 periods accumulate
0.65 to 0.78 ns against a fast period of 3.8 to 5.2 ns, and the first
harmonic of the sampled square wave survives the jitter's smoothing. With the
model's bias at each corner the row needs a Q of 0.27 to 0.32, which is 104 ps
of thermal jitter a slow period at tt and 100 to 146 ps over the corners
(3.1 to 3.7 times the estimate), or 3,800 to 5,500 slow periods a bit (about
4 kb/s) with the present ring. A noisy starving current for the slow ring, as
the plan proposes, is not built, because it is a new circuit rather than a
repair.

8.5 Corrector grid and the charge tolerance
-------------------------------------------

The model's corrector grid first ran the ring and the pulse source as two
simulations, as the settling bench does. After the restart the corrector's
slow biases (a time constant of about 50 ns) needed about 160 ns for code 0
to come within 0.01%, and the deck no longer fitted in 3 minutes. With code 0
ended at 150 ns it was still up to 0.065% low at fs. The pulse source now
takes over from the ring within the one run, and code 0 is held to 240 ns.

With ngspice's default tolerances a grid duty moved by up to 0.3% between a
25 ps and a 10 ps step and by up to 0.1% between 10 ps and 2.5 ps, because the
corrector's ramp nodes hold only a few fC, below the default charge
tolerance, so the step control never sees them. With ``chgtol=1e-16`` and
``trtol=2`` the grid at 25 ps lies within 0.019% of the same deck at 10 ps
and within 0.025% of a 2.5 ps run with default tolerances at tt, in 135 to
162 s a corner. The corrector's other benches still run with default
tolerances (open item corrector_bench_tolerance).

8.6 Starver noise estimate
--------------------------

The starver noise bench reads the NMOS starver's white noise as about 2.2
times 4kT gm (gm 43.4 uS at tt), because the kit's NMOS thermal-noise model
(tnoimod = 1) gives that excess, and the PMOS starver's as 0.87 times. A
scratch run with tnoimod = 0 gave 0.68 and 0.73. The kit's value is kept, so
the jitter estimate is on the high side, which flatters the entropy figure.
Below a few MHz almost all of the PMOS starver's noise enters through VBP
from the bias cell's mirror and is common to every starver, so the model's
flicker term, which takes the ten starvers as independent, can be low by up
to a factor of five for that part. Flicker is carried by the model but is not
credited as entropy, so the jitter bound, the lower of the two entropy figures
at every corner, does not depend on it.

8.7 Corrector-leg fault not counted
-----------------------------------

The planted corrector fault (leg 4 built as a pair of units instead of a
quad) raised the largest step to 0.88% to 1.70% at every corner in the
clean-clone CI run of commit 0d32ec8 (01:11 UTC), against 0.198% to 0.360%
without it. signoff counted no catch, because corrector_step already misses
without the fault at ss, sf and fs, and the five 10 ps sweeps of the fault
took about 37 minutes of that CI. The patch is kept, and the fault is listed
as open until corrector_step is met.
