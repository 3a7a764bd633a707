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

The figures below come from single-bench runs (`signoff sim
signoff/filtamp.toml BENCH --corner C`, and `signoff/filtamp_core.toml`
for the core rows) of the design as committed with this table. Every
figure comes from the schematic with estimated wiring, except the core
rows, which come from the extracted drawn core. No figure comes from the
model, which is not built yet. ngspice stops with a NaN in Newton's
iterates at some points of the slow corner and elsewhere; each deck keeps
the step setting under which the points it runs in sign-off ran, and the
points that still stop are listed below and in signoff/pending (Filtamp
design notes, section 2.15).

The clean-clone run of `.ci/run` on commit aa1dff6 (the circuit and decks
of this table) took 44 minutes (2652 s) on 8 cores, over the 30-minute
aim. Its spec check of signoff/filtamp.toml ended OPEN with the figures of
this table, every miss on the open list, but the faults check failed: the
planted chain_load fault misses at typ and stops at slow and fast, so
sign-off finds no row that went from pass to fail. That fault is now on
the open list, and signoff/filtamp_core.toml was not reached in that run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ, untrimmed reading of 5.0 pF | 4 to 6 pF | 4.95 pF | typ, code 4 | met |
| function | 4 to 6 pF | 4.51 to 5.47 pF | slow, fast | met |
| counts_per_250ff | 4 or more | 4 counts | slow, 2.0, 3.5 and 5.0 pF | met |
| counts_per_250ff_supply (project) | 4 or more | not measured in sign-off: typ, 2.0 pF, 1.32 V stops (NaN); the other points 4 to 7 counts | 4 by rounding at ff, 125 C, 1.08 V | open |
| error_after_trim | within 250 fF | -85.5 fF | typ, 1.08 V | met, stretch 125 fF met too |
| conversion_time, 5.0 pF, code 4 | 220 us or less | 165.4 us | fast | met |
| conversion_time_cold_high (project) | 220 us or less | 193.7 us | slow, -40 C, 1.32 V | met |
| conversion_time_trimmed (project) | 220 us or less | 177.8 us | slow, 1.32 V | met |
| cold_start | 1 count or less | 0 counts | every corner and capacitance | met |
| supply_current | 0.25 uA or less | 0.105 uA | typ | met |
| standby_current | 500 nA or less | 84.9 nA | fast, 125 C | met, stretch 100 nA met too |
| rail_leakage (project) | 5 nA or less | 7.22 nA | fast, code 3, rail at 1.32 V | open |
| one_count_leakage (project) | 0.1 nA or less | 0.077 nA | typ, code 15 | met |
| capture_margin (project) | 1 ns or more | 284.3 ns | slow | met |
| chain_k (project) | 16.4 to 28.8 counts/pF | 16.47 to 21.50 | slow, fast | met; 14.03 at ff, 125 C, 1.08 V (crossing) |
| trim_separation (project) | 6 counts or more | 8 counts | typ | met |
| offset_sigma (project) | 15 mV or less | not measured | typ, 4 of 30 samples stop (NaN) | open |
| cint_group_mismatch (project) | within 20 fF, 3 sigma | -7.2 fF | typ | met |
| core_counts_per_250ff (extracted core) | 4 or more | 2 counts | typ and slow | open |
| model, mismatch, trim_code, logic_bench and flow rows | | not built | | open |

The trim picks code 3 at typ, 4 at fast and 2 at slow. The external count
against the sensor capacitance is drawn in
[doc/plots/counts.png](doc/plots/counts.png) by `doc/plots/plot_counts.py`,
from an earlier run. The drawn core is in
[doc/plots/layout.png](doc/plots/layout.png), drawn by
`doc/plots/plot_layout.py`, and the crossings in
[doc/crossings.rst](doc/crossings.rst).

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
