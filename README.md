# Lilcap

Lilcap is a capacitive MEMS readout macro for a sensor-hub chip on IHP SG13G2. It turns the capacitance change of a
differential sensor (two 1 pF capacitors moving by +-dC) into a held differential voltage of 16 mV/fF, over +-80 fF.
One fully differential PMOS-input folded-cascode OTA is shared in time. In phase 2 it is a charge amplifier on
Cf = 1 pF, in phase 4 the same OTA is a gain stage with Cg/Cf = 4, and in phases 1 and 3 it is reset in unity gain,
so that its offset and flicker noise are sampled and cancelled (correlated double sampling). A 9-bit capacitor trim on
the inputs, found by a binary search in SystemVerilog logic driven by a StrongARM comparator, cancels a rest
imbalance of up to +-0.5 pF. Everything runs from 3.0 to 3.6 V over -40 to 85 C; the switches are driven from an
on-chip 3.1 V rail so that no hv device sees more than its rating.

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

Each figure names the run that made it. All are from the schematic (xschem leaf cells with estimated wire loads,
simulated in ngspice with the kit's models); nothing is from an extracted layout or from the model yet, since
neither exists. Rows that are not met, not built or not yet measured are on the pending list, signoff/pending,
and are marked pending here.

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| Gain, typical MIM | 15.52 to 16.48 mV/fF | 16.01 (tt), 16.01 (ss_cold_mim_typ), 16.00 (ff_hot_mim_typ); rest 0 and rest +500 fF with code 100 | gain |
| Gain under mismatch, 8 samples | 15.52 to 16.48 mV/fF | 16.003 to 16.020 | gain, tt |
| Nonlinearity, nine points over +-80 fF | at most 0.5 %FSO | 0.0008 (tt), 0.0013 (ss_cold), 0.0011 (ff_hot) | linearity |
| Residual offset after trim, rest -500, 0, +500 fF | at most 10 fF | 2.50 (tt), 0.14 (ss_cold), 2.27 (ff_hot) | trim |
| Residual offset under mismatch, 6 samples at +-500 fF | at most 10 fF | at most 2.70 | trim, tt |
| Main function, trim at +300 fF, then 0, +-80 fF | at most 12.4 fF | 0.045 (tt), 0.087 (ss_cold_mim_typ), 2.49 (ff_hot_mim_typ) | function |
| Supply current at 3.3 V | at most 160 uA | 105 uA | current, tt |
| Settling after power-up | at most 200 us | 79.5 us (tt, ss_cold, ff_hot) | powerup |
| OTA phase margin, phase 4 | at least 55 deg | 107.0 (tt), 102.9 (ss_cold), 109.3 (ff_hot) | stability |
| OTA phase margin, reset | at least 45 deg | 75.4 (tt), 75.4 (ss_cold), 74.9 (ff_hot) | stability |
| Common-mode loop margin | at least 45 deg | 67.9 (tt), 67.1 (ss_cold), 68.6 (ff_hot) | stability |
| Drive rail loop margin | at least 45 deg | 83.6 (tt), 85.3 (ff_hot); pending at ss_cold, where the rail is in dropout | stability |
| Largest voltage across an hv MOS (the project's own row) | at most 3.3 V | 3.54 V at ff_hot, pending | stress |
| Trim logic in ngspice, two searches | no failed check | 0 failed | cosim, tt |
| Dynamic range in 400 Hz | at least 70 dB | pending: the model is not built | |
| Model against transistors | at most 1% | pending: the model is not built | |
| Logic bench and flow | | pending: not built | |
| Phase margin on the extracted layout, area | | pending: the core is not drawn | |

The figures above come from the last whole run of `make check` (.ci/run in a fresh clone, every bench at every
corner of its row), on the schematic.

The table of every row at every corner, from the last whole run, is build/signoff/lilcap/spec/table.md after
`make check`.

## Use

Two commands on a fresh machine with the tools below. The first runs the main job, the whole circuit at the typical
corner: a trim by the logic at a rest difference of +300 fF, then 0, +80 and -80 fF, printed as a table (its bench,
function at tt, took 827 s and 1019 s inside the last two whole CI runs, with other benches on the other cores). The
second runs the tests: it builds everything, runs `signoff run` on each configuration in signoff/, prints the
pending list and runs the project's own tests; it is what CI runs (4984 s and 5025 s on 8 cores in the last two
whole runs).

```
make main
make check
```

One bench at one corner: `make sim BENCH=gain CORNER=ss_cold`. Every block bench at the four crossing corners,
outside CI (about 45 minutes): `make crossings`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. It judges the project's benches against the
locked rows of signoff/lilcap.limits.toml at every corner; only a last line of SIGNOFF PASS is signed off (SIGNOFF
OPEN means that all that failed is on the pending list). It also needs ngspice 45 with the kit's OSDI models,
xschem, Icarus Verilog 13 (for the logic in ngspice through d_cosim), the IHP SG13G2 kit in $PDK_ROOT, Python 3
with NumPy, and GNU make.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| spice/ | lilcap_core and lilcap_afe, hand SPICE above the leaves |
| rtl/ | lilcap_trim (search and code mux) and its d_cosim wrapper |
| benches/ | whole-circuit benches; benches/blocks/ the block benches; benches/lib/ shared sources and fixture |
| scripts/ | measurements that the benches' post steps run, and the main job |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| crossings/ | the crossing corners, a configuration that CI does not run |
| doc/ | datasheet, design review, failure log, crossing corners |
| tests/ | tests of the measurements, planted faults |

The macro's own documents are doc/datasheet.rst, doc/design_review.rst, doc/failures.rst and doc/crossings.rst.
