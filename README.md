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

The figures below come from the clean-clone run of `.ci/run` on commit
5914c29, whose sign-off tables and values are kept, as `make results` writes
them, in [doc/results/filtamp.md](doc/results/filtamp.md) and
[doc/results/filtamp_core.md](doc/results/filtamp_core.md), with the values
beside them. Every macro and core figure comes from the extracted drawn
core, with the V_low filter, the C_int array and the level shifter as
schematics. The model rows come from the real-number model, whose
parameters the block benches of that run wrote at each corner. The
reading uses C_c 0.11 pF.

That run was green. It took 92.0 minutes (5523 s wall, 699.2
CPU-minutes) on 8 cores, against 195.4 minutes for the run of 96d3ed5
before the benches shared their decks (design notes, section 2.23), and
three times the 30-minute aim. signoff/filtamp_core.toml and
signoff/filtamp.toml both ended SIGNOFF PASS: 31 of 31 spec items of the
macro passed, and the five planted faults (four of the macro, one of the
layout) were caught. Every row that both runs hold read the same figures
as in the run of 96d3ed5, whose decks were the same; the project row
counts_per_250ff_supply is now read from the accuracy bench, and the
stretch row at code 4 is a record. The items still open are the project's own,
in [signoff/pending](signoff/pending). The `make convert` of that run read
96 and 95 counts (3.537 pF) in 520 s of CPU, against an aim of 100 s.

The process table, read every 15 s through that run, gave this CPU time of
ngspice by bench (a run shorter than 15 s can be missed): accuracy 211 min
(26 conversions), coldstart 128 min (nine runs, at most 18.4 min), mismatch
92 min (30 samples), sensitivity 76 min (nine runs, at most 12.3 min),
filtamp_core's core bench 58 min (nine runs), model 37 min, top 31 min
(three runs, at most 11.2 min), standby 12 min, offset 11 min, chain 4 min,
arbiter 3 min, the chain_load fault 4 min and `make convert` 9 min. The trim
bench ran no ngspice of its own: every deck it needs was run by the
accuracy and model benches.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ, untrimmed reading of 5.0 pF | 4 to 6 pF | 4.935 pF | typ, code 4 | met |
| function | 4 to 6 pF | 4.520 to 5.470 pF | slow, fast | met |
| counts_per_250ff | 4 or more | 5 counts | slow, 2.0 pF | met |
| counts_per_250ff_supply (project), mean from 2.0 to 5.0 pF | 4 or more | 4.833 counts | fast, 1.08 V | met |
| error_after_trim | within 250 fF | -40.7 to +43.6 fF | typ 1.08 V 3.5 pF, slow 1.08 V 3.5 pF | met, stretch 125 fF met too |
| mismatch_error_2p0, 3 sigma over 30 samples | within 250 fF | -56.9 to +60.4 fF | typ, model | met |
| mismatch_error_5p0, 3 sigma over 30 samples | within 250 fF | -85.7 to +65.7 fF | typ, model | met |
| conversion_time, 5.0 pF, code 4 | 220 us or less | 207.3 us | fast | met |
| conversion_time_cold_high (project), trimmed code, -40 C, 1.32 V | 220 us or less | 207.89 us (code 2) | slow | met |
| conversion_time_trimmed (project) | 220 us or less | 207.89 us | slow, 1.32 V | met |
| cold_start | 1 count or less | 1 count | fast, 2.0 pF | met |
| supply_current | 0.25 uA or less | 0.2387 uA | typ | met |
| standby_current | 500 nA or less | 86.9 nA | fast, 125 C | met, stretch 100 nA met too |
| model_agreement, model against transistors at 2.0, 3.5 and 5.0 pF, at the trimmed code | 2 counts or less | 2 counts | fast (1 at typ and slow) | met |
| trim_code, model's trim code against the transistors' | 0 | 0 (code 3 both) | typ | met |
| logic_bench, logic_reset, sequence_checks | 0 | 0 | | met |
| flow_setup_slack, flow_hold_slack | 0 ns or more | 469.8 ns, 0.101 ns | slow and fast Liberty, 5 % derate | met |
| flow_violations | 0 | 0 | routed | met |
| logic_current (reported) | none | 5.62 uA | typ Liberty, estimate | reported |
| rail_leakage (project) | 5 nA or less | 3.94 nA | fast, code 0, rail at 1.32 V | met |
| one_count_leakage (project) | 0.1 nA or less | 0.077 nA | typ, code 15 | met |
| capture_margin (project) | 1 ns or more | 288.4 ns | slow | met |
| capture_setup (project) | 1 ns or more | 1.81 ns | fast | met |
| arbiter_decisions, arbiter_half_step (project) | 0 races | 0 races | every corner | met |
| chain_k (project) | 16.4 to 28.8 counts/pF | 19.98 to 26.89 | slow, fast | met |
| trim_separation (project) | 6 counts or more | 10 counts | typ | met |
| offset_sigma (project) | 15 mV or less | 11.69 mV over 30 samples | typ | met |
| cint_group_mismatch (project) | within 20 fF, 3 sigma | -7.20 fF | typ | met |
| core_counts_per_250ff (filtamp_core) | 4 or more | 5 counts | slow, 2.0 pF | met; DRC, LVS and pex pass, area 5545 um2 |

By the model, after the trim of each process, the error over 2 to 5 pF in
50 fF steps lies within -52.3 to +65.9 fF at every corner and both supply
ends, and a pin leakage resistor of 1 GOhm or more keeps every error
within 250 fF (datasheet, sections 6 and 7; doc/records).

The trim picks code 3 at typ, 4 at fast and 2 at slow, with 10 counts of
separation at typ. The external count against the sensor
capacitance, model and transistors, is in
[doc/plots/counts.png](doc/plots/counts.png), drawn by
`doc/plots/plot_records.py` from the model bench of that run. The drawn core is in [doc/plots/layout.png](doc/plots/layout.png),
drawn by `doc/plots/plot_layout.py`. The crossings in
[doc/crossings.rst](doc/crossings.rst) come from one run of `make
crossings` on the extracted core (commit 46eb429); one row misses there,
one_count_leakage at ff, 125 C, 1.08 V (0.259 nA).

## Use

```
make convert            # one conversion at typical on 3.5 pF (CEXT=2..5p, CODE=0..15)
make test               # unit tests, both Yosys readers, layout, signoff runs, open items
```

Both commands build what they need. `make convert` draws the core, extracts
it with `signoff extract signoff/filtamp_core.toml filtamp_core` and runs one
conversion of the whole macro at typical through the conversion deck of the
sign-off top bench, with the extracted core and the V_low filter, the C_int
array and the level shifter as schematics, so its counts are those of the
macro benches. It prints both counts and the untrimmed reading,
C(code) x N_ext / N_int, with 0.3 pF of pad on the pin. With the stored trim
(`CODE=3 OFFSET=-20f`, say) it also prints the trimmed reading.

CEXT and OFFSET follow one rule: a bare number or one ending in p or pF is
in pF, and one ending in f or fF is in fF (`3.5`, `3.5p`, `3500f`, `-20f`).
`RLEAK=1G` adds a leakage resistor from the pin to ground, in Ohm or with k,
M (mega), G or T. Every input is checked before the simulation starts, and a
capacitance outside 2 to 5 pF, an offset beyond 1 pF either way, a leakage
resistor under 100 MOhm, nan or inf is refused with an error.
`make convert-check` checks the same inputs and stops there.

The run prints a line at each phase of the conversion and keeps its files in
a new numbered folder under build/convert (run_001, run_002 and so on). At
its defaults it reads 96 and 95 counts (3.537 pF) and took 520 s of CPU in
the clean-clone run of 5914c29, beside the sign-off runs. A run
that ngspice stops prints `stopped`, the phase and ngspice's own error line,
and exits with an error, with no later phase.

Production trim runs against the real-number model of the analog top
(`model/filtamp_analog_model.sv`), whose parameters come from the block
benches of the model bench at typical:

```
make model-params       # the model bench at typical, which writes the model's parameters
make trim               # trim at 3.5 pF, 27 C and 1.2 V against the model (build/trim/trim.txt)
make convert TRIM=build/trim/trim.txt CEXT=5p
```

`make model-corners` writes the model's parameters at every corner and
supply end from the block benches alone, and `make linearity` and `make
pin-leakage` then run the long records by the model into doc/records, with
the command that made them. `make cold-high-code4` records the 5.0 pF
conversion at -40 C and 1.32 V at code 4 on every process, which no row
gates. `make flow` takes the sequencer through the kit's stock OpenROAD
flow (`flow/run_flow.sh`).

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
| model/ | the real-number model of filtamp_analog and its one-conversion harness |
| flow/ | the stock OpenROAD flow of the sequencer: script, configuration, constraints |
| layout/ | the klayout.db script that draws filtamp_core (`make layout` writes build/gds) |
| benches/ | ngspice testbenches and the d_cosim harness of the sequencer |
| py/filtamp/ | reading, trim search, the conversion runner, the model, trim and mismatch benches, the records |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, the sequencer testbench, planted faults |
| mk/ | make rules of the sequencer and the layout, and the crossings configuration |
| doc/ | datasheet, design review, design notes, crossings, records, plots, sign-off table |

The tools are those of the machine image: ngspice 45 with d_cosim, Icarus
Verilog 13, Yosys with read_slang, KLayout, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3 with pytest, and the IHP SG13G2 PDK
under `$PDK_ROOT`.
`.ci/run` checks for them and installs pytest.
