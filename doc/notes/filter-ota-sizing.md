# Filter OTA sizing

imacal_filter_ota is the amplifier of the smoothing filter (architecture, section "The smoothing filter
(FILTER mode)"): four SC integrators and the follower that drives the mux use the same cell. Its size is set by
the kick of design review finding R39. A capacitor that joins an output from VCM pulls it by up to 300 mV
(integrator) or 700 mV (follower), and the output must be back within 0.1 mV at the end of PH2.

## Circuit

- One PMOS tail of 0.8 ib feeds both input pairs. Below vref, about 1.2 V under AVDD, the PMOS pair carries it.
  Above vref the switch xmps steers it through a one-to-one NMOS mirror into the NMOS pair. At either end of the
  input range one pair carries the whole tail, so gm and the loop's unity-gain frequency stay within 10% across
  0.43 to 2.57 V. At VCM the PMOS pair carries it. That is the cheaper side, since the NMOS pair's current is
  drawn a second time through the top mirror.
- Both pairs fold into a self-cascoded summing stage, in which each mirror or sink and its cascode share one
  gate, so the cell needs no cascode bias branch. A floating current source and the class-AB pair drive the
  output devices, as in imacal_buffer.
- The class-AB output stage recovers a kick at a fraction of its quiescent current. The Miller capacitors,
  0.5 pF with 9 kOhm from each output gate, carry the kick onto the gates at once, so the output devices pull
  back within about 10 ns. The rest of the settling is the main loop's decay.
- ib is sunk by the bias block: 2.5 uA slow and 7.5 uA fast at tt. With ib = 0 a detector (xmen against a weak
  stack xmoff1 to xmoff4) switches on clamps that hold the output devices and the class-AB biases off.

| port | use |
|---|---|
| avdd, avss | analog supply |
| inp, inn | inputs, 0.43 to 2.57 V as a follower at AVDD 3.0 V |
| out | output, 0.35 to 2.65 V |
| ib | bias current sunk by the bias block; 0 powers the cell down |

## Results

Every figure comes from the schematic, with the kit's junction areas, by `signoff sim filter/filter_ota.toml
BENCH` on this branch. The cell's ib is a share of imacal_bias's ib_ota (a half slow, a third fast), which
tracks the bias over corners. imacal_bias has no filter sink yet. Configuration I is the integrator: CI = 10 pF,
1.5 pF and 0.2 pF on inn, a 1 pF kick capacitor through 1 kOhm. Configuration F is the follower with a 1.5 pF
kick capacitor.

| figure | bench | result | limit |
|---|---|---|---|
| phase margin, tt, both configurations and modes, out at 0.43 / 1.5 / 2.57 V | filter_ota_loop | 68.8 to 75.3 deg | 60 |
| phase margin, every corner | filter_ota_loop | 65.7 deg (ff_hot, F, 2.57 V, fast) at least | 50 |
| unity-gain frequency, tt | filter_ota_loop | 5.3 (I) and 6.3 to 6.6 (F) MHz fast, 2.1 and 2.5 to 3.1 MHz slow | |
| open-loop gain at 10 Hz, tt | filter_ota_loop | 84.7 to 90.0 dB | 80 |
| kick error at 183 ns, fast, ss_cold | filter_ota_kick | 36 uV (F, 2.57 V) at most | 100 |
| kick error at 183 ns, fast, ss_hot | filter_ota_kick | 66 uV (I, 2.57 V) at most | 100 |
| kick error at 950 ns, slow, ss_cold and ss_hot | filter_ota_kick | 0.6 uV at most | 100 |
| AVDD current with ib, follower at VCM, tt | filter_ota_idd | 15.59 uA slow, 44.65 uA fast | 16, 50 |
| the same, follower input at 0.43 / 2.57 V, tt | filter_ota_idd | 14.51 / 18.75 uA slow, 42.27 / 52.78 uA fast | |
| AVDD current with ib = 0, every corner, both modes | filter_ota_idd | 0.07 (ss_cold) to 4.72 nA (ff_hot) | 10 |
| current 100 us after ib returns, against the operating point | filter_ota_idd | within 0.002% | 1% |
| input noise density at 1 kHz / 10 kHz, follower, tt | filter_ota_noise | 247 / 100 nV/rtHz slow, 203 / 72 nV/rtHz fast | |

The kick row runs at ss_hot as well as ss_cold. The architecture gives the figure at ss_cold, but this cell is
biased in weak inversion, where gm/Id falls with temperature, so ss_hot is its slowest corner (note
filter-ota-kick-at-ss-hot). In the integrator the output reaches 0.35 and 2.65 V at ss_cold with 86.0 dB and
90.5 dB of open-loop gain and 72 deg or more of margin. The noise is a .noise estimate and is mostly flicker.
At 125 C it reads 329 / 134 nV/rtHz slow and 267 / 94 nV/rtHz fast (ss_hot).

## Follower range and its crossover

A DC sweep of the follower from 0.3 to 2.7 V has no dead zone at any corner, and its slope stays within 0.9998
to 1.0085. Without mismatch the follower's error changes by 0.13 mV from 0.43 to 2.57 V at tt fast, and by
1.31 mV at ff_hot fast, and the open-loop gain falls to 79.5 dB between 2.1 and 2.3 V at ss_hot (fast mode). With mismatch the two
pairs' offsets differ. Over 8 mismatch samples at tt, the follower's error at 2.57 V minus that at 0.43 V has a
sigma of 1.66 mV in either mode. That step at vref is a distortion of the follower's signal. Four times the
pair area (attempt 8) brought it to 1.15 mV, at the cost of 7 degrees of margin and of the NMOS side's kick
settling. If the filter's THD cannot carry the step, the follower's input must stay on one side of vref, or the
pairs must grow.

## Attempts

Each row is one sizing, simulated at tt for the loop and current and at the slow corners for the kick.

| # | change | idd slow / fast, uA | least pm at tt, deg | worst kick, uV | outcome |
|---|---|---|---|---|---|
| 1 | two tails of 0.8 ib, 0.8 pF and 6 kOhm, output eight units | 17.25 / 49.84 | 64.7 | 209 (F, 2.57 V, ss_cold) | one pair alone at either end of the range is too slow |
| 2 | one tail switched at vabn; 0.4 pF, 9 kOhm, output six units | 15.83 / 42.63 | 53.1 | 34 | margin lost; the NMOS pair carries VCM and its current twice |
| 3 | switch level vref about 1.2 V below AVDD; output nine units | 16.22 / 46.58 | 65.9 | 2 | over the slow budget |
| 4 | output eight units | 15.47 / 44.53 | 65.9 | 2.2 | ib = 0 leaves a false state of 1.1 mA (filter-ota-powered-down-false-state) |
| 5 | power-down detector and clamps | 15.89 / 44.92 | 65.9 | 2.2 | the detector's pull-down draws 0.4 uA |
| 6 | pull-down as two 0.3u/200u devices | 15.60 / 44.65 | 65.9 | 2.2 | met; crossover step sigma 2.37 mV |
| 7 | input pairs at four times the area (80u/2u both) | 15.60 / 44.65 | 56.1 | 32 | the wide NMOS pair's gm runs the loop fast |
| 8 | NMOS pair 40u/4u | 15.60 / 44.65 | 61.4 | 59 | step 1.15 mV; margin thin, the long NMOS pair is slow |
| 9 | both pairs at twice the area (56u/1.4u, 28u/2.8u) | 15.60 / 44.65 | 63.7 | 105 (F, 2.57 V, ss_hot) | rings at ss_hot (filter-ota-kick-at-ss-hot) |
| 10 | Miller capacitors 0.5 pF | 15.60 / 44.65 | 68.8 | 66 | met |
| 11 | detector inverters long | 15.60 / 44.65 | 68.8 | 66 | the power-down transient still stops at ff_cold |
| 12 | detector pull-down gated by AVDD, four 0.3u/210u devices | 15.59 / 44.65 | 68.8 | 66 | met at every row; the cell as it stands |

Attempts 1 to 4 list the worst kick at ss_cold only, since ss_hot joined the kick runs at attempt 10. Attempt 9's
worst at ss_cold was 33 uV. Between sizings the benches were run again on an unchanged cell to mend them
(gmin and node sets for the operating point at ss_cold, the power-down transient), and single cases were
rerun with their waveforms written out. Neither is counted above.
