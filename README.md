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

Every figure below comes from the schematic netlists (no layout is drawn yet) in
run R3, the whole `.ci/run` in a clean clone started on 2026-12-22 at 23:50 UTC.
The monitor's 30 mismatch samples are at tt. Limits are the
specification's, and rows marked open are listed with their reasons in
`signoff/pending`.

| Row                  | Limit          | tt     | ss     | ff     | sf     | fs     | State |
|----------------------|----------------|--------|--------|--------|--------|--------|-------|
| function_typical     | works = 1      | 1      |        |        |        |        | met   |
| function             | works = 1      | 1      | 1      | 1      | 1      | 0      | open  |
| residual_error (%)   | at most 0.5    | 0.102  | 0.003  | 0.124  | 0.154  | 0.304  | met   |
| calibration_cycles   | at most 40     | 33     | 33     | 33     | 33     | 35     | met   |
| power (uW)           | at most 400    | 304    |        |        |        |        | met   |
| balance_nominal (%)  | at most 0.35   | 0.084  | 0.051  | 0.098  | 0.257  | 0.206  | met   |
| balance_error (%)    | at most 0.35   | 1.33 (worst of 30) |  |  |  |        | open  |
| corrector_low (%)    | at most 44     | 40.0   | 43.6   | 39.1   | 32.1   | 45.3   | open  |
| corrector_high (%)   | at least 56    | 56.8   | 56.4   | 56.0   | 56.6   | 56.8   | met   |
| corrector_step (%)   | at most 0.25   | 8.09   | 2.11   | 2.97   | 4.69   | 2.68   | open  |
| supply_shift (%)     | at most 0.25   | 0.038  | 0.490  |        |        |        | open  |
| startup (ns)         | at most 1000   | 126    | 152    | 117    | 140    | 129    | met   |
| enable_function      | works = 1      | 1      | 1      | 1      | 1      | 0      | open  |
| enable_residual (%)  | at most 0.5    | 0.100  | 0.002  | 0.063  | 0.149  | 0.322  | met   |
| logic_bench          | 0 failures     | 0      |        |        |        |        | met   |
| logic_reset          | 0 unknowns     | 0      |        |        |        |        | met   |

The top bench's other figures from the same run are given in the following
table. The capture margin is the time that WIN_H and WIN_L stay valid after a
slow edge, less 1 ns for the calibrator's clock insertion and hold. The firing
margin is the share of the slow period left after the later chain fires.

| Figure (top bench)      | tt     | ss     | ff     | sf     | fs     |
|-------------------------|--------|--------|--------|--------|--------|
| final_code              | 79     | 79     | 91     | 120    | 58     |
| fast_mhz                | 249.9  | 193.3  | 229.0  | 263.7  | 237.8  |
| slow_mhz                | 20.12  | 15.76  | 21.03  | 20.53  | 21.75  |
| capture_margin_ns       | 3.63   | 5.23   | 3.60   | 3.59   | 4.35   |
| fire_margin_pct         | 15.0   | 23.0   | 4.8    | 20.5   | -100   |
| edge_ps                 | 48.7   | 63.7   | 44.0   | 62.7   | 58.8   |

The balance bench runs one transient of eight slow cycles, whose start phases are
spread over one fast period, and takes each flip point from the chains' measured
lead, which is (2D - 1) times the window. The arbiter's decision is checked
against the sign of every lead over 10 ps. A bisection of the input duty in each
phase was not run, because it took about 6 CPU minutes a sample. The corrector
bench loads the corrector with the sampler and three kit inverters in place of
the monitor, whose 213 devices took the 256-code sweep far past its time budget.

The model, the decimator, the calibrator's OpenROAD flow, the monitor's layout
and the min-entropy stretch row are not built yet. Each stands in
`signoff/pending`.

## 5 Build and test

The project needs the machine's tools where they lie: `signoff` (the project's
sign-off command), ngspice 45 with its Icarus bridge, xschem, Icarus Verilog and
the SKY130 PDK under `$PDK_ROOT`. Python packages are listed in
`requirements.txt`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off, so the project is not signed off while `signoff/pending` holds a row.

| Command     | What it does                                                          |
|-------------|-----------------------------------------------------------------------|
| `make`      | netlists the cells, builds the logic and runs the whole-circuit calibration at tt, printing its figures |
| `make test` | runs the Python tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the packages, builds everything from source and calls
`make test`. Run R3 took 31.0 minutes (1862 s) on this
machine's 8 cores, with 168 CPU minutes in all. The longest single run is the ripple bench at
ss (about 25 minutes). On a 2-core machine the same CPU time would take about 80
minutes, which has not been measured.

## 6 Files

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| `cells/`    | leaf cells as xschem schematics                                |
| `spice/`    | the monitor and the analog top as SPICE subcircuits            |
| `rtl/`      | the calibrator and its d_cosim wrapper                         |
| `benches/`  | ngspice benches and the bench sequencer                        |
| `scripts/`  | measurement scripts of the top and ripple benches              |
| `tests/`    | Python tests, the calibrator's Icarus bench, planted faults    |
| `signoff/`  | sign-off configuration, locked limits and open items          |
| `doc/`      | design review findings and design notes                        |
