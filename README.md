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

The figures below come from `signoff sim` runs of the committed benches on this revision, made on
2026-12-23 while finishing it (one run a bench, at tt, ss_cold and ff_hot, folders under build/w/), and
from `signoff run signoff/si_memory.toml` for the drawn memory. si_memory is drawn (layout/si_memory.py)
and every bench that contains it simulates its extracted netlist; the other blocks are simulated as
schematics. Rows marked pending are listed in signoff/pending with their reason. The model rows come from
`signoff sim signoff/lansi.toml model --corner C --samples 8 -j 3` at each corner, made on 2026-12-24
after the doubler's gain was raised to 2.025 (doc/model.rst), and the rows of the other benches were made
before that change. The sign-off run that
`make check` makes repeats the same benches with the same seeds.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| hold_error: signal-dependent hold error, 0 to 8 uA | at most 30 nA | 16.8 | 28.5 | 16.1 | extracted si_memory | met |
| cft_reduction: feedthrough error at 4 uA against the reference switch held | at least 80 % | 89.3 | 86.4 | 90.4 | extracted si_memory | met |
| cft_reduction_mismatch: the same over 8 fixed-seed samples | at least 80 % | 43.9 to 92.7 | | | extracted si_memory | missed in 5 of 8 samples, pending |
| supply_ripple: held residue moved by 50 mV of supply square wave | at most 31 nA | 6577 | 7161 | 5979 | extracted si_memory | missed, pending |
| supply_ripple_100mv (stretch) | at most 31 nA | 8260 | 8412 | 7428 | extracted si_memory | missed, gates nothing |
| follower_pm: follower loop phase margin | at least 60 deg | 71.7 | 66.4 | 83.3 | extracted si_memory | met |
| doubler_pm: worst phase margin of the doubler's regulation loops | at least 60 deg | 67.3 | 72.0 | 67.0 | schematic | met |
| inl: sixteen currents against the best-fit line | at most 1.5 LSB | 0.88 | 0.74 | 1.01 | extracted si_memory | met |
| monotonic: code reversals among sixteen currents | 0 | 0 | 0 | 0 | extracted si_memory | met |
| convert_typ: worst code error, typical | at most 2 LSB | 1.8 | | | extracted si_memory | met |
| convert: worst code error, every corner | at most 4 LSB | 1.8 | 1.8 | 1.8 | extracted si_memory | met |
| power: both supplies converting at 500 kS/s | at most 250 uW | 169 | | | extracted si_memory | met |
| test_pin: test-pin current against the held current | at most 2 % | 0.47 | 0.18 | 1.40 | schematic | met |
| test_pin_mismatch: the same over 8 fixed-seed samples | at most 2 % | 0.39 to 20.9 | | | schematic | missed in 4 of 8 samples, pending |
| si_memory: DRC, LVS, extraction, hold_error on the cell | DRC clean, LVS match | pass | | | extracted si_memory | SIGNOFF PASS, 8463 um2 |
| dnl: DNL of the model, 8 fixed-seed samples | at most 0.75 LSB | 0.07 to 0.33 | 0.10 to 0.38 | 0.05 to 0.52 | model | met |
| missing_codes: the same samples | 0 | 0 | 0 | 0 | model | met |
| enob (stretch): full-scale sine with the .noise estimate | at least 6.5 | 5.23 | 5.14 | 5.31 | model | missed, gates nothing |
| model_agreement: model stage residue against the transistor stage | at most 0.25 LSB | 0.19 | | | model | met |
| logic_bench, reset_test | | | | | | not built, pending |
| flow_setup, flow_hold, flow_route | | | | | | not built, pending |

The runs: hold and cft at the three corners (`signoff sim signoff/lansi.toml hold` and `cft`, the
mismatch samples from `cft --corner tt`), ripple (`ripple --corner ss_cold` and `--corner tt,ff_hot`),
fvf, doubler and testpin in one run, and adc16 at the three corners. The sixteen test currents step by
8.1 LSB, so the best-fit INL samples only sixteen points of the transfer. `make crossings` results are in
doc/crossings.rst and the design review's findings with what covers each in doc/design_review.rst.

Every feedback loop has its stability shown by a loop-gain bench: fvf breaks the follower loop of the
memory in both phases at 0, 8 and 15 uA, and doubler breaks each of the doubler's two regulation loops
(input and output cascode) at 2, 8 and 14 uA; each prints the worst phase margin. The bias cell's
reference diode takes its cascode gate from a mirror of its own current; that loop reaches the reference
node only through the cascode's source, so its gain is far below one (a hand argument, with no loop-gain
bench). No block is self-biased: every standing current is mirrored from the IREF pin by the bias cell.

![si_memory layout](doc/img/si_memory.png)

The datasheet (doc/datasheet.rst) gives the operation, pins, timing and test mode.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make typ IIN=3.2u
make check
```

`make typ IIN=3.2u` builds the controller, makes the Python environment in .venv and converts one current
at the typical corner on the whole circuit, with si_memory extracted from its layout and the other blocks
as schematics, printing for example `IIN=3.2u code=51 (si_memory extracted, other blocks schematic)`. A value that is not a current, a negative one or an empty one is refused with a one-line message.
A value above 8 uA is converted and reported as clipped at full scale.
`make check` builds everything from source, runs the tests, prints the open items of signoff/pending and runs
`signoff run` on each configuration in signoff/. .ci/run installs the system packages and calls it.

| Target | What it does |
|---|---|
| `make typ IIN=...` | one conversion at typical, whole circuit with si_memory extracted |
| `make check` | build, tests, open items, sign-off |
| `make corners` | every transistor bench at tt, ss_cold and ff_hot |
| `make mc` | the memory and test-pin benches over eight fixed-seed mismatch samples |
| `make testmode` | what a tester reads from ITEST in test mode at 1, 4 and 7 uA at tt, ss_cold and ff_hot, with si_memory extracted, printed as a table at the end (nine runs, three at a time, about an hour) |
| `make core` | draws si_memory with the kit's PCells (layout/si_memory.py) into build/layout/si_memory.gds |
| `make lvs` | `signoff run signoff/si_memory.toml` (DRC, LVS, extraction, hold on the extracted cell), then hold, cft, ripple and fvf at tt on the extracted cell |
| `make crossings` | the shortest bench of each block at the range crossings of doc/crossings.rst, outside CI (about 20 runs) |
| `make logic` | the logic testbench and the reset test around the model with ideal parameters, then the OpenROAD flow of the controller in build/flow; fails on any failure, unknown output, negative slack or routing violation |
| `make model` | the model bench at tt, the model's transfer and linearity in doc/img/, and the worst difference between the model's codes and the adc16 codes of tests/cases/adc16_tt.dat |

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog, KLayout with its Python module, Python 3.11 with
venv, the IHP SG13G2 PDK under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and a
system Python that has the yaml module, and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a leaf cell, and the analog top lansi.spice |
| benches/ | ngspice decks, one a bench |
| rtl/ | the conversion controller |
| flow/ | the OpenROAD-flow-scripts set-up of the controller and flow/run.sh, which runs it and prints its figures |
| model/ | the real-number model of the analog part, its testbenches and the model bench's deck |
| lansi/ | Python measurement code used by the benches' post scripts and the model bench, and the `make typ` front end |
| tests/ | pytest tests, the logic testbench and reset test (tests/rtl/), tests/cases/ and tests/fixtures/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the model (doc/model.rst) and one note a design failure (doc/failures/) |
