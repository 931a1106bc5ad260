# Crossings of the ranges

We ran each block's shortest bench once at the crossings of the specification's ranges, outside CI, with
`make crossings` (`signoff run crossings/crossings.toml`) on 2026-12-23, on the schematic with estimated wire
loads, at commit df386b3 with the drawn buffer's merge on top (the buffer's schematic without its four wire
estimates). The run ended `SIGNOFF PASS crossings`: every case met its row, so no block needed mending and
no case is listed in signoff/pending.

| corner | MOS | AVDD | DVDD | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold_fast_passives | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ss_hot_fast_passives | ss | 3.0 V | 1.08 V | 125 C | bcs |
| ff_hot_slow_passives | ff | 3.0 V | 1.08 V | 125 C | wcs |
| ff_cold_slow_passives | ff | 3.0 V | 1.08 V | -40 C | wcs |
| sf_cold_low_dvdd | sf | 3.6 V | 1.08 V | -40 C | typical |
| fs_hot_low_dvdd | fs | 3.6 V | 1.08 V | 125 C | typical |
| ff_cold_low_dvdd | ff | 3.6 V | 1.08 V | -40 C | bcs |

- The benches are startup (bias), ota_loop (OTA), buffer_loop, thd and buffer_step (buffer), settle (level
  shifters, switch array and OTA with the buffer as load), and benches/speed_toggle.sp, the whole circuit at the
  midscale word with SPEED falling in the middle of frame 6 and rising in the middle of frame 10.
- The limits are those of the specification's rows of the same figures and of our own rows. The toggle rows ask
  for exactly two changes of the frame length, no code error and a midscale error within 15 mV over the last
  eight frames.
- Without mismatch; the mismatch samples stay with the corners of signoff/imacal.toml.

## Results

| row | case | unit | tt | ss_cold_fast_passives | ss_hot_fast_passives | ff_hot_slow_passives | ff_cold_slow_passives | sf_cold_low_dvdd | fs_hot_low_dvdd | ff_cold_low_dvdd |
|---|---|---|---|---|---|---|---|---|---|---|
| bias_startup | slow | us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_startup | fast | us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ota_pm | slow | deg | 63.9 | 60.6 | 61.8 | 66 | 65 | 63.1 | 64.4 | 60 |
| ota_pm | fast | deg | 80 | 76.8 | 76 | 81.7 | 82.5 | 80.5 | 79.5 | 76.4 |
| buffer_pm | slow | deg | 63 | 60.3 | 60.3 | 65 | 65 | 63.1 | 62.9 | 60.3 |
| buffer_pm | fast | deg | 62.6 | 60.3 | 59.9 | 64.2 | 64.6 | 62.7 | 62.3 | 60 |
| buffer_thd | 3.0 V | dBc | -75.1 | -75.3 | -79 | -80 | -73.4 | -74.3 | -78.9 | -77 |
| buffer_handover_step | slow | mV | 0.00716 | 0.0154 | 0.039 | 0.0359 | 0.0132 | 0.00426 | 0.00197 | 0.00354 |
| buffer_handover_step | fast | mV | 0.0202 | 0.0234 | 0.14 | 0.166 | 0.0229 | 0.00212 | 0.00496 | 0.00244 |
| settling |  | ns | 57.7 | 60.2 | 70 | 60.5 | 60.1 | 57.1 | 76 | 56.2 |
| toggle_error |  | mV | 0.127 | 0.0924 | -0.405 | -0.0594 | 0.263 | 0.402 | -0.198 | 0.528 |
| toggle_mode_changes |  |  | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| toggle_code_errors |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The worst cases are settling at fs_hot_low_dvdd (76 ns of 160 ns), the OTA's and buffer's phase margins near
60 deg at the cold and fast-passive corners, and THD at ff_cold_slow_passives (-73.4 dBc of -66 dBc). In the
toggle run at tt made before the merge, the pin moved by at most 4.6 mV at the ends of frames as the bias changed, and the DCT then
settled toward the new mode's offset.
