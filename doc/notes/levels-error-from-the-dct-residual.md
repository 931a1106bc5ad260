# Levels error was the DCT's residual after each step

With five words of 16 frames in one run, function_levels read 12.3 mV at ff_hot in the fast mode, close to the
15 mV limit, and the figure moved by up to 2.5 mV when only the solver's truncation tolerance changed.

- Cause: each word's window (its frames 9 to 16) still held 0.8^9 to 0.8^16 of the step from the word before,
  125 to 270 mV, and the first word had the whole step from midscale. The error is read against the ideal DCT
  for the codes applied, so any difference between the circuit's pole and the ideal a = 4 (parasitic
  capacitance at VG, the OTA's finite gain and settling, or the solver) came back as that share of the residual.
  The first word read -12.3 mV at ff_hot, fast, and the others 4 to 7 mV.
- Fix: each word runs on its own, side by side in one command (benches/levels_words.py), from reset with the
  logic loaded at the bit-true state of the word's frame 64 and VO, VG and the pin set by .ic to the ideal DCT
  state there, as the tone's segments are. The pin then starts settled, and frames 4 to 11 are averaged. The
  bench wrapper holds one word, chosen by the plusarg +level; the code check against the bit-true loop of that
  word catches a wrong one.
- Result at tt, fast: 1.65 mV (raw error against the word's level 5.0 mV), against 6.4 mV before. In scratch
  runs of the same set-up the first word at ff_hot, fast, read -2.27 mV with the solver's usual trtol of 7, -2.50 mV with 25 and -2.15 mV with
  50. Each run is 12 frames, 60 a corner and mode against 81.
