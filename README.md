# Filtamp

Filtamp is a capacitive tamper-sense hard macro for an IHP SG13G2 security
microcontroller. It converts an external 2 to 5 pF sense capacitor on one pin
into two counts by iterative delay-chain discharge, and the firmware computes
the capacitance from their ratio after a one-point production trim. It runs
from 1.08 to 1.32 V over -40 to 125 C on sg13_lv devices, with a 1.695 MHz
clock. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
             avdd                      vlow_in (0.75 V)
              |                           |
           [charge gate]            [vlow_filter 100k rhigh / 10p cmim]
              |                           | vlow
   dp --[ext gate]--+-- vs (sense rail)   +--[ref gate, copy]-- vr (ref rail)
   ci --[int gate]--+        |                                    |
   [cint_array]              [sense chain x4]              [ref chain x4]
     ^ code, idle at vlow     ^ launch  +--> [NAND arbiter, vlow] <--+ ^ launch
                                              | lost (captured)
   [filtamp_seq] <--------- [level shifter] <-+
     clk rst_n start code range_dbl -> done busy count_ext count_int
```

## Results

Every figure below comes from the schematic with estimated wiring (no layout
is drawn yet), from the `signoff run signoff/filtamp.toml` inside `.ci/run`
in a clean clone of commit 83e3a4a. That run took 38 minutes (2293 s) on
8 cores, over the 30-minute aim. No figure comes from the model, which is
not built yet. The worst figure over the corners and points of each row is
given, with where it occurs.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ, untrimmed reading of 5.0 pF | 4 to 6 pF | 5.30 pF | typ | met |
| function | 4 to 6 pF | 4.77 to 5.83 pF | slow, fast | met |
| counts_per_250ff | 4 or more | 4 counts | slow, 2.0, 3.5 and 5.0 pF | met, no margin |
| error_after_trim | within 250 fF | -68 fF (range -68 to +49) | fast, 1.32 V, 2.0 pF | met, stretch 125 fF met too |
| conversion_time, 5.0 pF | 220 us or less | 160.8 us | fast | met |
| conversion_time_cold_high (project) | 220 us or less | 188.0 us | slow, -40 C, 1.32 V | met |
| cold_start | 1 count or less | 0 counts | every corner, 2.0, 3.5 and 5.0 pF | met |
| supply_current | 0.25 uA or less | 0.142 uA | typ | met |
| standby_current | 500 nA or less | 82.7 nA | fast, 125 C | met, stretch 100 nA met too |
| rail_leakage (project) | 5 nA or less | 6.51 nA | fast, code 0, rail at 1.32 V | open |
| one_count_leakage (project) | 0.1 nA or less | 0.077 nA | typ, code 15, rail at 1.2 V | met |
| capture_margin (project) | 1 ns or more | 287 ns | slow | met |
| chain_k (project) | 16 to 29.8 counts/pF | 19.2 to 25.8 | slow, fast | met |
| model_agreement, trim_code, mismatch, logic and flow rows | | not built | | open |

The external count against the sensor capacitance, from the sensitivity
runs of the same sign-off run, is drawn in
[doc/plots/counts.png](doc/plots/counts.png) by `doc/plots/plot_counts.py`.

## Use

```
make convert            # one conversion at typical on 3.5 pF (CEXT=2..5, CODE=0..15)
make test               # unit tests, both Yosys readers, layout, signoff runs, open items
```

`make convert` prints both counts and the untrimmed reading,
C(code) x N_ext / N_int, with 0.3 pF of pad on the pin. With the stored trim
(`CODE=3 OFFSET=-0.02`, say) it also prints the trimmed reading. CEXT and
OFFSET are in pF, with or without the unit (`3.5`, `3.5p`), or in fF with
the unit (`3500f`, `-20f`). Every input is checked before the simulation
starts, and a capacitance outside 2 to 5 pF, an offset beyond 1 pF either
way, nan or inf is refused with an error. The run prints a line at each
phase of the conversion (about 4 CPU-minutes at typical) and keeps its
files in a new numbered folder under build/convert.

`make test` needs the project's sign-off tool `signoff`, which judges every
row of the specification over the corners. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, [signoff/pending](signoff/pending), which the test
prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: delay_chain, arbiter, pin_gates, filtamp_core, cint_array, vlow_filter, level_shift, filtamp_analog |
| rtl/ | the sequencer filtamp_seq.sv |
| layout/ | the klayout.db script that draws filtamp_core (`make layout` writes build/gds) |
| benches/ | ngspice testbenches and the d_cosim harness of the sequencer |
| py/filtamp/ | reading, trim search and the conversion runner |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, the sequencer testbench, planted faults |
| mk/ | make rules of the sequencer and the layout, and the crossings configuration |
| doc/ | datasheet, design review, design notes, crossings, plots, sign-off table |

The tools are those of the machine image: ngspice 45 with d_cosim, Icarus
Verilog 13, Yosys with read_slang, KLayout, Python 3 with pytest, and the
IHP SG13G2 PDK under `$PDK_ROOT`.
`.ci/run` checks for them and installs pytest.
