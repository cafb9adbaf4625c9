# ikagain: switched-capacitor gain-of-4 amplifier

ikagain is a fully differential switched-capacitor amplifier with a gain of 4, a hard macro on the
SKY130 1.8 V devices. It sits between an analog input and a 12-bit SAR ADC. On phase 1 it samples up
to 0.4 Vpp differential, and on phase 2 it drives 1.6 Vpp differential into the ADC's 2 pF per side,
settled to 0.025% within 200 ns at every corner. The OTA is a single-stage folded cascode whose four
cascodes are each regulated by a current-mode booster, so it reaches the gain of a two-stage amplifier
with the swing of a single stage at 1.62 V. A wake-up sequencer and a power-on reset bring it out of
power-down in order.

## Block diagram

```
              phi1 phi2                       pd           vdd
                |    |                        |             |
          +-----v----v-----+  bias_en   +-----v----------+  +--v--+
          |  clock_driver  |<-----------| wake_sequencer |<-| por |
          +-------+--------+  boost_en  +-------+--------+  +-----+
                  | phases    cmfb_en           +---> ready
                  v
  inp --[tgate]---+--[Cs 12 pF | Cf 4 pF]--+ xn           outp --+-- 2 pF
  inn --[tgate]---+--[Cs 12 pF | Cf 4 pF]--+ xp   ota_core       |
                     top-plate switch      |  (4 boosters)  outn-+-- 2 pF
                           ^ vcmi          +---- cmc <-- cmfb_sc <-- vcm, vref
  iref --> bias_hs --> cascode and booster biases, tail bias, vcm, vcmi, vref
```

| block | function |
|---|---|
| ota_core | folded-cascode OTA, lvt PMOS input pair (common centroid), NMOS and PMOS cascodes each with its booster and MIM band-limiting capacitor. This block is drawn and is simulated from its extracted layout. |
| bias_hs | reference mirror, high-swing cascode and booster biases, tail bias, vcm (VDD/2), vcmi, vref, start-up leg, power-down clamps |
| cmfb_sc | switched-capacitor common-mode feedback, held during wake-up |
| tgate, clock_driver | lvt transmission gates, non-overlapping switch phases with an early phase 1 for bottom-plate sampling |
| wake_sequencer | synchroniser and enable chain, 2,048-cycle wait after a power-on reset, clock gate (kit standard cells) |
| por | power-on reset, holds the sequencer cleared while vdd ramps |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 0.4 Vpp differential full scale, common mode VDD/2 ± 0.1 V |
| outp, outn | output | 1.6 Vpp differential full scale around vcm, 2 pF per side |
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

On phase 1 the bottom plates of Cs and Cf track the input and the top plates are held at vcmi. The
top-plate switch opens on an early copy of phase 1, so the sampled charge does not depend on the
signal. Meanwhile the outputs are shorted together and the common-mode feedback holds them at vcm.
On phase 2 the Cs bottom plates are shorted together, each Cf bottom plate is connected to its
output, and the output settles to (Cs + Cf)/Cf = 4 times the sampled input. The ADC samples the
outputs at the end of phase 2.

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

## Performance

FIGURES

## Plots

PLOTS
