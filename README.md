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
[bias: cascoded beta multiplier] ── nbias, pbias, ncas, pcas ──▶ follower, detector
      │                                                     [L sink, mirror of the detector]
      └─ out ─▶ [Schmitt] ─ in_window ─▶ [flag: rail guard, bias_ok, ready] ─▶ fault
                              ├─ hyst = in_window or hold ─▶ M2, hysteresis segments
                              └─ search_ok = rail guard and bias_ok ─▶ logic
logic (uvov_ctrl.sv, d_cosim): clk, en, det, search_ok ─▶ trim[5:0], cal, hold, ready ─▶ [level shifters]
```

## Results

The table below gives the specification's rows, followed by the project's
own rows, as measured by the sign-off run named under it. The core (divider,
follower, clamp and detector) is drawn and every bench that contains it
simulates it as extracted, capacitance only. The Core column says so for each
row. The bias, flag and level shifters stay schematics with estimated wire
loads, so signoff still calls those figures schematic ones. The model rows
compare the behavioural model with the extracted core at code 32, and the
logic rows come from the Verilator bench, the Icarus reset test and the
OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Core | Status |
|---|---|---|---|---|---|---|---|---|
| UV falling trip after calibration | at least 2.86, at most 2.94 | 2.877427 | V | ff_hot sample 1 | 2.8774 | 2.9038 | extracted | met |
| OV rising trip, untrimmed | at least 3.45, at most 4.15 | 3.540137 | V | ss_cold sample 10 | 3.5401 | 3.9959 | extracted | met |
| hysteresis at the UV trip | at least 60, at most 150 | 65.906 | mV | ss_cold sample 3 | 65.906 | 117.41 | extracted | met |
| hysteresis at the OV trip | at least 60, at most 150 | 66.33 | mV | ss_cold sample 2 | 66.33 | 121.33 | extracted | met |
| clock cycles from enable to calibration done | at most 40 | 37 | cycles | tt sample 1 | 37 | 37 | extracted | met |
| fault flag after a step from 100 mV above to 100 mV below the UV trip | at most 250 | 195.9 | ns | ss_cold | 166.4 | 195.9 | extracted | met |
| fault flag after a step from 100 mV below to 100 mV above the OV trip | at most 250 | 207.6 | ns | ss_cold | 164.3 | 207.6 | extracted | met |
| rail current at 3.3 V after calibration | at most 60 | 49.29011 | uA | tt | 49.29011 | 49.29011 | extracted | met |
| wrong flag readings over a 0 to 5.5 V rail sweep, typical corner | at most 0 | 0 |  | tt | 0 | 0 | extracted | met |
| wrong flag readings over a 0 to 5.5 V rail sweep | at most 0 | 0 |  | tt | 0 | 0 | extracted | met |
| PTAT current 20 us after a 1 us rail ramp, over its settled value | at least 0.98, at most 1.02 | 1 |  | ss_cold | 1 | 1 | extracted | met |
| PTAT current 20 us after a 1 ms rail ramp, over its settled value | at least 0.98, at most 1.02 | 1 |  | tt | 1 | 1 | extracted | met |
| model against transistors, UV falling trip at trim code 32 | at most 15 | 1.85406 | mV | ff_hot | 0.11926 | 1.8541 | extracted | met |
| UV trip at code 32 less the trip at code 63 | at least 480 | 483.345 | mV | tt | 483.345 | 483.345 | extracted | met |
| UV trip at code 0 less the trip at code 32 | at least 480 | 809.522 | mV | tt | 809.522 | 809.522 | extracted | met |
| UV trip step between the two trim codes around the calibrated point | at most 18 | 16.0029 | mV | ff_hot | 14.211 | 16.003 | extracted | met |
| self-checking logic bench around the analog model | at most 0 | 0 |  | tt | 0 | 0 | not in the bench | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | not in the bench | met |
| violations after detailed routing of the logic | at most 0 | 0 |  | tt | 0 | 0 | not in the bench | met |
| on-chip variation derate applied in timing | at least 5 | 5 | % | tt | 5 | 5 | not in the bench | met |
| worst setup slack at the slow corner | at least 0 | 597.8657 | ns | tt | 597.8657 | 597.8657 | not in the bench | met |
| worst hold slack at the slow corner | at least 0 | 0.693 | ns | tt | 0.693 | 0.693 | not in the bench | met |
| worst setup slack at the fast corner | at least 0 | 599.2281 | ns | tt | 599.2281 | 599.2281 | not in the bench | met |
| worst hold slack at the fast corner | at least 0 | 0.2128 | ns | tt | 0.2128 | 0.2128 | not in the bench | met |
| checks made by the logic bench, at least one for every trim code | at least 64 | 5467 |  | tt | 5467 | 5467 | not in the bench | met |
| worst PTAT current change through 200 mV, 10 ns rail steps at 2.9 and 3.8 V | at most 1 | 0.7517113 | % | ff_hot | 0.65854 | 0.75171 | extracted | met |
| calibrated code after a rail-off, against a cold start | at most 1 | 0 | codes | tt t_off=5u | 0 | 0 | extracted | met |
| calibrated code after the rail falls to 0 V or 2.75 V during the search, against a cold start | at most 1 | 0 | codes | tt | 0 | 0 | extracted | met |
| tap U error 2 us after the 31/32 trim step, in codes | at most 0.1 | 0.004380314 |  | ss_cold | 0.0032904 | 0.0043803 | extracted | met |
| rising rail at which the low-rail guard releases the fault | at least 1, at most 2.75 | 2.626001 | V | ff_hot vlogic=1.98 | 2.578 | 2.626 | not in the bench | met |
| falling rail at which the low-rail guard asserts the fault | at least 1, at most 2.75 | 2.56226 | V | ff_hot vlogic=1.98 | 2.522 | 2.5623 | not in the bench | met |
| wrong fault or rail_ok readings at a 1.0 V rail | at most 0 | 0 |  | tt vlogic=1.62 | 0 | 0 | not in the bench | met |

Run: `bash .ci/run` (`make test`, the signoff runs of signoff/core.toml and signoff/uvov.toml) on a clean clone of commit 10db0a2, 2026-12-25, both ending SIGNOFF PASS, in 25.5 minutes; a second such run on c49ba66 (25.1 minutes) gave every figure the same. The drawn core's own row, core_trip32, read 3.1425 to 3.3296 V (at least 2.45, at most 3.35) at tt, ss_cold and ff_hot, and its DRC, LVS and planted layout fault passed. The project's own open items, the records and the trim window, stay in `signoff/pending`, which signoff does not judge. Trip rows take ten fixed-seed mismatch samples at each of tt, ss_cold and ff_hot. The crossings in `doc/crossings.rst` were run on the drawn core (commit ce86ff6).

Rows not met yet are listed, each with its reason, in `signoff/pending`.
The datasheet is `doc/datasheet.rst`, the design notes `doc/design_notes.rst`
and the review findings `doc/design_review.rst`.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
and only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice
with d_cosim and vlnggen, Verilator, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. Two commands set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make trip` | installs the packages, builds the logic and runs the trip bench at tt, printing the trips and the calibrated code |
| `make test` | installs the packages, runs the tests and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core into `build/gds/uvov_core.gds`; `python layout/uvov_core.py --png doc/layout.png` also plots it |
| `make crossings` | runs each bench once at the six crossings of process, temperature, rail, vccd and passives, outside CI, and writes `doc/crossings.rst` |
| `make records` | runs the long sweeps outside CI (linearity, drift after trim, calibration spread, noise, rail current by branch, the loop and step waveforms), writes `doc/records.rst` and draws the datasheet's plots |

`bash .ci/run` is what CI runs: it installs the packages, prints
`signoff/pending` and then runs `make test`. The Python packages go into a
virtual environment under `build/venv`, which the Makefile puts first on
`PATH`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `gen_divider.py` types out the trimmed divider |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper, the Verilator bench and the Icarus reset test |
| `benches/` | ngspice decks of the sign-off benches and their shared drive; `crossings.toml` and `records.toml` with `records/` for the runs outside CI |
| `tables/` | gm/ID, delay and resistor tables and their generator |
| `model/` | behavioural model of the UV and OV trips against trim code, its block simulations and the records' command bench |
| `layout/` | the gdstk script that draws the core |
| `signoff/` | sign-off configurations (the supervisor in `uvov.toml`, the drawn core in `core.toml`), locked limits and the pending list |
| `doc/` | datasheet, design notes, review table, the crossings and long-sweep records and the plots |
| `scripts/` | package installer, the crossings and records runners and the plots |
| `tests/` | tests of the project's own code, planted faults and test cases |
