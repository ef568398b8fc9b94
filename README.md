# nestedwindowmonitor

A UV/OV window supervisor for a 3.3 V rail, at transistor level on SKY130. A
single native NMOS, the window detector, conducts only while the rail lies
between its undervoltage (UV) and overvoltage (OV) trips, and a 1.8 V flag
reports a fault outside that window. The UV trip is trimmed once at start-up
to 2.90 V by a seven-bit successive-approximation search, run by synthesisable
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
logic (uvov_ctrl.sv, d_cosim): clk, en, det, search_ok ─▶ trim[6:0], cal, hold, ready ─▶ [level shifters]
```

## Results

The table below gives every row of the specification, then the project's
own rows, with the worst figure of the sign-off run named under it and the
corner where it was found. The Source column says what was simulated.
Extracted core means the whole supervisor with the drawn core (divider,
follower, clamp and detector) extracted, capacitance only, and the bias,
flag and level shifters as schematics with estimated wire loads, so signoff
itself still calls these figures schematic ones. Model means the behavioural
model fitted from block simulations, and the logic rows come from the RTL
and the routed netlist. The two stretch rows print the flag delays against
100 ns and gate nothing. The model's span above the middle code is its trip
at code 0, where the transistors have no window at any of the three corners;
the transistors' own span is the span row of the project's table.

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| UV falling trip after calibration | at least 2.86, at most 2.94 | 2.8832 | V | ff_hot sample 7 | extracted core | met |
| OV rising trip, untrimmed | at least 3.45, at most 4.15 | 3.5209 | V | ss_cold sample 5 | extracted core | met |
| hysteresis at the UV trip | at least 60, at most 150 | 72.34 | mV | ss_cold sample 2 | extracted core | met |
| hysteresis at the OV trip | at least 60, at most 150 | 69.405 | mV | ss_cold sample 4 | extracted core | met |
| clock cycles from enable to calibration done | at most 40 | 25 | cycles | tt sample 1 | extracted core | met |
| fault flag after a step from 100 mV above to 100 mV below the UV trip | at most 250 | 174.5 | ns | ff_hot | extracted core | met |
| fault flag after a step from 100 mV below to 100 mV above the OV trip | at most 250 | 216.7 | ns | ss_cold | extracted core | met |
| stretch goal for the UV flag delay | at most 100 | 174.5 | ns | ff_hot | extracted core | stretch, missed |
| stretch goal for the OV flag delay | at most 100 | 216.7 | ns | ss_cold | extracted core | stretch, missed |
| rail current at 3.3 V after calibration | at most 60 | 46.244 | uA | tt | extracted core | met |
| wrong flag readings over a 0 to 5.5 V rail sweep, typical corner | at most 0 | 0 |  | tt | extracted core | met |
| wrong flag readings over a 0 to 5.5 V rail sweep | at most 0 | 0 |  | tt | extracted core | met |
| PTAT current 20 us after a 1 us rail ramp, over its settled value | at least 0.98, at most 1.02 | 1 |  | tt | extracted core | met |
| PTAT current 20 us after a 1 ms rail ramp, over its settled value | at least 0.98, at most 1.02 | 1 |  | tt | extracted core | met |
| model against transistors, UV falling trip at the middle trim code | at most 15 | 1.6084 | mV | ff_hot | model against extracted core | met |
| UV trip at the middle code less the trip at the highest code | at least 480 | 676.43 | mV | tt | model | met |
| UV trip at the lowest code less the trip at the middle code | at least 480 | 1419.6 | mV | tt | model | met |
| UV trip step between the two trim codes around the calibrated point | at most 18 | 17.132 | mV | ff_hot | model | met |
| self-checking logic bench around the analog model | at most 0 | 0 |  | tt | RTL, Verilator | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | RTL, Icarus | met |
| violations after detailed routing of the logic | at most 0 | 0 |  | tt | routed logic | met |
| on-chip variation derate applied in timing | at least 5 | 5 | % | tt | routed logic | met |
| worst setup slack at the slow corner | at least 0 | 598.68 | ns | tt | routed logic | met |
| worst hold slack at the slow corner | at least 0 | 0.6782 | ns | tt | routed logic | met |
| worst setup slack at the fast corner | at least 0 | 599.53 | ns | tt | routed logic | met |
| worst hold slack at the fast corner | at least 0 | 0.2068 | ns | tt | routed logic | met |
| checks made by the logic bench, at least one for every one of the 128 trim codes | at least 128 | 17529 |  | tt | RTL, Verilator | met |
| UV trip at the lowest code with a window less the trip at the middle code, on transistors | at least 480 | 570.14 | mV | ss_cold | extracted core | met |
| UV trip at the middle code less the trip at the highest code, on transistors | at least 480 | 671.84 | mV | tt | extracted core | met |
| clock cycles from enable to calibration done, UV search alone | at most 25 | 25 | cycles | tt sample 1 | extracted core | met |
| calibrated code with enable raised at a 3.0 to 5.5 V rail, against enable at 3.3 V | at most 1 | 0 | codes | tt vcal=3.0 | extracted core | met |
| wrong fault readings from ready on, with enable raised at a 3.0 to 5.5 V rail | at most 0 | 0 |  | tt vcal=3.0 | extracted core | met |
| fault edges in one 2 mV/us crossing of a trip, worst of the four crossings | at most 1 | 1 |  | tt | extracted core | met |
| worst PTAT current change through 200 mV, 10 ns rail steps at 2.9 and 3.8 V | at most 1 | 1.6049 | % | ff_hot | extracted core | missed, pending |
| calibrated code after a rail-off, against a cold start | at most 1 | 0 | codes | tt t_off=5u | extracted core | met |
| calibrated code after the rail falls to 0 V or 2.75 V during the search, against a cold start | at most 1 | 0 | codes | tt | extracted core | met |
| tap U error 2 us after the 63/64 trim step, in codes | at most 0.1 | 0.0047975 |  | ss_cold | extracted core | met |
| rising rail at which the low-rail guard releases the fault | at least 1, at most 2.75 | 2.626 | V | ff_hot vlogic=1.98 | schematic | met |
| falling rail at which the low-rail guard asserts the fault | at least 1, at most 2.75 | 2.5623 | V | ff_hot vlogic=1.98 | schematic | met |
| wrong fault or rail_ok readings at a 1.0 V rail | at most 0 | 0 |  | tt vlogic=1.62 | schematic | met |

Run: `time HOME=$(mktemp -d) CI=true bash .ci/run` (`make test`, the signoff runs of signoff/core.toml and signoff/uvov.toml) on a clean clone of commit 680a095, 2026-12-26, in 28 min 55 s on 8 cores shared with a crossings run, and 101.5 CPU-minutes (user plus system), with 142 tests passed. signoff/core.toml ended SIGNOFF PASS: the drawn core's own row, core_trip64, read 2.8903 to 3.0765 V (at least 2.45, at most 3.35) at tt, ss_cold and ff_hot, and its DRC, LVS (214 devices, 26 ports) and planted layout fault passed. In signoff/uvov.toml every row was judged as the table gives it, with faults 5 of 6: the bias step and the planted fault on its row are on `signoff/pending` with their reasons, beside the trim window's step at sf with high passives, the bias step at four crossings and the two missed stretch rows. That commit's pending list still held the span above code 64, which the run met and which the list no longer holds. Trip rows take ten fixed-seed mismatch samples at each of tt, ss_cold and ff_hot. The flag delays are read at fault's last rise.

The records of `make records` (`doc/records.rst`, run on commit d51785f) add
what CI is too short to make. The model's UV trip falls at every one of the
128 codes at tt, ss_cold and ff_hot and matches the extracted core within
2.0 mV at every checked code whose window is open. Over 30 mismatch samples
a corner the calibrated UV trip has a sigma of 4.8 to 5.8 mV and stays within
2.883 to 2.914 V, and at tt its mean is 2.9000 V with the present kX (run on
commit 82f4d1b). With the code kept from 27 C, the UV trip moves from 2.957 V
at -40 C to 2.825 V at 125 C and the OV trip from 3.678 to 3.956 V. The
detector's noise at the UV trip, estimated from .noise and referred to the
rail, is 819 uV rms, a factor of 12 below the least hysteresis for six
sigma. The records ran before the ladder moved by 9 codes, so their codes
read about 9 higher than those with the same trip now. `make crossings`
(`doc/crossings.rst`, commit 46135be) runs the trip at 27 points of process,
passives and temperature, where the search kept codes 22 to 111, at least 7
from either end of the 15 to 118 that it reaches, with every UV trip within
2.888 to 2.908 V.

Rows not met yet are listed, each with its reason, in `signoff/pending`.
The datasheet is `doc/datasheet.rst`, the design notes `doc/design_notes.rst`
and the review findings `doc/design_review.rst`.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
and only a run that ends in SIGNOFF PASS is signed off. It also needs ngspice
with d_cosim and vlnggen, Verilator, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. The commands below set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make trip` | installs the packages, builds the logic and runs the trip bench at tt, printing the trips and the calibrated code |
| `make test` | installs the packages, runs the tests and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core into `build/gds/uvov_core.gds`; `python layout/uvov_core.py --png doc/layout.png` also plots it |
| `make crossings` | runs the trip and room benches once at each crossing of the trim grid (every process with low, typical and high passives at 27 C, ss and ff at -40 and 125 C) and every bench at six crossings of process, temperature, rail, vccd and passives, outside CI, and writes `doc/crossings.rst` |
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
