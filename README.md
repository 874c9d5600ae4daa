# mikro-toss

mikro-toss is an oscillator-based true random number generator macro for a SKY130
microcontroller, designed at transistor level on the SKY130 PDK. A fast ring
oscillator near 250 MHz is sampled by a jittery slow ring near 20 MHz, so the
probability of a one equals the fast signal's duty cycle. At power-up, and after
every enable, a calibrator clocked by the slow oscillator trims that duty cycle to
50% through a rising-edge corrector, using a monitor of two same-polarity detector
chains and an arbiter. The code is then held.

## 1 Block diagram

```
 IBIAS ─► bias ─ vbn, vbp ─► fast_osc, corrector, slow_osc, monitor

 EN ───► fast_osc ─ fast_raw ─► corrector ─ fast ─┬─► sampler D ─ BIT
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
| BIT        | output    | sampler output, one raw bit per slow rising edge            |
| CAL_DONE   | output    | calibration finished, code held                             |
| CAL_FAULT  | output    | a window gave no decision, or the code ended at 0 or 255    |

RND and RND_VALID belong to the decimator, which is not built yet.

## 3 Operation

The calibrator's reset is RST_N and EN together, asserted asynchronously and
released through a two-stage synchroniser on CLK_SLOW. After six settling cycles
it resolves the 8-bit corrector code from the top bit down, starting at 128. For
each bit it takes three monitor windows and keeps the bit when at least two say
the duty is low (chain L first). A window with no decision gives no vote, sets
CAL_FAULT and is taken again. CAL_DONE rises 33 slow cycles after release when no
window is taken again, and the code is then held.

## 4 Results

Every figure below comes from run R4, a whole `signoff run signoff/mikro_toss.toml`
in the working tree started on 2026-12-23 at 05:33 UTC, and for the corrector,
sampler and ripple benches from `signoff sim` runs of the same sources started at
06:09 UTC, because their first runs in R4 lacked the splitter netlist or hit the
time-out. The bias cell is simulated from its extraction and every other block
from its schematic, the monitor included (section 5). The monitor's 30 mismatch
samples are at tt. Limits are the specification's, and rows marked open are listed
with their reasons in `signoff/pending`.

| Row                  | Limit          | tt     | ss     | ff     | sf     | fs     | State |
|----------------------|----------------|--------|--------|--------|--------|--------|-------|
| function_typical     | works = 1      | 1      |        |        |        |        | met   |
| function             | works = 1      | 1      | 1      | 1      | 1      | 1      | met   |
| residual_error (%)   | at most 0.5    | 0.109  | 0.279  | 0.518  | 0.462  | 0.010  | open  |
| calibration_cycles   | at most 40     | 33     | 33     | 33     | 33     | 33     | met   |
| power (uW)           | at most 400    | 409    |        |        |        |        | open  |
| balance_nominal (%)  | at most 0.35   | 0.178  | 0.160  | 0.186  | 0.454  | 0.025  | open  |
| balance_error (%)    | at most 0.35   | 0.730 (worst of 30) |  |  |  |        | open  |
| corrector_low (%)    | at most 44     | 40.7   | 39.8   | 42.8   | 40.2   | 39.8   | met   |
| corrector_high (%)   | at least 56    | 61.6   | 63.0   | 57.9   | 58.9   | 65.3   | met   |
| corrector_step (%)   | at most 0.25   | 0.582  | 0.503  | 0.396  | 0.526  | 0.658  | open  |
| corrector_settling (ns) | at most 6   | 5.86   | 7.38   | 5.97   | 5.67   | 6.47   | open  |
| corrector_mismatch (%) | at most 0.25 | 0.73 (worst of 30) | | |   |        | open  |
| supply_shift (%)     | at most 0.25   | 0.184 | 0.023 |   |        |        | met |
| startup (ns)         | at most 1000   | 131    | 159    | 116    | 146    | 133    | met   |
| enable_function      | works = 1      | 1      | 1      | 1      | 1      | 1      | met   |
| enable_residual (%)  | at most 0.5    | 0.093  | 0.227  | 0.359  | 0.292  | 0.004  | met   |
| fire_margin (%)      | at least 10    | -100   | 28.3   | 23.1   | 20.2   | 16.8   | open  |
| bias_current (uA)    | at most 40     | 10.2   | 9.9    | 10.7   | 9.9    | 10.3   | met   |
| sampler_asymmetry (ps) | at most 3    | 1.21   | 11.18  | 4.25   | 0.96   | 6.01   | open  |
| logic_bench          | 0 failures     | 0      |        |        |        |        | met   |
| logic_reset          | 0 unknowns     | 0      |        |        |        |        | met   |

The probability of a one is the calibrated duty plus the sampler's aperture
asymmetry over the fast period. Both are given in the following table, from the
same runs (the asymmetry from the sampler bench, the duty from the top bench).

| Figure                              | tt     | ss     | ff     | sf     | fs     |
|-------------------------------------|--------|--------|--------|--------|--------|
| calibrated duty (%)                 | 49.891 | 50.279 | 50.518 | 49.538 | 49.990 |
| sampler asymmetry over the fast period (%) | +0.030 | +0.215 | -0.097 | +0.025 | -0.142 |
| probability of a one (%)            | 49.921 | 50.494 | 50.421 | 49.563 | 49.848 |

Runs of the top bench at every corner and of the ripple bench at tt, made with
`signoff sim` at 11:48 UTC on the present circuit (lower corrector leg current,
new sampler switches, wider dump gate in the starver), give a residual of
0.058% (tt), 0.015% (ss), 0.409% (ff), 0.293% (sf) and 0.226% (fs), a firing
margin of 16.4% to 28.2%, 364 uW at tt and a supply shift of 0.227% at tt, so
residual_error, power and fire_margin are met in those runs. A whole
`signoff run` of the present circuit has not been made yet, and the tables
above are from R4.

The top bench's other figures from R4 are given in the following table. The
capture margin is the time that WIN_H and WIN_L stay valid after a slow edge,
less 1 ns for the calibrator's clock insertion and hold. The firing margin is the
share of the slow period left after the later chain fires, over every cycle from
the first voted window.

| Figure (top bench)      | tt     | ss     | ff     | sf     | fs     |
|-------------------------|--------|--------|--------|--------|--------|
| final_code              | 68     | 71     | 85     | 83     | 55     |
| fast_mhz                | 248.8  | 192.7  | 227.9  | 262.7  | 237.0  |
| slow_mhz                | 20.03  | 15.71  | 20.95  | 20.44  | 21.68  |
| capture_margin_ns       | 3.87   | 5.44   | 4.05   | 4.06   | 4.17   |
| fire_margin_pct         | -100   | 28.3   | 23.1   | 20.2   | 16.8   |
| power_uw                | 409    | 264    | 660    | 326    | 375    |

At tt every window of the calibration decided, with the later request 32.6 to
36.5 ns after its slow edge, but one slow cycle after CAL_DONE (2224 ns) took no
window at all, which gives the firing margin of -100. The edge figure of the
top bench reads up to 2.4 ns, because the sampler's tracking switches dip the fast
net at every falling slow edge without crossing mid-supply, so it is not a row.

The model, the decimator, the calibrator's OpenROAD flow and the min-entropy
stretch row are not built yet. The crossing runs (`make crossings`) have not been
run on this circuit. Each stands in `signoff/pending`.

## 5 Layout

The monitor (splitter, window gate, starver, both chains and the arbiter) and the
bias cell are drawn by one Magic script, `layout/monitor.tcl`, which `make layout`
runs. The chains are interleaved H1 L1 H2 L2 H3 L3 H4 L4, so every link of chain H
has a twin of equal length in chain L, the starver is centred between the two first
nodes and the arbiter between the two requests. The layout is shown below
(`make layout-png`).

![Drawn monitor](doc/monitor.png)

`signoff run signoff/monitor.toml` judges both cells. The results of its run in a
clean clone at 06:02 UTC are listed in the following table.

| Check            | Result                                                          |
|------------------|-----------------------------------------------------------------|
| DRC              | zero errors in the kit's KLayout deck and Magic's full rules    |
| LVS              | both cells match their schematics                               |
| Area             | monitor 26,684 um2, bias 835 um2                                |
| monitor_balance  | open: the extracted monitor gives no decision at ss and sf (99) |
| Fault            | crossed_chain (a mislabelled chain pin) caught by LVS           |

The extracted monitor is not yet balanced. With its extraction in the balance
bench at tt, chain H fires 2.1 ns before chain L at a 49.5% input, because the
splitter's phase outputs carry 28.6 fF and 33.8 fF of wiring, and the reset ends
about 6.5 ns later than on the schematic because RST and RST_N carry about 200 fF
each. The models configuration therefore still simulates the monitor's schematic.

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
| `rtl/`      | the calibrator and its d_cosim wrapper                         |
| `benches/`  | ngspice benches, the bench sequencer and the crossing corners  |
| `scripts/`  | measurement, ripple, crossing and layout-picture scripts       |
| `tests/`    | Python tests, the calibrator's Icarus bench, planted faults    |
| `signoff/`  | sign-off configurations, locked limits and open items          |
| `doc/`      | design review findings, design notes and the layout picture    |
