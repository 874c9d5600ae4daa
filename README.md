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
window is taken again, and the code is then held. CAL_DONE also holds the monitor:
it stops the splitter's second stage and the window counter's clock and sets the
counter to its state between windows, so the window current stops and the arbiter
keeps its last decision. The stages that FAST drives keep running, so the sampler's
input sees the same load as during calibration. A new calibration starts the
monitor again.

The decimator shares that reset. It takes BIT on the slow falling edge, starts
counting at CAL_DONE and raises RND_VALID for one slow cycle exactly 400 slow
cycles later, then every 400 cycles. RND_VALID is never asserted before CAL_DONE
or while CAL_FAULT is set.

## 4 Results

Every figure below comes from the clean-clone CI run of commit eb186e1, started on
2026-12-25 at 19:23 UTC (the whole `signoff run signoff/mikro_toss.toml` inside it).
The own row residual_slow_hot runs the top bench with slow devices and high passives
at 1.98 V and 125 C, where the fast ring runs at its longest period of the range.
The bias cell is simulated from its extraction and every other block from its
schematic, the monitor included, so residual_error, which the specification asks of
the extracted monitor, is met on the schematic; with the drawn monitor it reads
0.418% at tt (the monitor's configuration in the same CI run), and with the present
drawing it is missed at ss (2.17%), ff (1.00%), sf (3.71%) and fs (0.727%), where the
calibration ends with CAL_FAULT low in 33 slow cycles (fs and sf in the same CI run,
ss and ff in a `signoff sim` run of 2026-12-25 18:20 to 18:36 UTC). The mismatch
samples are at tt.
Model rows come from the real-number model on block-simulated parameters. Limits are
the specification's or the project's own, and rows marked open are listed with their
reasons in `signoff/pending`. The datasheet ("mikro-toss datasheet", section 4) gives
the same table with the corners and the source of every row.

| Row                        | Limit         | tt     | ss     | ff     | sf     | fs     | State |
|----------------------------|---------------|--------|--------|--------|--------|--------|-------|
| function_typical           | works = 1     | 1      |        |        |        |        | met   |
| function                   | works = 1     | 1      | 1      | 1      | 1      | 1      | met   |
| residual_error (%)         | at most 0.5   | 0.197  | 0.142  | 0.063  | 0.371  | 0.209  | met on the schematic monitor; with the drawn monitor met at tt only, missed at ss, ff, sf and fs |
| residual_error_stretch (%) | at most 0.25  | 0.197  | 0.142  | 0.063  | 0.371  | 0.209  | missed at sf (stretch)        |
| residual_slow_hot (%)      | at most 0.5   |        | 0.049  |        |        |        | met at 1.98 V and 125 C |
| calibration_cycles         | at most 40    | 33     | 33     | 33     | 33     | 33     | met   |
| power (uW)                 | at most 400   | 247.3  |        |        |        |        | met   |
| balance_error (%)          | at most 0.35  | 99 (worst of 30: 2 samples not bracketed, 0.811 worst of the rest, 11 above) |  |  |  |        | open  |
| balance_nominal (%)        | at most 0.35  | 0.044  | 0.041  | 0.252  | 0.197  | 0.263  | met   |
| balance_typical (%)        | at most 0.35  | 0.044  |        |        |        |        | met   |
| corrector_low (%)          | at most 44    | 39.88  | 35.33  | 42.81  | 35.29  | 39.67  | met   |
| corrector_high (%)         | at least 56   | 60.45  | 61.09  | 56.85  | 57.63  | 62.36  | met   |
| corrector_step (%)         | at most 0.25  | 0.228  | 0.301  | 0.189  | 0.258  | 0.360  | open  |
| corrector_settling (ns)    | at most 6     | 14.45  | 11.33  | 11.67  | 21.29  | 14.46  | open  |
| corrector_mismatch (%)     | at most 0.25  | 0.510 (worst of 30, 7 above) |  |  |  |        | open  |
| supply_shift (%)           | at most 0.25  | 0.044  | 0.026  |        |        |        | met   |
| startup (ns)               | at most 1000  | 130.7  | 158.6  | 116.4  | 145.5  | 132.6  | met   |
| enable_function            | works = 1     | 1      | 1      | 1      | 1      | 1      | met   |
| enable_residual (%)        | at most 0.5   | 0.199  | 0.144  | 0.054  | 0.326  | 0.218  | met   |
| fire_margin (%)            | at least 10   | 30.2   | 25.7   | 24.8   | 27.1   | 18.4   | met   |
| bias_current (uA)          | at most 40    | 10.20  | 9.88   | 10.66  | 9.89   | 10.30  | met   |
| sampler_asymmetry (ps)     | at most 3     | 1.55   | 0.46   | 0.61   | 3.90   | 1.06   | open  |
| model_agreement (%)        | at most 0.15  | 0.142  |        |        |        |        | met (model) |
| model_p_one (%)            | at most 0.5   | 0.016  | 0.121  | 0.163  | 0.233  | 0.171  | met (model) |
| min_entropy (bit/bit)      | at least 0.99 | 0.210  | 0.142  | 0.138  | 0.219  | 0.177  | missed (stretch, model estimate) |
| logic_bench                | 0 failures    | 0      |        |        |        |        | met   |
| logic_reset                | 0 unknowns    | 0      |        |        |        |        | met   |
| flow_violations            | 0             | 0      |        |        |        |        | met   |
| flow_slack_slow (ns)       | at least 0    | 0.542  |        |        |        |        | met   |
| flow_slack_fast (ns)       | at least 0    | 0.303  |        |        |        |        | met   |

The probability of a one is the calibrated duty plus the sampler's aperture
asymmetry over the fast period. Both are given in the following table for the whole
circuit on transistors (top and sampler benches), beside the model's figure, from
the same run.

| Figure                                     | tt     | ss     | ff     | sf     | fs     |
|--------------------------------------------|--------|--------|--------|--------|--------|
| calibrated duty (%)                        | 49.803 | 49.858 | 50.063 | 49.629 | 50.209 |
| sampler asymmetry (ps)                     | +1.55  | -0.46  | +0.61  | +3.90  | -1.06  |
| sampler asymmetry over the fast period (%) | +0.039 | -0.009 | +0.014 | +0.102 | -0.025 |
| probability of a one, transistors (%)      | 49.842 | 49.849 | 50.077 | 49.731 | 50.184 |
| probability of a one, model (%)            | 49.984 | 49.879 | 50.163 | 50.233 | 50.171 |

The top bench's other figures from the same run are given in the following table.
The capture margin is the time that WIN_H and WIN_L stay valid after a slow edge,
less 1 ns for the logic's clock insertion and hold.

| Figure (top bench)      | tt     | ss     | ff     | sf     | fs     |
|-------------------------|--------|--------|--------|--------|--------|
| final_code              | 79     | 90     | 87     | 110    | 71     |
| fast_mhz                | 248.8  | 192.7  | 227.9  | 262.7  | 237.0  |
| slow_mhz                | 20.03  | 15.71  | 20.95  | 20.44  | 21.68  |
| capture_margin_ns       | 3.56   | 4.96   | 3.84   | 3.44   | 3.92   |
| power_uw                | 247.3  | 156.9  | 428.3  | 193.8  | 235.1  |

The logic (calibrator and decimator, 247 instances) takes 61.4 uW at tt and 20 MHz
in the flow's power report, beside the analog macro's 247.3 uW. The model's
min-entropy is an estimate from the slow ring's .noise figures: the plain weak ring's
33 to 39 ps of thermal jitter a period is 3.1 to 3.7 times too little for 0.99 at
50 kb/s (datasheet, section 7). The crossing runs are listed in the crossings table,
"mikro-toss crossings".

## 5 Layout

The monitor (splitter, window gate, starver, both chains and the arbiter) and the
bias cell are drawn by one Magic script, `layout/monitor.tcl`, which `make layout`
runs. The chains are interleaved H1 L1 H2 L2 H3 L3 H4 L4, so every link of chain H
has a twin of equal length in chain L, the starver is centred between the two first
nodes and the arbiter between the two requests. Each first unit carries its node capacitor as an array of
80 of the fast ring's own 1 um MIM capacitors, drawn below the chain's tracks. The
layout is shown below (`make layout-png`).

![Drawn monitor](doc/monitor.png)

`signoff run signoff/monitor.toml` judges both cells, and runs the top bench at tt, fs
and sf with their extractions in the whole circuit for its own rows power_drawn (tt
alone), calibration_drawn, cal_fault_drawn and fire_margin_drawn. The results of its
run in the clean-clone CI run of commit eb186e1 (2026-12-25, 19:23 UTC) are listed in
the following table.

| Check                | Result                                                          |
|----------------------|-----------------------------------------------------------------|
| DRC                  | zero errors in the kit's KLayout deck and Magic's full rules    |
| LVS                  | both cells match their schematics                               |
| Area                 | monitor 32,441 um2, bias 785 um2                                |
| monitor_balance      | open: 0.678% at tt, 0.341% at ff, 1.96% at sf, 0.584% at fs, no decision (99) at ss |
| power_drawn (uW)     | 307.3 at tt against 400; open only because the other blocks are simulated from their schematics |
| calibration_drawn    | 33 slow cycles at tt, fs and sf against 40; open only for the same reason |
| cal_fault_drawn      | CAL_FAULT low at tt, fs and sf; open only for the same reason   |
| fire_margin_drawn (%) | 24.7 at tt, 11.9 at fs, 9.45 at sf against at least 10; open    |
| Fault                | crossed_chain (a mislabelled chain pin) caught by LVS           |

The extracted monitor is not yet balanced: in that run monitor_balance reads 0.678% at
tt, 1.96% at sf and 0.584% at fs, and meets the limit only at ff (0.341%); at ss a
request comes 47.6 ns into the bench's 50 ns slow period, so one pass gives no
decision. The balance follows the window gate's timing and the splitter's node loads;
the drawn window gate raises OPEN and DONE late in the fast ring's high phase at sf
(design notes, sections 7.8, 7.9, 5.7 and 5.8). With the drawn monitor the whole circuit
calibrates in 33 slow cycles with CAL_FAULT low at every corner (tt, fs and sf in that
run, ss and ff in a `signoff sim` run of 2026-12-25 18:20 to 18:36 UTC), but its later
request leaves only 9.45% of the slow period at sf, under the 10% of the models
configuration's row fire_margin. The
models configuration therefore still simulates the monitor's schematic.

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
`make test`, which runs the two sign-off configurations side by side. The last
clean-clone CI run, on this machine's 8 cores with an empty HOME, is listed in the
following table. The core-minutes are the machine's busy CPU time at normal priority
over the run, read from the kernel's counters.

| Run (commit d94dcf7, started 2026-12-25 20:40 UTC) | Wall time          | Core-minutes |
|----------------------------------------------------|--------------------|--------------|
| `.ci/run` in a clean clone                         | 67.4 min (4046 s)  | 525          |
| `signoff run signoff/mikro_toss.toml`, spec check  | 66.3 min (3976 s)  |              |
| its faults check (3 faults, two cores each)        | 0.9 min (55 s)     |              |
| `signoff run signoff/monitor.toml`, beside it      | 25 min             |              |

That run ended SIGNOFF OPEN on both configurations, exit 0. Its figures equal those
of the clean-clone CI run of commit eb186e1 (19:23 to 20:28 UTC), which sections 4
and 5 cite and whose circuit, benches and configurations are the same; that run's
models configuration ended SIGNOFF OPEN, and its monitor configuration SIGNOFF FAIL,
because signoff judges the item fire_margin_drawn/schematic apart from its row and
the item was not yet listed as open. The commits after d94dcf7 change documents and
the texts of open items only.

The longest single runs of that CI, from its run folders, are given in the following
table.

| Run                                   | Wall time  |
|---------------------------------------|------------|
| corrector sweep at ff (10 ps step)    | 29 min     |
| corrector sweep at ss (10 ps step)    | 28 min     |
| corrector sweep at tt (10 ps step)    | 25 min     |
| top at tt with the drawn monitor      | 24 min     |
| top at sf with the drawn monitor      | 24 min     |

The CI run that landed commit 2ee979c took 5663 s by CI's own report. This one adds
the monitor configuration's whole-circuit runs at fs and sf (rows calibration_drawn,
cal_fault_drawn and fire_margin_drawn) beside its run at tt. The whole CI stays over
the 180 core-minutes that a machine of 2 cores can run within CI's 120 minutes (listed
as ci_time in `signoff/pending`): the sixteen whole-circuit calibrations of the spec
check and the monitor configuration's three took 9 to 24 minutes each in that run.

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
