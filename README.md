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

RESULTS_TABLE

## Use

```
make convert            # one conversion at typical on 3.5 pF (CEXT=2p..5p, CODE=0..15)
make test               # unit tests, sequencer testbench, signoff run, open items
```

`make convert` prints both counts and the untrimmed reading,
C(code) x N_ext / N_int, with 0.3 pF of pad on the pin. With the stored trim
(`CODE=4 OFFSET=0.5`, say) it also prints the trimmed reading. A
capacitance outside 2 to 5 pF is refused with an error.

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
| benches/ | ngspice testbenches and the d_cosim harness of the sequencer |
| py/filtamp/ | reading, trim search and the conversion runner |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, design notes |

The tools are those of the machine image: ngspice 45 with d_cosim, Icarus
Verilog 13, Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.
`.ci/run` checks for them and installs pytest.
