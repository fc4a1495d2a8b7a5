# Lilcap

Lilcap is a capacitive MEMS readout macro for a sensor-hub chip on IHP SG13G2. It turns the capacitance change of a
differential sensor (two 1 pF capacitors moving by +-dC) into a held differential voltage of 16 mV/fF, over +-80 fF.
One fully differential PMOS-input folded-cascode OTA is shared in time. In phase 2 it is a charge amplifier on
Cf = 1 pF, in phase 4 the same OTA is a gain stage with Cg/Cf = 4, and in phases 1 and 3 it is reset in unity gain,
so that its offset and flicker noise are sampled and cancelled (correlated double sampling). A 9-bit capacitor trim on
the inputs, found by a binary search in SystemVerilog logic driven by a StrongARM comparator, cancels a rest
imbalance of up to +-0.5 pF. Everything runs from 3.0 to 3.6 V over -40 to 85 C. The switches are driven from an
on-chip 2.8 V rail, and clamps hold the amplifier's outputs between about 0.4 V and 3.0 V, so that no gate oxide sees
more than its 3.3 V rating, even while the outputs saturate in the first samples of a search. The core (amplifier,
common-mode feedback, Cf and Cg in common centroid, and the switches that touch them) is drawn by a KLayout script
and simulated as extracted.

```
 sensor                lilcap_afe
 EXC --+-- C+ --INP--+- trim array P --+                       +-- OUTP -- 2 pF filter input
       |             +-- S_in ---------+-- Cf, S_rst --+        |
       |                               |   Cg, S_cgo/cgi +- OTA + CMFB
       +-- C- --INN--+- trim array N --+                 |        |
                     +-- S_in -------------------------- +        +-- OUTN -- 2 pF
 PH1..PH4, TRIM, CODE[8:0] -- level shifters (VDRV) -- switches, EXC driver, trim arrays
 IBIAS 10 uA -- bias (mirrors, VCM)      VEXC -- drive rail VDRV      OUTP/OUTN -- comparator -- COMP
                                                                  lilcap_trim (SystemVerilog) <-- COMP
```

## Results

Each figure comes from the last whole run of `make check` (.ci/run in a fresh clone of main with an empty HOME, at
commit 5a554a7; the run before it, at da68989, gave the same figures), every bench at every corner of its row.
The whole-circuit benches simulate the extracted core (capacitance only) with the other blocks on the schematic;
signoff's table still labels them "on the schematic", since those blocks are. Their sensor is two capacitors whose charge follows v(EXC) - v(INP or INN) at every instant,
so the summing nodes' common mode acts on it as on a MEMS die; with it the gain at the MIM extremes moved from 14.69
and 17.95 to 14.90 and 17.67 mV/fF, the residual after trim at ss_cold and ff_hot from 0.17 and 2.31 to 0.90 and
0.46 fF, and the function at ff_hot_mim_typ from 0.80 to 3.24 fF, where rest +300 fF now sits on the step between
codes 59 and 60. The model's rows come from the model bench, which builds the model from block simulations at the
corner and runs the whole circuit on transistors beside it. The datasheet, doc/datasheet.rst, gives every row at
every corner (doc/rows.rst, generated from that run). Rows that are not met are on the pending list, signoff/pending.

| Row of the specification | Limit | Figure | Bench |
|---|---|---|---|
| Gain, typical MIM | 15.52 to 16.48 mV/fF | 16.16 (tt), 16.16 (ss_cold_mim_typ), 16.15 (ff_hot_mim_typ), at rest 0 and at rest +500 fF with its code | gain |
| Gain under mismatch, 8 samples | 15.52 to 16.48 mV/fF | 16.144 to 16.177 | gain, tt |
| Gain at the MIM extremes, reported | none | 14.90 (ss_cold) to 17.67 (ff_hot); 14.90 to 17.68 in the model | gain; model |
| Nonlinearity, nine points over +-80 fF | at most 0.5 %FSO | 0.0012 (tt), 0.0014 (ss_cold), 0.0016 (ff_hot); 0.0021 at worst over 161 points (model records) | linearity |
| Residual offset after trim, rest -500, 0, +500 fF | at most 10 fF | at most 2.49 (tt), 0.90 (ss_cold), 0.46 (ff_hot) | trim |
| Residual offset under mismatch, 6 samples at +-500 fF | at most 10 fF | at most 2.68 | trim, tt |
| Main function, trim at +300 fF, then 0, +-80 fF | at most 12.4 fF | 0.81 (tt), 0.85 (ss_cold_mim_typ), 3.24 (ff_hot_mim_typ) | function |
| Supply current at 3.3 V | at most 160 uA | 105.7 uA | current, tt |
| Settling after power-up | at most 200 us | 79.5 us (tt, ss_cold, ff_hot) | powerup |
| Settling after the end of a 100 us supply ramp (the project's row) | at most 200 us | 59.5 us (tt, ss_cold, ff_hot); 19.5 us after a 1 ms ramp (make ramps) | powerup_ramp |
| Main function with 100 ns edges on every logic input (the project's row) | at most 12.4 fF | 0.81 (tt) | function |
| OTA phase margin, phase 4, extracted core | at least 55 deg | 121.5 (tt), 113.2 (ss_cold), 123.9 (ff_hot) | stability; core_stability |
| OTA phase margin, reset | at least 45 deg | 78.8 (tt), 79.0 (ss_cold), 78.4 (ff_hot) | stability |
| Common-mode loop margin, phases 4 and 3 | at least 45 deg | 76.3 (tt), 75.7 (ss_cold), 76.8 (ff_hot) | stability |
| Drive rail loop margin | at least 45 deg | 83.9 (tt), 81.3 (ss_cold), 85.9 (ff_hot) | stability |
| Phase-4 margin from the closed loop less the double injection's (the project's row) | -1 to 1 deg | 0.11 (tt), 0.07 (ss_cold), 0.13 (ff_hot) | stability |
| Dynamic range in 400 Hz, an estimate from .noise per phase with kT/C | at least 70 dB (76 stretch) | 74.9 dB (tt); 162 uV rms differential in 400 Hz | model |
| Model gain against the transistors | at most 1% | 0.011 (tt), 0.009 (ss_cold), 0.020 (ff_hot) % | model |
| Logic bench around the model, failed and made checks | 0 failed, at least 1000 made | 0 failed of 232,332 | logic |
| Reset test in Icarus, unknown output bits | 0 | 0 | logic |
| Trim logic after routing, slow and fast corners, 5% derate | no violation, slacks at least 0 | 0 violations, setup 2.63 ns, hold 0.11 ns | flow |
| Largest gate-oxide voltage of an hv MOS (the project's row) | at most 3.3 V | 2.96 (tt), 2.97 (ss_cold), 3.10 (ff_hot) | stress |
| Largest junction forward bias once the supplies settle (the project's row) | at most 0.3 V | 0.20 (tt), 0.20 (ss_cold), 0.26 (ff_hot) | stress |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of an hv MOS (the project's row) | at most 3.3 V | 3.59 V at ff_hot, pending, out of reach after three attempts (doc/attempts) | stress |
| Couplings of each half, 2 C(S-OUT) + C(S-A) + C(A-OUT) (the project's row) | at most 6 fF | 4.01 (P), 3.82 (N) | couplings, extracted |
| Core area, reported | none | 35,287 um2 (bounding box); the macro about 0.11 mm2, an estimate | lilcap_core; scripts/area.py |
| Trim logic in ngspice, two searches | no failed check | 0 failed | cosim, tt |
| Benches' sensor alone, capacitance from its charge against 1 pF +- (rest/2 + dC) (the project's row) | at most 0.1 % | 0.000 % | sensor, tt |
| DRC, LVS and the planted faults | | 0 errors, match; the four faults caught (two circuit, one layout, one logic) | both configurations |

The core's own phase-margin row (kind analog) is open on the pending list until the other blocks of its bench are
drawn: signoff judges it on extracted netlists only, and the core's bias, drive rail, comparator and switch loads stay
on the schematic. Its figure, the same bench as the stability row, is met at every corner. The device-voltage row
is recorded as out of reach with its three attempts and stays pending with its best figure.

The table of every row at every corner is build/signoff/lilcap/spec/table.md after `make check`. The CPU seconds of
every bench at every corner of that run are in doc/cpu_time.rst (generated by scripts/cpu_table.py).

## Use

Two commands on a fresh machine with the tools below. The first runs the main job, the whole circuit at the typical
corner: a trim by the logic at a rest difference of +300 fF, then 0, +80 and -80 fF, printed as a table (its bench,
function at tt, took 174 CPU seconds in the last whole run). The second runs the tests: it builds everything,
draws the core, runs `signoff run` on each configuration in signoff/, prints the pending list, draws the model's
records and the phase-4 loop plot from the run and runs the project's own tests; it is what CI runs. The last whole
run took 1302 s on 8 cores, with 125 CPU minutes of simulation (the one before it 1346 s); on a 2-core machine that
is about 75 minutes, an estimate from those CPU seconds, not a run.

```
make main
make check
```

One bench at one corner: `make sim BENCH=gain CORNER=ss_cold`. Every block bench at the four crossing corners,
outside CI (about 45 minutes): `make crossings`. The model's long records (161-point linearity, the trim transfer
over all 512 codes and the gain against dC at five corners) and the datasheet's plots of them, outside CI (about
8 minutes): `make records`. Start-up from a 1 ms supply ramp at tt, ss_cold and ff_hot, outside CI (20 to 25 CPU
minutes a corner, 46 minutes with `make -j2 ramps`): `make ramps`, which writes build/ramps/results.txt; its last
results are in doc/ramps.rst. The logic's bench alone: `make logic-bench`; its flow alone: `make flow`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. It judges the project's benches against the
locked rows of signoff/lilcap.limits.toml at every corner; only a last line of SIGNOFF PASS is signed off (SIGNOFF
OPEN means that all that failed is on the pending list). It also needs ngspice 45 with the kit's OSDI models,
xschem, Icarus Verilog 13 (for the logic in ngspice through d_cosim), KLayout 0.30 (it draws the core and runs the
kit's DRC deck), Magic and Netgen (for signoff's extraction and LVS), the IHP SG13G2 kit in $PDK_ROOT,
OpenROAD-flow-scripts in $FLOW_HOME with Yosys and OpenROAD (for the trim logic's flow), Python 3 with NumPy,
SciPy and Matplotlib (the model and its plots), and GNU make. .ci/run installs what Debian's packages and PyPI
provide and stops with a message for the rest.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| spice/ | lilcap_core and lilcap_afe, hand SPICE above the leaves |
| layout/ | the script that draws lilcap_core (build/gds/lilcap_core.gds, never committed) and the one that draws its picture |
| model/ | the behavioural model: charge equations of the four phases, its parameters from block simulations at the corner, noise, the model bench, the comparator table of the logic bench, the records and their plots |
| rtl/ | lilcap_trim (search and code mux) and its d_cosim wrapper |
| flow/ | configuration, constraints and hooks of the kit's OpenROAD flow for lilcap_trim, and its timing script |
| benches/ | whole-circuit benches; benches/blocks/ the block benches and the sensor's; benches/model/ the model's block runs; benches/logic/ the logic's bench and reset test; benches/lib/ shared sources, sensor, supply ramps and fixture |
| scripts/ | measurements that the benches' post steps and command benches run, the deck helpers they share, the logic bench and the flow, the main job, the loop plot, the CPU table, the datasheet's row table and the area estimate |
| signoff/ | the configurations (lilcap, and lilcap_core for the drawn core), the locked limits (unchanged copies) and the pending list |
| crossings/ | the crossing corners, a configuration that CI does not run |
| doc/ | datasheet and its generated row table, model records, design review, failure log, records of the attempts at a missed row (doc/attempts), slow supply ramps, crossing corners, CPU time, plots |
| tests/ | tests of the measurements and the model, planted faults, test inputs in tests/cases/ |

The macro's own documents are doc/datasheet.rst, doc/design_review.rst, doc/failures.rst, doc/crossings.rst and
doc/cpu_time.rst. doc/lilcap_core.png is drawn by KLayout from the script's GDS (`make plot`).
