# ikagain: switched-capacitor amplifier with gains 1, 2, 4 and 8

ikagain is a fully differential switched-capacitor amplifier, a hard macro on the SKY130 1.8 V
devices. It sits between an analog input and a 12-bit SAR ADC. The static input gain[1:0] sets its
gain to 1, 2, 4 or 8, and every mode drives 1.6 Vpp differential into the ADC's 2 pF per side. At
gain 4, the specification's stage, it samples up to 0.4 Vpp differential on phase 1 and settles to
0.025% within 200 ns at every corner on phase 2. The OTA is a single-stage folded cascode whose four
cascodes are each regulated by a current-mode booster, so it reaches the gain of a two-stage amplifier
with the swing of a single stage at 1.62 V. A wake-up sequencer and a power-on reset bring it out of
power-down in order.

## Block diagram

```
              phi1 phi2                       pd           vdd          gain[1:0]
                |    |                        |             |              |
          +-----v----v-----+  bias_en   +-----v----------+  +--v--+   +-----v-----+
          |  clock_driver  |<-----------| wake_sequencer |<-| por |-->| gain_mode |
          +-------+--------+  boost_en  +-------+--------+  +-----+   +-----+-----+
                  | phases    cmfb_en           +---> ready                 | cf_b cf_c cf_d
                  v                                                         v
  inp --[tgate]---+--[cap_array: A 2, B 2, C 4, D 8 units of 1 pF]--+ xn   role_drive (B, C, D)
  inn --[tgate]---+--[each group Cf or Cs on phase 2            ]--+ xp   ota_core      outp --+-- 2 pF
                     top-plate switch                               |     (4 boosters)  outn --+-- 2 pF
                           ^ vcmi                                   +---- cmc <-- cmfb_sc <-- vcm, vref
  iref --> bias_hs --> cascode and booster biases, tail bias, vcm, vcmi, vref
```

| block | function |
|---|---|
| ota_core | folded-cascode OTA, lvt PMOS input pair (common centroid), NMOS and PMOS cascodes each with its booster and MIM band-limiting capacitor. This block is drawn and is simulated from its extracted layout. |
| cap_array | both sides' 16 units of 1 pF in groups A, B, C and D, each group common-centroid and the sides interleaved, in a ring of dummy units. This block is drawn and is simulated from its extracted layout. |
| bias_hs | reference mirror, high-swing cascode and booster biases, tail bias, vcm (VDD/2), vcmi, vref, start-up leg, power-down clamps |
| cmfb_sc | switched-capacitor common-mode feedback, held during wake-up |
| tgate, clock_driver | lvt transmission gates, non-overlapping switch phases with an early phase 1 for bottom-plate sampling |
| role_drive | phase-2 drives of groups B, C and D: the feedback switch on p2 and the role bit, the short switch on p2 and its inverse |
| wake_sequencer | synchroniser and enable chain, 2,048-cycle wait after a power-on reset, clock gate (kit standard cells) |
| gain_mode | registers gain[1:0] at every phase-1 edge and moves the role bits only when two successive captures agree, held in power-down (kit standard cells) |
| por | power-on reset, holds the sequencer and the mode logic cleared while vdd ramps and again after vdd falls below its release |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | full scale 1.6, 0.8, 0.4 and 0.2 Vpp differential at gains 1, 2, 4 and 8, common mode VDD/2 ± 0.1 V |
| outp, outn | output | 1.6 Vpp differential full scale around vcm, 2 pF per side |
| gain[1:0] | input | static gain select: 00 gives 1, 01 gives 2, 10 gives 4, 11 gives 8. It may change at any time and takes effect from the second sample after the change. |
| phi1, phi2 | input | non-overlapping 2 MHz clocks, phase 1 samples and phase 2 amplifies, gap at least 5 ns |
| iref | input | 10 uA reference current sunk by the macro. In power-down the pin is pulled to vdd, so a PMOS source carries no current. |
| pd | input | power-down, active high, asynchronous |
| ready | output | high once the wake-up sequence has finished |
| vcm | output | VDD/2 reference for the input driver, high impedance |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 2 MHz, two non-overlapping phases |
| load | 2 pF per output |
| reference current | 10 uA |
| supply ramp at power-on | 1 us to 1 ms |

## Operation

On phase 1 the bottom plates of all 16 units of each side track the input and the top plates are
held at vcmi. The top-plate switch opens on an early copy of phase 1, so the sampled charge does not
depend on the signal. Meanwhile the outputs are shorted together and the common-mode feedback holds
them at vcm. On phase 2 the groups that serve as Cf connect their bottom plates to their side's
output, and the others (Cs) are shorted across the sides, so the output settles to 16/Cf units times
the sampled input. The ADC samples the outputs at the end of phase 2.

| gain[1:0] | gain | Cf groups (units) | Cs groups (units) | input full scale |
|---|---|---|---|---|
| 00 | 1 | A, B, C, D (16) | none, a sample-and-hold | 1.6 Vpp |
| 01 | 2 | A, B, C (8) | D (8) | 0.8 Vpp |
| 10 | 4 | A, B (4) | C, D (12) | 0.4 Vpp |
| 11 | 8 | A (2) | B, C, D (14) | 0.2 Vpp |

The mode logic samples gain[1:0] at every rising edge of phi1 and applies a new code only when two
successive edges have seen it, so a change applies from the second sample after it, and a code caught
between two bits that change a nanosecond apart is never used. The roles change during phase 1, when
no group uses them, and the first sample at the new gain is valid because phase 1 resets the outputs
and the top plates. At power-on the por sets gain 1, and in power-down the roles are held.

## Wake-up and power-down

pd high clears the sequencer at once. Every bias gate is then clamped to its rail, iref is pulled to
vdd, the vcm divider is off and the switch drivers and the sequencer's clock are gated, so the macro
draws only leakage while the clocks keep running. When pd falls, the sequencer brings the stage back
in order, one phase-1 cycle (500 ns) apart.

| step, from pd falling | time |
|---|---|
| two-flop synchroniser on phase 1 | at most 1.0 us |
| bias_en: bias chain, vcm, vcmi and vref settle | 0.5 us |
| boost_en: boosters charge their capacitors | 0.5 us |
| cmfb_en: common-mode feedback takes over from its held state | 0.5 us |
| ready | at most 2.5 us |
| first amplify phase settled within 0.025% | at most 4 us |

At power-on the por holds the sequencer cleared until vdd passes 1.1 to 1.5 V. After that release,
and only then, the sequencer waits 2,048 phase-1 cycles (1.02 ms) before its synchroniser starts, so
ready never rises while vdd is still below 1.62 V on a ramp of up to 1 ms. pd high during that wait
ends it, and a wake-up from pd is never delayed.

If vdd later falls below the release, the por clears the sequencer again, which drops ready, and
releases it on the way back as on a ramp from 0 V, so the wake-up starts over with the same wait. A
drop to 0 V and a dip to 0.9 V, each 20 us long with 1 us edges, are checked at every corner. The por
re-arms below its release with 54 to 203 mV of hysteresis on a slow fall (design notes, section
Power-on reset), so a supply that settles near the release does not make it chatter. A dip that stays
above the release leaves the stage running.

## Performance

Every figure below comes from one whole `signoff run` of each configuration, made by `.ci/run` on a
clean clone of commit 27a1719. It ended SIGNOFF PASS for signoff/ikagain.toml, with every
specification row and every row of the project's own met and the four planted faults caught, and
SIGNOFF PASS for the drawn core alone (signoff/ota_core.toml) and the drawn capacitor array
(signoff/cap_array.toml). Rows of the specification are judged at gain 4. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and
capacitors at their matching extremes. The worst corner is the one with the least margin. The source
column says what was simulated:

- extracted core: ota_core from its extracted layout (Magic, capacitance only) with bias_hs and
  cmfb_sc from their schematics;
- stage: the whole stage on transistors, ota_core and cap_array extracted, every other block from
  its schematic with estimated wire loads;
- model: the Python model, fitted at each corner to that corner's block simulations;
- RTL and flow: the sequencer in Icarus, and routed by the stock OpenROAD flow.

### Amplifier

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| DC gain, lowest over ±0.8 V differential output | at least 80 dB | 98.56 dB | 89.30 dB at ss_hot | extracted core |
| unity-gain frequency, 2 pF per output | at least 60 MHz | 85.4 MHz | 72.1 MHz at ss_hot | extracted core |
| phase margin, 2 pF per output | at least 60 deg | 69.1 deg | 65.2 deg at ff_hot | extracted core |
| OTA transconductance, from the open-loop gain at 10 MHz | at least 2.5 mS at ss_hot (project's own) | 5.03 mS | 4.61 mS at ss_hot | extracted core |
| settling to 0.025% after a 1.6 V differential step | at most 200 ns (120 ns project's own) | 95.4 ns | 115.2 ns at ss_hot | stage |
| closed-loop gain (staircase of held samples) | 3.99 to 4.01 | 3.99993 | tt only | stage |
| INL, 12-bit output LSB (390.6 uV) | at most 0.5 LSB | 0.002 LSB | 0.156 LSB at ff_hot | stage |
| input offset, sigma of 30 mismatch samples | at most 3 mV | 2.01 mV | tt only | stage |
| input-referred OTA noise at 1 MHz, from .noise (stretch) | at most 15 nV/rtHz | 6.07 nV/rtHz | 7.22 nV/rtHz at ff_hot | extracted core |
| THD at 1.6 Vpp output and 97.2 kHz, 4,096 samples (stretch) | at most -80 dBc | -99.37 dBc | -97.67 dBc at ff_hot | model |
| model settling against the transistors | at most 15% at tt | 5.17% | tt only | model and stage |

The folding-node pole, fitted to the open-loop curve, is 712 MHz at tt and 573 MHz at ss_hot.

### Stability and start-up

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| NMOS booster loop phase margin | at least 60 deg | 65.7 deg | 63.3 deg at ff_hot | extracted core |
| PMOS booster loop phase margin | at least 60 deg | 66.1 deg | 64.5 deg at ff_hot | extracted core |
| common-mode loop phase margin, 2 pF per output | at least 45 deg | 70.8 deg | 58.0 deg at ss_cold | stage blocks, extracted core |
| bias chain to within 1% of its final currents | at most 500 ns | 173.4 ns | 190.1 ns at ff_hot | bias chain with the extracted core |

### Power and wake-up

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| active power at 2 MHz | at most 5 mW | 3.94 mW | tt only | stage |
| power-down current at 1.98 V and 85 C, clocks running | at most 1 uA | judged at ff_hot only | 0.175 uA at ff_hot | stage, with the sequencer and the mode logic as kit standard cells and the por |
| wake-up from pd falling to ready and an output settled to 0.025% | at most 4 us | 2.382 us | 2.712 us at ff_hot | stage, sequencer co-simulated |
| power-on release on 1 us and 1 ms ramps | 1.1 to 1.5 V | 1.302 and 1.269 V | 1.195 to 1.311 V over the corners | por and co-simulated sequencer |
| supply when ready first rises after a ramp to 1.62 V | at least 1.62 V | 1.62 V | 1.62 V at every corner | por and co-simulated sequencer |
| por current once released | at most 50 nA | 20.4 nA | 25.7 nA at ff_hot | por |
| release after a drop to 0 V or a dip to 0.9 V (project's own row) | 1.1 to 1.5 V | 1.301 and 1.297 V | 1.237 to 1.303 V over the corners | por and co-simulated sequencer |
| supply when ready rises again after the drop (project's own row) | at least 1.62 V | 1.62 V | 1.62 V at every corner | por and co-simulated sequencer |

The noise sizing raised the active power from 3.07 mW to 3.94 mW at tt, mostly in the larger tail
(710 uA) and output branches (390 uA each), which give the input pair the gm that the added output
capacitance needs.

### Sequencer

| row | limit | figure | source |
|---|---|---|---|
| failed checks of the self-checking testbenches and reset tests of the sequencer and the mode logic | 0 | 0 | RTL |
| setup slack, slow and fast libraries, 5% derate | at least 0 ns | 43.87 ns | flow |
| hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.382 ns | flow |
| detailed-routing violations | 0 | 0 | flow |

### Mismatch and crossings

The same run holds the binding figures under mismatch and at one crossing that no corner covers.
Settling under mismatch (10 samples at ss_hot) gave 111.81 to 117.13 ns, and the lowest DC gain under
mismatch (10 samples at ss_hot) 86.68 to 90.06 dB. With ff devices at 1.62 V and 85 C the lowest DC
gain is 88.31 dB. A wake-up with 1% of the output branch current (3.9 uA) pushing both outputs toward
a rail took 2.382 us at ss_cold and 2.713 us at ff_hot.

### Noise and dynamic range

The OTA's noise comes from a .noise run of the extracted core with the stage's phase-2 load, each
device's output density shaped by the closed loop (beta 0.24) and integrated from 1 kHz to 100 MHz.
The table gives each group's share of that output noise, the part of it that is 1/f noise, and NF,
the whole over the input pair's own.

| corner | input pair | sinks and CMFB halves | sources | cascodes | booster_n | booster_p | of it 1/f | NF | OTA output noise | density at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.1% | 47.6% | 17.2% | 1.0% | 14.7% | 6.5% | 8.1% | 7.6 | 123 uVrms | 6.07 nV/rtHz |
| ss_cold | 12.0% | 51.0% | 19.2% | 0.7% | 10.8% | 6.3% | 9.2% | 8.4 | 101 uVrms | 4.90 nV/rtHz |
| ss_hot | 14.0% | 46.8% | 16.5% | 1.2% | 15.2% | 6.2% | 7.8% | 7.2 | 132 uVrms | 6.88 nV/rtHz |
| ff_hot | 13.2% | 41.5% | 14.8% | 1.4% | 22.4% | 6.7% | 6.8% | 7.6 | 148 uVrms | 7.22 nV/rtHz |

The stage's noise is an estimate, because ngspice's devices are silent in a transient. The model adds
kT/C of the sampling capacitors on phase 1 and the OTA's own noise from .noise, shaped by the model's
closed loop, at the end of phase 2.

| corner | kT/C at the input | total at the input | SNDR, 4,096 samples |
|---|---|---|---|
| tt | 22.8 uVrms | 38.9 uVrms | 71.25 dB |
| ss_cold | 18.9 uVrms | 31.8 uVrms | 72.99 dB |
| ss_hot | 23.5 uVrms | 40.6 uVrms | 70.86 dB |
| ff_hot | 26.5 uVrms | 47.1 uVrms | 69.58 dB |

The stage's rows ask for at most 48 uVrms and at least 69 dB, so ff_hot, where the capacitors are low
and the temperature is high, holds with little margin. Against the 28.2 uVrms of 12-bit quantization
noise at the input, the stage alone then limits a full-scale sine to 11.3 to 11.8 effective bits at gain 4,
before the ADC's own quantization. The NMOS sinks still carry about half of the OTA's noise, because
each must carry the whole tail for slewing (design notes, section Noise). The model's distortion
without noise is -126.3 dBc at tt and -109.0 dBc at ss_hot, so the THD figures above are set by noise
in the harmonic bins.

### Gain modes

Each mode was run at every corner with the modes bench: a five-step staircase over the mode's input
full scale, then a 1.6 V differential output step, measured as the settling row measures it. The
model gives each mode's noise and SNDR from its own feedback factor and load on the OTA fit of the
same corner. Gain 4's figures are those of the tables above.

| gain | input full scale | settling, worst corner | gain error at tt | INL, worst corner | input-referred noise, tt and worst (model) | SNDR, tt and worst (model) | 12-bit quantization noise at the input |
|---|---|---|---|---|---|---|---|
| 1 | 1.6 Vpp | 41.8 ns at ff_hot | 0.0008% | 0.031 LSB at ss_hot | 68.6 and 84.8 uVrms at ff_hot | 78.39 and 76.55 dB at ff_hot | 113 uVrms |
| 2 | 0.8 Vpp | 71.5 ns at ss_hot | -0.0019% | 0.053 LSB at ss_hot | 47.3 and 58.2 uVrms at ff_hot | 75.57 and 73.78 dB at ff_hot | 56 uVrms |
| 4 | 0.4 Vpp | 115.2 ns at ss_hot | -0.0018% | 0.156 LSB at ff_hot | 38.9 and 47.1 uVrms at ff_hot | 71.25 and 69.58 dB at ff_hot | 28.2 uVrms |
| 8 | 0.2 Vpp | 196.5 ns at ss_hot | -0.0038% | 0.075 LSB at ss_hot | 33.3 and 39.8 uVrms at ff_hot | 66.55 and 65.01 dB at ff_hot | 14.1 uVrms |

At gain 8 the sampled kT/C alone (18.9 to 26.5 uVrms at the input over the corners) exceeds the
14.1 uVrms of 12-bit quantization noise, so the stage limits a full-scale sine to 10.5 to 11.0
effective bits there. The 16 pF per side sample in every mode, and it would take about 3.5 times that
capacitance, and about twice the settling time, to bring gain 8's kT/C under its quantization noise.
Gain 8 also has the least settling margin, 3.5 ns at ss_hot. A change of gain[1:0] with its bits
1 ns apart across a phase-1 edge at tt left the first sample at the new gain 0.00003% from a copy held
at that gain. With the benches' clocks, 11 ns apart at the pins, the groups' switches leave at least
7.4 ns between every phase-1 and phase-2 switch drive in every mode. That gap narrows with the gap
between phi1 and phi2.

## Plots

| plot | shows |
|---|---|
| ![settling](settling_worst.png) | the 1.6 V step at the slowest corner, with the 0.025% band |
| ![gain against swing](gain_swing.png) | open-loop gain against differential output at every corner |
| ![open-loop response](open_loop_bode.png) | open-loop gain and phase with 2 pF per output at every corner |
| ![model spectrum](model_spectrum.png) | the model's output spectrum at tt, 97.2 kHz, 4,096 samples |
| ![ota_core layout](ota_core_layout.png) | the drawn ota_core |
| ![cap_array layout](cap_array_layout.png) | the drawn capacitor array |

The plots are drawn by `make datasheet_plots` (tools/datasheet_plots.py) from the records of the same
run, and the layout plot by `make layout_png`.
