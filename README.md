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

RESULTS_TABLE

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
