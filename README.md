# ikagain

ikagain is a fully differential switched-capacitor amplifier with a gain of 4, built as a hard macro on
the SKY130 1.8 V devices. It sits in front of a 12-bit SAR ADC. On phase 1 it samples up to 0.4 Vpp
differential, and on phase 2 it drives 1.6 Vpp differential into 2 pF per side, settled to 0.025%
within 200 ns. The OTA is a single-stage folded cascode whose four cascode devices are each regulated
by a small current-mode booster (the Regulated-High-Swing cascode), so it reaches two-stage gain with
one-stage swing at 1.62 V. A SystemVerilog sequencer brings the stage out of power-down in order.

```
              phi1 phi2                         pd
                |    |                          |
          +-----v----v-----+  bias_en    +------v---------+
          |  clock_driver  |<------------| wake_sequencer |---> ready
          +-------+--------+  boost_en   +----------------+
                  | phases     cmfb_en
                  v
  inp --[tgate]---+--[Cs 12 pF | Cf 4 pF]--+ xn          outp --+-- 2 pF
  inn --[tgate]---+--[Cs 12 pF | Cf 4 pF]--+ xp   ota_core      |
                     top-plate switch      |  (4 boosters) outn-+-- 2 pF
                           ^ vcmi          +---- cmc <-- cmfb_sc <-- vcm, vref
  iref --> bias_hs --> cascode and booster biases, tail bias, vcm, vcmi, vref
```

## Results

Every figure below comes from `signoff run signoff/ikagain.toml` on the schematic netlists, with
estimated wire loads and MIM bottom-plate capacitance, at the typical corner (tt, 1.8 V, 27 C). No
layout is drawn yet, so no figure comes from an extracted layout. The limits are those of the
specification. The last column gives the worst of the four corners (tt, ss_cold, ss_hot, ff_hot)
where a row is judged at more than one.

| row | figure at tt | limit | worst corner |
|---|---|---|---|
| dc_gain, lowest over ±0.8 V | 88.89 dB | at least 80 dB | 59.45 dB at ss_hot (missed, pending) |
| unity_gain_frequency, 2 pF per output | 136.6 MHz | at least 60 MHz | 122.2 MHz at ff_hot |
| phase_margin | 74.7 deg | at least 60 deg | 71.2 deg at ff_hot |
| settling, 1.6 V step to 0.025% | 88.9 ns | at most 200 ns | 120.5 ns at ss_hot |
| offset, sigma of 30 mismatch samples | 2.28 mV | at most 3 mV | tt only |
| wakeup, pd release to ready and settled output | 2.715 us | at most 4 us | 2.715 us at tt |
| active_power at 2 MHz | 2.85 mW | at most 5 mW | tt only |
| powerdown_current | 0.0051 uA (see below) | at most 1 uA | 0.084 uA at ff_hot, where it is judged |
| function_typical, gain from a staircase | 3.99979 | 3.99 to 4.01 | tt only |
| function, INL | 0.009 LSB | at most 0.5 LSB | 0.368 LSB at ss_hot |
| stability_nbooster, phase margin | 65.8 deg | at least 60 deg | 60.2 deg at ff_hot |
| stability_pbooster, phase margin | 84.7 deg | at least 60 deg | 84.3 deg at ff_hot |
| stability_cm, phase margin | 74.1 deg | at least 45 deg | 57.2 deg at ss_cold |
| startup, bias chain to 1% | 212 ns | at most 500 ns | 367 ns at ss_hot |
| input_noise at 1 MHz (stretch, from .noise) | 19.8 nV/rtHz | at most 15 nV/rtHz | 21.7 nV/rtHz at ff_hot (missed) |
| thd (stretch, from the model) | not measured | at most -80 dBc | the model is not built yet |

The row powerdown_current is judged at ff_hot alone, so its tt figure comes from
`signoff sim signoff/ikagain.toml power_down --corner tt` on the same netlists. The wakeup run forces the OTA inputs and outputs to a rail before pd falls, once to vss and once to
vdd, and reports the slower of the two. Its sequencer is the SystemVerilog code co-simulated in
Icarus through d_cosim. signoff/pending lists every figure that is not met yet and every part of the
specification that is not built yet, each with its reason.

## Commands

The stage at the typical corner, which prints its gain, offset and INL:

    make stage

The tests, which build everything from source, run the measurement code's tests and then
`signoff run` on each configuration in signoff/:

    make check

`.ci/run` installs what the build needs and calls `make check`. The build draws ota_core with Magic
into build/layout (`make layout`), and `make layout_png` redraws doc/ota_core_layout.png from it.
While designing, one bench at one corner is run with
`signoff sim signoff/ikagain.toml BENCH --corner CORNER`, and `signoff extract signoff/ota_core.toml
ota_core` checks the layout against the schematic in seconds.

Two longer sweeps are kept out of CI, and their last results are recorded in doc/design_notes.md:
`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and
passive ranges that no corner covers, and `make switch_ron` sweeps every switch's on-resistance at
ss_cold.

## Tools

The project needs ngspice, xschem, Icarus Verilog, Magic, KLayout, Python 3 with numpy and pytest,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends
with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf-cell schematics, the design source, with the reason for each size and node-voltage tables |
| spice | ota_core and the whole stage, hand-written SPICE over the leaf cells |
| layout | the Magic script that draws ota_core |
| rtl | wake_sequencer |
| benches | ngspice decks, one for each bench of the sign-off, and their shared fixtures |
| ikagain | measurement code for settling, staircase and gain against swing |
| tests | tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | sign-off configuration, the copy of the specification's limits, and the pending list |
| doc | design review table, design notes and the layout plot of ota_core |
| tools | netlist, co-simulation, crossings and layout-plot scripts |
