# Crossed corners

The sign-off corners move process, supply and temperature together. Each block's
shortest bench was also run once at four crossings that the specification's ranges
allow, outside CI. You run them with `make crossed`, which composes a configuration from
`signoff/rovmep.toml` and `scripts/crossed_corners.toml` and writes every log and a
summary to `build/crossed/`.

| Corner | Process | Resistors and capacitors | VIN | VDD | Temperature |
|---|---|---|---|---|---|
| slow_cold_high_supply | ss | wcs | 2.5 V | 1.32 V | 0 C |
| fast_hot_low_supply | ff | bcs | 1.5 V | 1.08 V | 70 C |
| slow_mos_fast_passives | ss | bcs | 1.5 V | 1.08 V | 0 C |
| fast_mos_slow_passives | ff | wcs | 2.5 V | 1.32 V | 70 C |

## Results

The figures come from `make crossed` on the working trees of the commits that added this
page and the drawn comparator. The level shifter and the high-side one-shot were
extracted from their layouts in every run, and the comparator in the offset runs
(`scripts/crossed-corners offset`). The shifter and offset benches ran their nominal
sample only (`--samples 0`).

| Figure | slow_cold_high_supply | fast_hot_low_supply | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| stage_on_time (16 to 24 ns) | 23.40 | 18.47 | **15.95** | **28.04** |
| stage_efficiency (80 % or more) | 83.22 | 82.22 | **79.49** | 83.79 |
| powerup_vout (100 mV or less) | 6.49 | 4.92 | 5.26 | 5.76 |
| dac_tree (100 kohm or less) | 26.3 | 28.5 | 75.5 | 18.4 |
| DAC VREF error at code 7 (mV) | -0.04 | -0.12 | -0.07 | +1.13 |
| shifter delay from 0.44 V (under 200 ns) | 39.1 | 12.6 | 42.1 | 10.7 |
| ring period at 0.44 V (us) | 3.63 | 0.10 | 3.02 | 0.12 |
| comparator offset at 0.51 V (mV) | +0.71 | -0.12 | +0.33 | +0.46 |
| comparator decision (ns) | 17.4 | 26.5 | 39.4 | 16.6 |
| comparator power (nW) | 284 | 274 | 166 | 461 |

Every other row of the stage bench (dead time, restart current, runt, LX at low-side
turn-on) is met at all four. The ring row holds at slow and 0 C only, so its short
periods at the fast crossings are no miss.

## What failed

The high-side on-time follows the product of the rppd resistor and the cap_cmim
capacitor, and the one-shot's threshold detector compensates only the transistors. With
fast passives against slow transistors the pulse falls to 15.95 ns and the stage's pulse
efficiency to 79.49 %, and with slow passives against fast transistors it grows to
28.04 ns. Both are outside the stage rows' own bands, and both stand in
`signoff/pending` as `crossed-oneshot-hs-passives`. The binding rows that the on-time
feeds (efficiency of 70 % or more, the 3 % energy step) were not run at the crossings.
