.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

==========================
mikro-toss design notes
==========================

Each note records a design that failed in simulation, why it failed and what
replaced it. Notes are grouped by block.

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

3 Benches
=========

3.1 Two Icarus designs in one simulation
----------------------------------------

A second d_cosim instance running Icarus (the bench sequencer beside the
calibrator) reported zero ports, because ngspice loads one Icarus design a
simulation. The sequencer and the calibrator now share one instance through a
bench wrapper, with the calibrator's own wrapper unchanged inside it.

3.2 ngspice control language
----------------------------

In a ``.control`` block ``>`` redirects output, so comparisons use ``gt``.
A measure that is expected to fail voids the run, so a crossing is measured
only after a maximum shows that it exists.
