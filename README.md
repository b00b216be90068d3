# lansi

lansi is a 7-bit current-mode cyclic ADC hard macro on IHP SG13G2. It digitises the monitor-photodiode
current of an optical-link transceiver, 0 to 8 uA full scale, at 500 kS/s from a 1.2 V supply. One
conversion takes eight cycles of a 4 MHz clock. Its heart is a pair of switched-current memories whose
clock feedthrough is cancelled: a reference switch, identical to the sampling switch and driven on the same
phase, samples a reference voltage onto the gate of a flipped voltage follower, and the follower relays that
voltage to the memory transistor's source, so the injected charge cancels in the memory's gate-source
voltage.

```
             IREF                      CLK RST_N TEST TSTAGE
               |                              |
            +------+                   +--------------+
            | bias |                   |  lansi_ctrl  |---- CODE[6:0], VALID
            +------+                   +--------------+
               |                         |          ^
   IIN    +----------+   +-----------+   |  phases  | DIG_LO, DIG_HI
  --------| si_input |---| memory A  |<--+          |
          +----------+   | memory B  |-- HIN --+----------+     +-------------+
                         +-----------+         | doubler  |-----| comparators |
                               ^               +----------+     +-------------+
                               +------ RES --------+  |
                                                      +---- testmirror ---- ITEST
```

## Results

The figures below come from the sign-off run that .ci/run made in a clean clone of commit 343c8f2 on
2026-12-25 (`signoff run signoff/lansi.toml`, fixed seeds), and from `signoff run signoff/si_memory.toml`
for the drawn memory in the same run. .ci/run on commit d368531, which changes only documents, printed
the same figures in 1745 s of wall time and 160.3 CPU-minutes, and the run on 343c8f2 took 1880 s and
176.7 CPU-minutes, both over the budget of 150 (doc/ci_time.rst; the item is on signoff/pending). residue_settling is judged at ff_hot in
CI, and its tt and ss_cold figures come from `signoff sim signoff/lansi.toml settle --corner CORNER
--samples 0` on commit 4e975f0 on 2026-12-25, whose circuit is the same. Every bench that contains
si_memory simulates its netlist extracted from the layout (extracted), and the other blocks as
schematics. The doubler bench contains si_memory, which takes the residue, so its figure is marked
extracted too. Only testpin contains no si_memory (schematic), and the model rows use the model fitted
to transistor runs at the same corner and sample. A range is the least and the greatest of eight
fixed-seed mismatch samples. Rows marked pending are listed in signoff/pending with their reason, and the
datasheet (doc/datasheet.rst) gives the same table with the reasons for what is not met.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| convert_typ, convert: worst code error, sixteen currents | 2 LSB at tt, 4 LSB | 1.41 | 1.52 | 0.95 | extracted | met |
| inl: sixteen currents against the best-fit line | 1.5 LSB | 0.75 | 0.44 | 0.57 | extracted | met |
| monotonic: code reversals | 0 | 0 | 0 | 0 | extracted | met |
| power: both supplies at 500 kS/s, controller logic excluded | 250 uW at tt | 178 | 160 | 200 | extracted | met |
| dnl: eight mismatch samples | 0.75 LSB | 0.25 to 0.59 | 0.26 to 0.56 | 0.15 to 0.85 | model | missed in sample 1 at ff_hot, pending |
| dnl_typ (the project's own): the same without mismatch | 0.75 LSB at tt | 0.36 | | | model | met |
| missing_codes: eight mismatch samples | 0 | 0 | 0 | 0 | model | met |
| enob (stretch): full-scale sine, noise estimated from .noise | at least 6.5 | 5.26 | 5.41 | 5.34 | model | missed, gates nothing |
| model_agreement: stage residue from the pin, model against transistors | 0.25 LSB at tt | 0.08 | | | model, extracted | met |
| stage_misfit (the project's own): worst misfit of the stage fit, eight mismatch samples | 0.1 LSB | 0.005 to 0.021 | 0.004 to 0.030 | 0.030 to 0.057 | model | met |
| hold_error: signal-dependent hold error, 0 to 8 uA, end of the hold phase | 30 nA | 9.7 | 21.3 | 6.8 | extracted | met |
| hold_error_conversion (the project's own): the same for memory A in conversion, whole circuit | 30 nA | 14.1 | 24.8 | 10.6 | extracted | met |
| cft_reduction: feedthrough at 4 uA against the reference switch held | at least 80 % | 90.9 | 91.0 | 99.5 | extracted | met |
| cft_reduction_mismatch: the same, eight samples | at least 80 % at tt | 80.9 to 98.9 | | | extracted | met |
| residue_settling (the project's own): residue 115 ns after the join against its settled value, stepped 14 to 2 and 2 to 14 uA | 6.25 nA at ff_hot | 15.1 | 10.6 | 2.7 | extracted | met at ff_hot, where it is judged |
| supply_ripple: held residue moved by 50 mV of square wave | 31 nA | 6663 | 7301 | 6081 | extracted | missed, pending |
| supply_ripple_100mv (stretch) | 31 nA | 8105 | 8288 | 7259 | extracted | missed, gates nothing |
| follower_pm: follower loop phase margin | at least 60 deg | 69.2 | 64.8 | 80.1 | extracted | met |
| doubler_pm: worst phase margin of the doubler's loops | at least 60 deg | 67.6 | 70.2 | 67.6 | extracted | met |
| test_copy_pm (the project's own): the test mirror's copy regulator in test mode | at least 60 deg | 69.7 | 70.4 | 68.5 | extracted | met |
| test_pin: test-pin current against the held current, doubler and test mirror | 2 % | 0.53 | 0.27 | 1.06 | schematic | met |
| test_pin_mismatch: the same, eight samples | 2 % at tt | 1.28 to 18.6 | | | schematic | missed, pending |
| test_pin_circuit (the project's own): the same in a freeze at stage 1, whole circuit, against memory A's held current less J of the pin's sink, 1, 4 and 7 uA | 2 % | 0.56 | 0.77 | 0.19 | extracted | met |
| test_pin_input (the project's own): the same against memory A's held current less its sampled current less IIN | 2 % | 4.19 | 3.12 | 4.00 | extracted | missed at 1 uA, pending |
| logic_bench: failures of the logic testbench | 0 | 0 | | | model and RTL | met |
| reset_test: outputs unknown after reset | 0 | 0 | | | RTL | met |
| flow_setup, flow_hold: worst slack, slow and fast libraries | at least 0 ns | 3.84, 0.094 | | | OpenROAD flow | met |
| flow_route: routing violations | 0 | 0 | | | OpenROAD flow | met |
| si_memory: DRC, LVS, extraction, hold_error on the cell | DRC clean, LVS match | pass | | | extracted | SIGNOFF PASS, 8463 um2 |

`make testmode` results at the three corners are in the datasheet, with the read window and the droop.
The design review's findings and what covers each are in doc/design_review.rst, the range crossings in
doc/crossings.rst, and each design failure with its cause and fix in doc/failures/.

Every feedback loop has its stability shown by a loop-gain bench, and neither bench breaks its loop.
fvf drives the follower's input (the gate of M3) with a small-signal source on top of VREF, in both
phases at 0, 8 and 15 uA. doubler drives the reference gate of one of the doubler's two regulators
(input and output cascode) through 1 ohm while the other is held, at 2, 8 and 14 uA of held current,
with the residue taken by the memory or by the replica. Each bench takes the closed-loop response H
from that gate to the node that the loop holds (VS, or the cascode's source) and derives the loop gain
as T = H / (1 - H), which holds because the loop's error voltage is exactly the input of its amplifier
(for the follower, the gate-source voltage of M3). Each prints the worst phase margin.

The bias cell's reference diode takes its cascode gate from a mirror of its own current. That loop
reaches the reference node only through the cascode's source, so its gain is far below one (a hand
argument, with no loop-gain bench). No block is self-biased, because every standing current is mirrored
from the IREF pin by the bias cell.

![si_memory layout](doc/img/si_memory.png)

The datasheet (doc/datasheet.rst) is the reference manual: operation, pins, timing, test mode, the
controller, the model and the performance at every corner.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make typ IIN=3.2u
make check
```

`make typ IIN=3.2u` builds the controller, makes the Python environment in .venv and converts one current
at the typical corner on the whole circuit, with si_memory extracted from its layout and the other blocks
as schematics, printing for example `IIN=3.2u code=52 (si_memory extracted, other blocks schematic)` (the
line that it printed on 2026-12-25 on commit 343c8f2). The words in
parentheses name the blocks that have a layout key in signoff/lansi.toml, which the run simulates
extracted, and a configuration that cannot be read stops it before the simulation. A value that is not a
current, a negative one or an empty one is refused with a one-line message. A value above 8 uA is
converted and reported as clipped at full scale. `make check` builds everything from source, runs the
tests, prints the open items of signoff/pending and runs `signoff run` on each configuration in signoff/.
.ci/run installs the system packages and calls it.

| Target | What it does |
|---|---|
| `make typ IIN=...` | one conversion at typical, whole circuit with si_memory extracted |
| `make check` | build, tests, open items, sign-off |
| `make corners` | hold, cft, ripple, fvf, doubler, settle, testpin, testfreeze and adc16 at tt, ss_cold and ff_hot |
| `make mc` | the memory and test-pin benches over eight fixed-seed mismatch samples |
| `make testmode` | what a tester reads from ITEST in test mode at 1, 4 and 7 uA at tt, ss_cold and ff_hot, with si_memory extracted, printed as a table at the end (nine runs, three at a time, about an hour) |
| `make core` | draws si_memory with the kit's PCells (layout/si_memory.py) into build/layout/si_memory.gds |
| `make lvs` | `signoff run signoff/si_memory.toml` (DRC, LVS, extraction, hold on the extracted cell), then hold, cft, ripple and fvf at tt on the extracted cell |
| `make crossings` | the shortest bench of each block at the range crossings of doc/crossings.rst, outside CI (about 20 runs) |
| `make logic` | the logic testbench and the reset test around the model with ideal parameters, then the OpenROAD flow of the controller in build/flow; fails on any failure, unknown output, negative slack or routing violation |
| `make model` | the model bench at tt and, beside it, a fresh adc16 run at tt; the model's transfer and linearity in doc/img/, and the worst difference between the model's codes and the transistors' codes at the sixteen adc16 currents |

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog, KLayout with its Python module, Magic and netgen
(signoff extracts si_memory with Magic and matches it with netgen for LVS), Python 3.11 with venv, the
IHP SG13G2 PDK under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and a system
Python that has the yaml module, and `signoff`, the project's sign-off tool. `signoff run` ends with one
verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a leaf cell, and the analog top lansi.spice |
| benches/ | ngspice decks, one a bench |
| rtl/ | the conversion controller |
| flow/ | the OpenROAD-flow-scripts set-up of the controller and flow/run.sh, which runs it and prints its figures |
| model/ | the real-number model of the analog part, its testbenches and the model bench's deck |
| lansi/ | Python measurement code used by the benches' post scripts and the model bench, and the `make typ` front end |
| tests/ | pytest tests, the logic testbench and reset test (tests/rtl/), the ideal model parameters (tests/cases/) and the planted faults (tests/faults/) |
| layout/ | layout/si_memory.py, which draws si_memory with the kit's PCells |
| signoff/ | the sign-off configurations of the macro and of si_memory, their locked limits and the pending list |
| doc/ | the datasheet, the design review, the range crossings (doc/crossings.rst), the model (doc/model.rst), one note a design failure (doc/failures/) and the figures (doc/img/) |
