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

Every figure below comes from the sign-off run that `make check` makes (`signoff run signoff/lansi.toml`,
its report in build/signoff/lansi/), run by .ci/run in a clean clone of this repository on 2026-12-23. All
of them are simulations of the schematic, since no block is drawn yet. Rows marked pending are listed in
signoff/pending with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| hold_error: signal-dependent hold error, 0 to 8 uA | at most 30 nA | 10.8 | 26.6 | 6.5 | schematic | met, with the range at ss_cold short of 8 uA (pending hold_range); the specification asks for the extracted core, which is pending |
| cft_reduction: feedthrough error at 4 uA against the reference switch held | at least 80 % | 93.1 | 99.3 | 93.9 | schematic | met (extracted core pending) |
| supply_ripple: held residue moved by 50 mV of supply square wave | at most 31 nA | 1069 | 1972 | 1267 | schematic | missed, pending |
| supply_ripple_100mv (stretch) | at most 31 nA | 5766 | 6191 | 5009 | schematic | missed, gates nothing |
| follower_pm: follower loop phase margin | at least 60 deg | 87.0 | 83.0 | 88.5 | schematic | met |
| inl: sixteen currents against the best-fit line | at most 1.5 LSB | 0.61 | 0.00 | 0.66 | schematic | met |
| monotonic: code reversals among sixteen currents | 0 | 0 | 0 | 0 | schematic | met |
| convert_typ: worst code error, typical | at most 2 LSB | 0.8 | | | schematic | met |
| convert: worst code error, every corner | at most 4 LSB | 0.8 | 1.8 | 0.8 | schematic | met |
| power: both supplies converting at 500 kS/s | at most 250 uW | 168 | | | schematic | met |
| test_pin: test-pin current against the held current | at most 2 % | 0.47 | 0.18 | 1.40 | schematic | met |
| dnl, missing_codes, enob (stretch), model_agreement | | | | | model | not built, pending |
| logic_bench, reset_test | | | | | | not built, pending |
| flow_setup, flow_hold, flow_route | | | | | | not built, pending |

The sixteen test currents step by 8.1 LSB, so the best-fit INL samples only sixteen points of the transfer.
The ss_cold codes happen to lie on one straight line, which gives an INL near zero there.
The datasheet (doc/datasheet.rst) gives the operation, pins, timing and test mode.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make typ IIN=3.2u
make check
```

`make typ IIN=3.2u` builds the controller, makes the Python environment in .venv and converts one current
at the typical corner on the whole circuit as schematic, printing for example `IIN=3.2u code=51
schematic`. A value that is not a current, a negative one or an empty one is refused with a one-line message.
A value above 8 uA is converted and reported as clipped at full scale.
`make check` builds everything from source, runs the tests, prints the open items of signoff/pending and runs
`signoff run` on each configuration in signoff/. .ci/run installs the system packages and calls it.

| Target | What it does |
|---|---|
| `make typ IIN=...` | one conversion at typical, whole circuit as schematic |
| `make check` | build, tests, open items, sign-off |
| `make corners` | every transistor bench at tt, ss_cold and ff_hot |
| `make mc` | the memory and test-pin benches over eight fixed-seed mismatch samples |
| `make testmode` | what a tester reads from ITEST in test mode at 1, 4 and 7 uA (about 17 minutes) |
| `make core`, `make lvs`, `make model`, `make logic` | not built yet, so each stops with a message |

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog, Python 3.11 with venv, the IHP SG13G2 PDK under
PDK_ROOT, and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a leaf cell, and the analog top lansi.spice |
| benches/ | ngspice decks, one a bench |
| rtl/ | the conversion controller |
| lansi/ | Python measurement code used by the benches' post scripts, and the `make typ` front end |
| tests/ | pytest tests, the controller testbench, tests/cases/ and tests/fixtures/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review and one note a design failure (doc/failures/) |
