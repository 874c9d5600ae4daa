# mikro-toss

mikro-toss is an oscillator-based true random number generator macro for a SKY130
microcontroller, designed at transistor level on the SKY130 PDK. A fast ring
oscillator near 250 MHz is sampled by a jittery slow ring near 20 MHz, so the
probability of a one equals the fast signal's duty cycle. At power-up, and after
every enable, a calibrator clocked by the slow oscillator trims that duty cycle to
50% through a rising-edge corrector, using a monitor of two same-polarity detector
chains and an arbiter. The code is then held, and a decimator passes one sampled bit
every 400 slow cycles. The datasheet ("mikro-toss datasheet") gives the operation,
every result, the model and the entropy estimate in full.

## 1 Block diagram

```
 IBIAS ─► bias ─ vbn, vbp ─► fast_osc, corrector, slow_osc, monitor

 EN ───► fast_osc ─ fast_raw ─► corrector ─ fast ─┬─► sampler D ─ BIT ─► decimator ─ RND, RND_VALID
                                   ▲              └─► monitor ─ WIN_H, WIN_L ─┐
                                   │ CODE[7:0]                                │
 EN ───► slow_osc ─ CLK_SLOW ──────┼──► sampler clock, monitor window gate    │
                          │        │                                          │
 RST_N, EN ───────────────┴─► calibrator (SystemVerilog) ◄────────────────────┘
```

## 2 Pins

The macro's pins are listed in the following table.

| Pin        | Direction | Function                                                    |
|------------|-----------|-------------------------------------------------------------|
| VDD, VSS   | supply    | 1.62 V to 1.98 V                                            |
| IBIAS      | input     | 10 uA bias current into the pin                             |
| EN         | input     | enable; every rising edge starts a new calibration          |
| RST_N      | input     | reset, active low; must be low while VDD ramps              |
| CLK_SLOW   | output    | slow oscillator, clock of the calibrator                    |
| RND        | output    | random bit, valid while RND_VALID is high                   |
| RND_VALID  | output    | one slow cycle high every 400 slow cycles after calibration |
| CAL_DONE   | output    | calibration finished, code held                             |
| CAL_FAULT  | output    | a window gave no decision, or the code ended at 0 or 255    |
| BIT        | output    | raw sampler output, one bit per slow rising edge, for test  |

## 3 Operation

The calibrator's reset is RST_N and EN together, asserted asynchronously and
released through a two-stage synchroniser on CLK_SLOW. After six settling cycles
it resolves the 8-bit corrector code from the top bit down, starting at 128. For
each bit it takes three monitor windows and keeps the bit when at least two say
the duty is low (chain L first). A window with no decision gives no vote, sets
CAL_FAULT and is taken again. CAL_DONE rises 33 slow cycles after release when no
window is taken again, and the code is then held.

The decimator shares that reset. It takes BIT on the slow falling edge, starts
counting at CAL_DONE and raises RND_VALID for one slow cycle exactly 400 slow
cycles later, then every 400 cycles. RND_VALID is never asserted before CAL_DONE
or while CAL_FAULT is set.

## 4 Results

Every figure below comes from the clean-clone `.ci/run` of commit 252b577,
started on 2026-12-23 at 12:47 UTC (the whole `signoff run signoff/mikro_toss.toml`
inside it). The bias cell is simulated from its extraction and every other block
from its schematic, the monitor included (section 5). The mismatch samples are
at tt. Limits are the specification's, and rows marked open are listed with their
reasons in `signoff/pending`.

| Row                     | Limit          | tt     | ss     | ff     | sf     | fs     | State |
|-------------------------|----------------|--------|--------|--------|--------|--------|-------|
| function_typical        | works = 1      | 1      |        |        |        |        | met   |
| function                | works = 1      | 1      | 1      | 1      | 1      | 1      | met   |
| residual_error (%)      | at most 0.5    | 0.058  | 0.015  | 0.409  | 0.293  | 0.226  | met   |
| residual_error_stretch (%) | at most 0.25 | 0.058 | 0.015  | 0.409  | 0.293  | 0.226  | missed (stretch) |
| calibration_cycles      | at most 40     | 33     | 33     | 33     | 33     | 33     | met   |
| power (uW)              | at most 400    | 364    |        |        |        |        | met   |
| balance_nominal (%)     | at most 0.35   | 0.088  | 0.370  | 0.146  | 0.397  | 0.274  | open  |
| balance_error (%)       | at most 0.35   | 0.814 (worst of 30, 8 above) | | |  |        | open  |
| corrector_low (%)       | at most 44     | 40.8   | 40.2   | 42.9   | 40.4   | 38.6   | met   |
| corrector_high (%)      | at least 56    | 61.4   | 62.5   | 57.8   | 58.8   | 65.1   | met   |
| corrector_step (%)      | at most 0.25   | 0.483  | 0.720  | 0.358  | 0.824  | 1.201  | open  |
| corrector_settling (ns) | at most 6      | 6.40   | 8.36   | 6.11   | 11.20  | 6.60   | open  |
| corrector_mismatch (%)  | at most 0.25   | 0.861 (worst of 28 read) | | |    |        | open  |
| supply_shift (%)        | at most 0.25   | 0.227  | 0.020  |        |        |        | met   |
| startup (ns)            | at most 1000   | 131    | 159    | 116    | 145    | 133    | met   |
| enable_function         | works = 1      | 1      | 1      | 1      | 1      | 1      | met   |
| enable_residual (%)     | at most 0.5    | 0.048  | 0.010  | 0.401  | 0.190  | 0.049  | met   |
| fire_margin (%)         | at least 10    | 26.7   | 28.2   | 23.1   | 20.3   | 16.4   | met   |
| bias_current (uA)       | at most 40     | 10.2   | 9.9    | 10.7   | 9.9    | 10.3   | met   |
| sampler_asymmetry (ps)  | at most 3      | 1.55   | 0.46   | 0.61   | 3.90   | 1.06   | open  |
| logic_bench             | 0 failures     | 0      |        |        |        |        | met   |
| logic_reset             | 0 unknowns     | 0      |        |        |        |        | met   |

Two of the 30 corrector_mismatch samples (21 and 30) printed 100 in that run,
because the bench dropped a duty whose first crossing was reported 17 ps before
the start of its window, in the time step that holds it. The bench now accepts
such a crossing. Sample 21 rerun alone reads 0.647%, and the largest of the other
28 samples is 0.861% (sample 13).

The probability of a one is the calibrated duty plus the sampler's aperture
asymmetry over the fast period. Both are given in the following table, from the
same run (the asymmetry from the sampler bench, the duty and the fast frequency
from the top bench).

| Figure                                     | tt     | ss     | ff     | sf     | fs     |
|--------------------------------------------|--------|--------|--------|--------|--------|
| calibrated duty (%)                        | 49.942 | 49.986 | 50.409 | 49.707 | 50.226 |
| sampler asymmetry (ps)                     | +1.55  | -0.46  | +0.61  | +3.90  | -1.06  |
| sampler asymmetry over the fast period (%) | +0.039 | -0.009 | +0.014 | +0.102 | -0.025 |
| probability of a one (%)                   | 49.980 | 49.977 | 50.423 | 49.809 | 50.200 |

The top bench's other figures from the same run are given in the following
table. The capture margin is the time that WIN_H and WIN_L stay valid after a
slow edge, less 1 ns for the calibrator's clock insertion and hold. The firing
margin is the share of the slow period left after the later chain fires, over
every cycle from the first voted window.

| Figure (top bench)      | tt     | ss     | ff     | sf     | fs     |
|-------------------------|--------|--------|--------|--------|--------|
| final_code              | 72     | 71     | 87     | 85     | 60     |
| fast_mhz                | 248.8  | 192.7  | 227.9  | 262.7  | 237.0  |
| slow_mhz                | 20.03  | 15.71  | 20.95  | 20.44  | 21.68  |
| capture_margin_ns       | 3.85   | 5.48   | 3.99   | 3.93   | 4.22   |
| fire_margin_pct         | 26.7   | 28.2   | 23.1   | 20.3   | 16.4   |
| power_uw                | 364    | 226    | 594    | 276    | 332    |

Two changes were made after that run, and their figures come from `signoff sim`
runs of 17:36 to 18:05 UTC and from sweeps run by hand (design notes, sections
3.17 and 7.9). The window gate drives its drawn wiring, which brings the
schematic balance point to 0.056% (tt), 0.237% (ss), 0.168% (ff), 0.101% (sf)
and 0.214% (fs), so balance_nominal is met. The corrector's ramp cascodes are
longer and its sweep runs from a pulse source at a 10 ps step, which gives a
largest step of 0.232% (tt), 0.212% (ff), 0.247% (sf) and 0.356% (fs), and
0.511% worst of 30 mismatch samples, but settling takes 11.3 to 21.3 ns. The
top bench on both changes calibrates at every corner, with residuals of 0.103%
(tt), 0.167% (ss), 0.438% (ff), 0.416% (sf) and 0.127% (fs), a firing margin
of 16.6% to 27.3%, and 391.6 uW at tt. In the clean-clone CI run of the commit
that holds both changes (848abc9, 18:13 UTC) the calibration under the supply
wave at ss ended 0.645% away from the quiet one, so supply_shift is open again,
and corrector_step read 0.236% (tt), 0.300% (ss), 0.198% (ff), 0.257% (sf) and
0.360% (fs). That run took 48 minutes for the whole `signoff run`, because the
10 ps corrector sweep took 20 to 25 minutes a corner beside the other runs.

The model, the decimator, the calibrator's OpenROAD flow and the min-entropy
stretch row are not built yet, and each stands in `signoff/pending`. The crossing
runs are listed in the crossings table, "mikro-toss crossings".

## 5 Layout

The monitor (splitter, window gate, starver, both chains and the arbiter) and the
bias cell are drawn by one Magic script, `layout/monitor.tcl`, which `make layout`
runs. The chains are interleaved H1 L1 H2 L2 H3 L3 H4 L4, so every link of chain H
has a twin of equal length in chain L, the starver is centred between the two first
nodes and the arbiter between the two requests. The layout is shown below
(`make layout-png`).

![Drawn monitor](doc/monitor.png)

`signoff run signoff/monitor.toml` judges both cells. The results of its run in
the clean-clone `.ci/run` of commit 252b577 (12:47 UTC) are listed in the
following table.

| Check            | Result                                                          |
|------------------|-----------------------------------------------------------------|
| DRC              | zero errors in the kit's KLayout deck and Magic's full rules    |
| LVS              | both cells match their schematics                               |
| Area             | monitor 25,061 um2, bias 785 um2                                |
| monitor_balance  | open: 0.128% at tt, no decision (99) at ss, ff and sf, 0.998% at fs |
| Fault            | crossed_chain (a mislabelled chain pin) caught by LVS           |

The extracted monitor is not yet balanced. The window gate's counter nets carry
57 to 80 fF of wiring, so OPEN comes about 6 ns late at tt and 16 ns late at ss,
the reset at ff is about 0.9 ns wide, and the splitter's P/N skew puts sf and fs
about 1% either side of 50% (design notes, section 7.8). The models configuration
therefore still simulates the monitor's schematic.

## 6 Build and test

The project needs the machine's tools where they lie: `signoff` (the project's
sign-off command), ngspice 45 with its Icarus bridge, xschem, Magic, Icarus Verilog
and the SKY130 PDK under `$PDK_ROOT`. Python packages are listed in
`requirements.txt`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off, so the project is not signed off while `signoff/pending` holds a row.

| Command          | What it does                                                          |
|------------------|-----------------------------------------------------------------------|
| `make`           | netlists the cells, draws the layout, builds the logic and runs the whole-circuit calibration at tt |
| `make test`      | runs the Python tests and `signoff run` on every configuration in `signoff/` |
| `make layout`    | draws the monitor and the bias cell in Magic                          |
| `make crossings` | runs the block benches and the top bench at the range's crossings, outside CI |
| `make logic-bench` | runs the calibrator and decimator around the real-number model in Icarus |
| `make flow`      | places, routes and times the logic with the kit's OpenROAD flow       |
| `make datasheet-plots SPEC=...` | draws the datasheet's curves from a signoff run's spec folder |

`.ci/run` installs the packages, builds everything from source and calls
`make test`. The times of run R4 and of the monitor's configuration are listed
in the following table. They were measured in the working tree on this machine's
8 cores, with three design runs of two simulations each beside them for part of
R4.

| Run                                         | Wall time  | CPU time   |
|---------------------------------------------|------------|------------|
| `.ci/run` in a clean clone of commit 252b577, started 12:47 UTC | 34.6 min (2076 s) |  |
| `signoff run signoff/mikro_toss.toml` (R4)  | 30.8 min   | 168 min    |
| `signoff run signoff/monitor.toml`          | 2.4 min    | 9 min      |
| longest single runs: top at ss and ff       | 10 to 13 min  |            |
| ripple at ss (two runs side by side)        | 24 min  |            |

R4 did not finish the ripple bench within its 12-minute time-out, and its
corrector and sampler benches failed on a missing netlist, so a whole CI run takes
longer than R4 by about 140 CPU minutes, an estimated 45 to 50 minutes in all on
8 cores, which has not been measured. The ripple bench's 24 minutes were measured
beside 16 other simulations on the 8 cores. The whole CI is not yet within the
30 minutes that the plan aims at (listed in `signoff/pending`).

## 7 Files

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| `cells/`    | leaf cells as xschem schematics                                |
| `spice/`    | the monitor, the corrector and the analog top as SPICE subcircuits |
| `layout/`   | the Magic script that draws the monitor and the bias cell      |
| `rtl/`      | the calibrator, the decimator, their top and the d_cosim wrapper |
| `model/`    | the real-number model of the macro                             |
| `flow/`     | the logic's OpenROAD configuration and constraints             |
| `benches/`  | ngspice benches, the bench sequencer and the crossing corners  |
| `scripts/`  | measurement, ripple, model, flow, crossing and plot scripts    |
| `tests/`    | Python tests, the logic's Icarus bench and its model corners, planted faults |
| `signoff/`  | sign-off configurations, locked limits and open items          |
| `doc/`      | datasheet with its curves, review findings, design notes, crossings |
