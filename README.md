# ikagain

ikagain is a fully differential switched-capacitor amplifier, built as a hard macro on the SKY130
1.8 V devices. It sits in front of a 12-bit SAR ADC. Its gain is 1, 2, 4 or 8, set by the static
input gain[1:0], and gain 4 is the specification's stage: on phase 1 it samples up to 0.4 Vpp
differential, and on phase 2 it drives 1.6 Vpp differential into 2 pF per side, settled to 0.025%
within 200 ns. Every mode has the same 1.6 Vpp output full scale. The OTA is a single-stage folded
cascode whose four cascode devices are each regulated by a small current-mode booster (the
Regulated-High-Swing cascode), so it reaches two-stage gain with one-stage swing at 1.62 V. A
SystemVerilog sequencer brings the stage out of power-down in order, and a mode logic beside it takes
gain[1:0] only when two successive phase-1 edges agree on it.

```
              phi1 phi2                   pd por         gain[1:0]
                |    |                    |  |              |
          +-----v----v-----+  bias_en  +--v--v---------+ +--v--------+
          |  clock_driver  |<----------| wake_sequencer| | gain_mode |--> cf_b cf_c cf_d
          +-------+--------+  boost_en +---------------+ +-----------+
                  | phases    cmfb_en          +---> ready      |
                  v                                             v
  inp --[tgate]---+--[cap_array: groups A B C D per side]--+ xn      outp --+-- 2 pF
  inn --[tgate]---+   each group Cf or Cs on phase 2       + xp      outn --+-- 2 pF
                     top-plate switch     ota_core (4 boosters), cmfb_sc, vcm, vref
  iref --> bias_hs --> cascode and booster biases, tail bias, vcm, vcmi, vref
```

## Results

The datasheet gives every row with its limit, its figure at tt and at the worst
corner, its source and its plots. Every figure below comes from the whole `signoff run` of each
configuration that `.ci/run` made on a clean clone of commit 27a1719, which took 1,884 s on the
machine's 8 cores, 84 s over the 30 minutes that CI aims at (design notes, section CI time).
signoff/ikagain.toml ended SIGNOFF PASS with every item of its spec check met (the specification's
rows, the gain modes' rows and the project's own) and the four planted faults caught.
signoff/ota_core.toml ended SIGNOFF PASS on the drawn core alone: DRC (Magic and KLayout), LVS (63
devices, 14 ports), extraction and its dc_gain row at every corner, on 38,252 um² with 5,249 fF of
extracted wiring. signoff/cap_array.toml ended SIGNOFF PASS on the drawn capacitor array: DRC, LVS,
extraction, its planted wiring fault and the stage's gain at tt on the extracted array (3.99981),
on 257.2 x 176.0 um. In signoff/ikagain.toml, ota_core and cap_array are simulated from their
extracted layouts (Magic, capacitance only), and the other blocks from their schematic netlists with
estimated wire loads. The limits are those of the specification. The last column gives the worst of the four
corners (tt, ss_cold, ss_hot, ff_hot) where a row is judged at more than one.

| row | figure at tt | limit | worst corner | from |
|---|---|---|---|---|
| dc_gain, lowest over ±0.8 V | 98.56 dB | at least 80 dB | 89.30 dB at ss_hot | extracted core |
| unity_gain_frequency, 2 pF per output | 85.4 MHz | at least 60 MHz | 72.1 MHz at ss_hot | extracted core |
| phase_margin | 69.1 deg | at least 60 deg | 65.2 deg at ff_hot | extracted core |
| settling, 1.6 V step to 0.025% | 95.4 ns | at most 200 ns | 115.2 ns at ss_hot | stage, extracted core |
| offset, sigma of 30 mismatch samples | 2.01 mV | at most 3 mV | tt only | stage, extracted core |
| wakeup, pd release to ready and settled output | 2.382 us | at most 4 us | 2.712 us at ff_hot | stage, extracted core |
| active_power at 2 MHz | 3.94 mW | at most 5 mW | tt only | stage, extracted core |
| powerdown_current, sequencer and mode logic as kit standard cells and the por included | judged at ff_hot only | at most 1 uA | 0.175 uA at ff_hot | stage, extracted core |
| function_typical, gain from a staircase | 3.99993 | 3.99 to 4.01 | tt only | stage, extracted core |
| function, INL | 0.002 LSB | at most 0.5 LSB | 0.156 LSB at ff_hot | stage, extracted core |
| stability_nbooster, phase margin | 65.7 deg | at least 60 deg | 63.3 deg at ff_hot | extracted core |
| stability_pbooster, phase margin | 66.1 deg | at least 60 deg | 64.5 deg at ff_hot | extracted core |
| stability_cm, phase margin | 70.8 deg | at least 45 deg | 58.0 deg at ss_cold | stage blocks, extracted core |
| startup, bias chain to 1% | 173.4 ns | at most 500 ns | 190.1 ns at ff_hot | bias chain, extracted core |
| model_agreement, model against transistor settling | 5.17% | at most 15% | tt only | model, extracted core |
| sequencer_bench, failed checks of the sequencer's and the mode logic's testbenches | 0 | 0 | no corner | RTL in Icarus |
| sequencer_setup_slack and sequencer_hold_slack, sequencer and mode logic | 43.87 and 0.382 ns | at least 0 ns | slow and fast libraries, 5% derate | stock OpenROAD flow |
| sequencer_route, routing violations | 0 | 0 | no corner | stock OpenROAD flow |
| input_noise at 1 MHz (stretch, from .noise) | 6.07 nV/rtHz | at most 15 nV/rtHz | 7.22 nV/rtHz at ff_hot | extracted core |
| thd at 97.2 kHz (stretch) | -99.37 dBc | at most -80 dBc | -97.67 dBc at ff_hot | model, extracted core |

The project's own configuration adds rows where matching or a crossing moves a binding figure, the
margins that the gain modes will need, the stage's noise, and the power-on reset's rows. In the same
run:

| row | limit | figure |
|---|---|---|
| settling_mismatch, 10 samples at ss_hot | at most 200 ns | 111.81 to 117.13 ns |
| settling_margin, every corner | at most 120 ns | 115.20 ns at ss_hot |
| dc_gain_mismatch, 10 samples at ss_hot | at least 83 dB | 86.68 to 90.06 dB |
| dc_gain_ff_low_supply, ff devices at 1.62 V and 85 C | at least 83 dB | 88.31 dB |
| dc_gain_margin, every corner | at least 83 dB | 89.30 dB at ss_hot |
| gm_slow, OTA transconductance at ss_hot | at least 2.5 mS | 4.61 mS |
| wakeup_imbalance, 1% of the output branch (3.9 uA) toward the rail, ss_cold and ff_hot | at most 4 us | 2.382 and 2.713 us |
| stage_noise, input-referred, kT/C and OTA, from the model | at most 48 uVrms | 31.8 to 47.1 uVrms, worst at ff_hot |
| stage_sndr, 4,096 samples, from the model | at least 69 dB | 69.58 dB at ff_hot to 72.99 dB at ss_cold |
| settling_modes, gains 1, 2 and 8, every corner | at most 200 ns | 33.7 to 196.5 ns, worst gain 8 at ss_hot |
| gain_modes, gains 1, 2 and 8 at tt | within 0.25% | -0.0038 to 0.0008% |
| inl_modes, gains 1, 2 and 8, every corner | at most 0.5 LSB | 0.075 LSB at most, gain 8 at ss_hot |
| switch_nonoverlap, gains 1, 2 and 8, every corner, clocks 11 ns apart at the pins | at least 0.5 ns | 7.42 ns at least |
| gain_change, bits 1 ns apart across a phase-1 edge, at tt | within 0.025% | 0.00003% |
| power_on_release, 1 us and 1 ms ramps | 1.1 to 1.5 V | 1.195 to 1.311 V |
| power_on_ready, supply when ready first rises | at least 1.62 V | 1.62 V in every run |
| power_on_reset_current, released por | at most 50 nA | 16.9 to 25.7 nA |
| power_on_release_after_drop, to 0 V and to 0.9 V for 20 us | 1.1 to 1.5 V | 1.237 to 1.303 V |
| power_on_ready_after_drop | at least 1.62 V | 1.62 V in every run |

The stage's noise rows hold with little margin at ff_hot, where the capacitors are low and the
temperature high: 47.07 uVrms against 48 and 69.58 dB against 69. Gain 8 settles in 196.5 ns at
ss_hot against 200 ns. Since the gain modes were added, the stage bench's first full-scale sample at
ff_hot lies 0.11 mV off (INL 0.156 LSB against 0.007 before) and the wake-up of the copy forced to vss
takes one more cycle at ff_hot (2.712 us against 2.382 us); both rows are met, and the cause is open
(design notes, section Gain modes).

The wakeup run forces the OTA inputs and outputs to a rail before pd falls, once to vss and once to
vdd, and reports the slower of the two. Its sequencer is the SystemVerilog code co-simulated in
Icarus through d_cosim. signoff/pending lists every figure that is not met yet and every part of the
specification that is not built yet, each with its reason.

## Commands

The stage at the typical corner, which prints its gain, offset and INL:

    make stage

The tests, which build everything from source, run the measurement code's tests and then
`signoff run` on each configuration in signoff/:

    make check

`.ci/run` installs what the build needs and calls `make check`. The build draws ota_core and
cap_array with Magic into build/layout (`make layout`), and `make layout_png` redraws
doc/ota_core_layout.png and doc/cap_array_layout.png from them.
After a resize, `python3 tools/ota_core_sizes.py` writes the layout script's size table from the
schematics.
While designing, one bench at one corner is run with
`signoff sim signoff/ikagain.toml BENCH --corner CORNER`, and `signoff extract signoff/ota_core.toml ota_core` checks the
layout against the schematic in seconds. `tools/bench_time.py BENCH --corner
CORNER --label NAME` runs the same and prints each run's time and figures, for a bench's time before
and after a change.

The testbenches and reset tests of the sequencer and of the gain-mode logic run in Icarus with
`tools/sequencer_rtl.sh`, and `tools/sequencer_flow.sh` takes both blocks, under the wrapper
ikagain_logic, through the stock OpenROAD flow into build/sequencer_flow. Both are
benches of the sign-off (sequencer_rtl and sequencer_flow). `make sequencer_cells_check` wakes the
standard-cell netlists of the sequencer and of the mode logic, which the build writes to
build/sequencer, in ngspice at tt.

The stage's behavioural model runs as the bench `model`
(`signoff sim signoff/ikagain.toml model --corner tt`). It simulates the OTA's own benches and a slew
deck at that corner, fits its gain against swing, doublet, slew rate and noise to them, and prints the
settling time, THD and SNDR of a 4,096-sample record next to the transistor settling time of the same
corner, and each other gain mode's settling time, input-referred noise and SNDR. `make model_long` runs it over 65,536 samples at every corner, one corner after the other.

The datasheet takes its figures from the last whole `signoff run`, and
`make datasheet_plots` redraws its plots in doc/ from that run's records in build/signoff/ikagain.

Two longer sweeps are kept out of CI, and their last results are recorded in the design notes:
`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and
passive ranges that no corner covers, and `make switch_ron` sweeps every switch's on-resistance at
ss_cold.

## Tools

The project needs ngspice, xschem, Icarus Verilog, Yosys, Magic, KLayout, Python 3 with numpy and
pytest, the SKY130 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`,
the sign-off command installed on the machine. The datasheet plots also need matplotlib, which CI
does not use. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf-cell schematics, the design source, with the reason for each size and node-voltage tables, and the script that types out the por's from its device table |
| spice | ota_core, the capacitor array and the whole stage, hand-written SPICE over the leaf cells |
| layout | the Magic scripts that draw ota_core and cap_array |
| rtl | wake_sequencer and gain_mode with the flow's wrapper ikagain_logic, and their testbenches and reset tests in rtl/tb |
| flow | configuration and constraints of the sequencer and the mode logic in the stock OpenROAD flow |
| benches | ngspice decks, one for each bench of the sign-off and the model's slew deck, with their shared fixtures |
| ikagain | measurement code for settling, staircase, gain against swing and spectra (THD, SNDR), and the runner of the model bench's decks |
| ikagain/model | the stage's behavioural model, one module for each error (gain against swing, doublet, slewing, noise) and the stage itself |
| tests | tests of the measurement code and of the model, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | sign-off configuration, the copy of the specification's limits, and the pending list |
| doc | datasheet, design review table, design notes and the datasheet's plots |
| tools | netlist, co-simulation, sequencer bench, flow and cell-netlist, crossings, long model run, bench timing, layout size-table, layout-plot and datasheet-plot scripts |
