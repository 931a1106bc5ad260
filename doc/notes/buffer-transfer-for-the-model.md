# The buffer's transfer for the model

The model takes the pin as the buffer's transfer of the held VO (architecture, Model). imacal/buffer_transfer.py
runs the extracted buffer and bias alone, with about 1 kOhm of source and the pin load, in two decks a mode:
benches/model_buffer_dc.sp (DC sweep 0.2 to 2.8 V in 1 mV, then .noise at 1.5 V on Sparse) and
benches/model_buffer_tone.sp (the -1 dBFS tone, half a period to settle, then two whole periods with at least
500 time points a period). Both modes together take 7 to 9 s of CPU at every corner, of which the two
transients take 3 to 4.5 s.

- The dynamic correction c_k gives each harmonic 2 to 5 the transient's magnitude with the static curve's
  sign: c_k = (|X_k| - |S_k|) sign(S_k), added as c_k T_k((VO - 1.5 V)/amplitude).
- Without mismatch the static curve is nearly straight (static THD -100 to -131 dBc at tt, ss_cold and
  ff_hot), and the transient's THD is 17 to 27 dB higher, its harmonics mostly in quadrature with the
  static ones: the part that depends on frequency carries the buffer's distortion. It is largest at ss_cold
  in the fast mode, c_3 = 206 uV (-74 dBc).
- In the samples whose step exceeds 0.2 mV the step dominates: static and tone THD agree within 0.6 dB in
  the slow mode and 2.9 dB in the fast mode.

| largest abs(c_k), uV, over the runs of a corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| slow mode | 11 | 79 | 19 | 10 | 4 |
| fast mode | 42 | 206 | 82 | 31 | 13 |

## Checks against the benches

We ran the module at tt, ss_cold and ff_hot, and in mismatch samples 1 to 4 at every corner and 9 at tt.

| figure | module | bench |
|---|---|---|
| step, tt, slow / fast | 0.0072 / 0.0202 mV | buffer_step 0.0072 / 0.0202 mV |
| step, ss_cold, slow / fast | 0.0129 / 0.0210 mV | buffer_step 0.0129 / 0.0210 mV |
| step, ff_hot, slow / fast | 0.0005 / 0.0063 mV | buffer_step 0.0005 / 0.0063 mV |
| step, tt sample 9, slow / fast | 0.4411 / 0.3996 mV | buffer_step 0.4411 / 0.3996 mV |
| offset, tt sample 4, slow | -0.5075 mV | buffer_step -0.5075 mV |
| THD 2 to 9, 1 kHz, 1.2 V, slow, ss_cold | -71.74 dBc (the tone deck) | thd -71.74 dBc |

The 1 mV sweep reads the buffer_step figures within 0.2 uV. At the model's tone (400 Hz, 1.07 V) ss_cold reads
-81.7 dBc in the slow mode against thd's -71.7 dBc at 1 kHz and 1.2 V.

The buffer_handover_step row samples tt alone. At ss_cold the same draws step further: sample 4 reads 0.87 mV
in the slow mode (0.31 mV at tt), and samples 3 and 4 read -68.4 dBc tone THD in the fast mode. The sndr rows
run these samples.

## Tolerance

Against a run at reltol 1e-6 (vntol 1e-7, abstol 1e-13) with 2000 time points a period, at ss_cold and in
sample 9 at tt, every c_k moved by 0.03 uV at most and the step, offset and THD figures not at the printed
digits. The DC sweep at reltol 1e-7 moved the pin by 0.001 uV at most.

## Noise

The noise figure is the mean density over the band, sqrt of the integrated output noise over its width (10 Hz
to 2 kHz slow, 10 Hz to 10 kHz fast): 51 to 80 nV/rtHz slow and 27 to 42 nV/rtHz fast, much of it flicker
noise (400 nV/rtHz at 10 Hz, tt, slow). It includes the 1 kOhm source resistor (4 nV/rtHz) and the load.
