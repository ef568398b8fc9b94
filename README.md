# nestedwindowmonitor

A UV/OV window supervisor for a 3.3 V rail, at transistor level on SKY130. A
single native NMOS, the window detector, conducts only while the rail lies
between its undervoltage (UV) and overvoltage (OV) trips, and a 1.8 V flag
reports a fault outside that window. The UV trip is trimmed once at start-up
to 2.90 V by a six-bit successive-approximation search, run by synthesisable
SystemVerilog logic that acts in ngspice through d_cosim. The OV trip is set
by a clamp referenced to a vref tap and is not trimmed.

```
vdd ──┬─[cal switch]─[Rtop]─ x ─[up segments]─ u ─[down segments]─ l ─[R_L]─ vss
      │                      │                 │                   │
      │   vref ─[ref switch]─┘          [follower] ── a ──┬── gate  │ source
      │                                        [clamp to VM]  [detector M1 ∥ M2]
      │                                                             │
[bias: beta multiplier] ── nbias, pbias ──▶ follower, detector    [L sink, mirror
      │                                                           of the detector]
      └─ out ─▶ [Schmitt] ─ in_window ─▶ [flag: rail sense, bias_ok, ready] ─▶ fault
                              └─ hyst = in_window or hold ─▶ M2, hysteresis segments
logic (uvov_ctrl.sv, d_cosim): clk, en, det ─▶ trim[5:0], cal, hold, ready ─▶ [level shifters]
```

## Results

The table below is the specification's rows as measured by the sign-off run
named under it. Every figure comes from the schematic with estimated wire
loads; no block is drawn yet, so no figure comes from an extracted layout.

RESULTS-TABLE

Rows not met yet are listed, each with its reason, in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
and only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice
with d_cosim and vlnggen, Verilator, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. Two commands set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make trip` | installs the packages, builds the logic and runs the trip bench at tt, printing the trips and the calibrated code |
| `make test` | installs the packages, runs the tests and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` is what CI runs: it installs the packages, prints
`signoff/pending` and then runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `gen_divider.py` types out the trimmed divider |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper, the Verilator bench and the Icarus reset test |
| `benches/` | ngspice decks of the sign-off benches and their shared drive |
| `tables/` | gm/ID, delay and resistor tables and their generator |
| `model/` | behavioural model of the UV trip against trim code |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design notes and review table |
| `tests/` | tests of the project's own code, planted faults and test cases |
