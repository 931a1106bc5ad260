# The buffer's margin at 2 kHz

The buffer's own 2 kHz tone at ss_cold in the fast mode reads -73.63 dBc, with H3 at 207.9 uV (-74.2 dBc). The
plan's budget (imacal architecture, After the specification: Margin at the worst corner) allows 100 uV of
slope-proportional H3 for the whole circuit. We found the mechanism, made three attempts at a fix and kept none
of them. The buffer stays as drawn at commit f186f37.

## How we ran it

- The sndr bench's buffer tone: benches/model_buffer_tone.sp as signoff writes it for
  `signoff sim signoff/imacal.toml sndr --corner ss_cold --samples 0`, copied outside the repository and run with
  the same header, the extracted bias and the buffer's schematic (or an edited copy of it). At f186f37 the
  schematic reads H3 207.8 uV against 207.9 uV for the extracted buffer, so the schematic stands in for the
  drawn buffer here. The other corners use the same deck with the corner's models, temperature and supply.
- Harmonics come from imacal/buffer_transfer.py (tone_harmonics and thd_dbc), as the bench reads them.
- buffer_pm and buffer_ring of an attempt: `signoff sim signoff/buffer.toml buffer_loop --corner ff_hot --at
  speed=1 --schematic` and `signoff sim signoff/imacal.toml buffer_ring --corner ff_hot --at speed=1 --samples 0
  --schematic`, with the attempt in spice/imacal_buffer.sp.
- Every figure below comes from the schematic without mismatch unless it says otherwise. We ran no attempt over
  the 16 samples, at the sndr bench itself, on a drawn layout, or at buffer_step, thd or midscale.

## Mechanism

The error is the input stage's gm falling where one pair turns off. The follower's error from rising and falling
slopes at the same level gives the loop's unity-gain frequency fu at each level (ss_cold, fast, 2 kHz tone):

| level, V | 0.45 | 0.55 | 0.65 | 0.75 | 0.85 to 1.95 | 2.05 | 2.15 | 2.25 | 2.35 to 2.55 |
|---|---|---|---|---|---|---|---|---|---|
| fu, MHz | 1.45 | 1.49 | 1.96 | 2.61 | 2.89 to 3.06 | 2.92 | 2.46 | 1.83 | 1.51 to 1.53 |

Below about 0.75 V the NMOS tail collapses (tailn at 0 V) and above about 2.05 V the PMOS tail reaches AVDD, so
fu halves near both ends of the tone's swing (0.43 to 2.57 V). The other candidates do not bear on it (these four
runs on the extracted buffer, with the extracted bias):

- Output stage and load: with the 10 kOhm load removed H3 reads 205.5 uV. The class-AB output's open-loop
  nonlinearity is not the cause.
- Source resistance: with an ideal source in place of the 1 kOhm rppd H3 reads 205.2 uV.
- Slope: H3 reads 52.0, 103.9, 207.9 and 415.7 uV at 0.5, 1, 2 and 4 kHz, proportional to frequency.
- Level: at half the amplitude (0.97 to 2.03 V, both pairs on throughout) H3 reads 0.7 uV.

More loop gain at 2 kHz from a smaller Miller capacitance would scale the whole error down, but it needs about
3.5 times the unity-gain frequency. buffer_pm (59.1 deg at ff_hot) and buffer_overshoot (9.02 % there) leave no
room for that. The lever is a flat gm over level.

## Attempts

Each attempt adds current switches to the input stage. A PMOS switch from tailp (gate on vcp) takes the PMOS
tail as the PMOS pair leaves its range, and an NMOS diode and mirror add that current to the NMOS tail. An NMOS
switch from tailn (gate on vcn) does the same for the NMOS pair. THD is the buffer tone's, in dBc. The baseline
row is f186f37.

| | change | H3 ss_cold fast, uV (dBc) | THD ss_cold fast / slow | THD tt fast | THD ss_hot fast | THD ff_hot fast / slow |
|---|---|---|---|---|---|---|
| baseline | | 207.8 (-74.2) | -73.64 / -81.69 | -82.55 | -78.30 | -93.06 / -106.41 |
| 1 | switches w=10u l=1u; mirrors 2.5 times into tailn and 2 times into tailp; bottom sinks 2.5 units; top mirror 96u/4u; floating sources 22u and 9u; a bleed on the PMOS diode | 50.7 (-86.5) | -81.66 / -91.05 | -77.62 | -73.49 | -78.28 / -82.79 |
| 2 | as 1 with the switches at w=4u l=2u (2u/4u and 1u/10u read 184.6 and 228.6 uV) | 106.7 (-80.0) | -77.97 / not run | -82.19 | -73.41 | -80.11 / not run |
| 3 | as 1 with the summing cascodes widened to 100u/1u (PMOS) and 50u/1u (NMOS) | 34.1 (-89.9) | -83.81 / not run | -81.13 | -77.19 | -82.16 / -90.51 |

Attempt 1 also read buffer_pm 71.56 deg, overshoot 0.098 % and ringing 0.0014 mV at ff_hot fast, and the
buffer drew 884 uA in buffer_ring (f186f37 in the same bench: 772.9 uA, overshoot 8.98 %). With the bias and the
OTA's diode, the quiescent AVDD current at tt, fast, 1.5 V rose from 572 to 643 uA. We did not measure these for attempts 2 and 3.

## Why none was kept

Attempts 1 and 3 meet the H3 budget at ss_cold, but they make the tone worse at tt, ss_hot and ff_hot, and the
sndr rows must not get worse at any corner. What goes wrong:

- Static offset steps. The boosted tails move the currents in the folded cascode, and the offset moves with
  them. At ss_hot the offset of attempt 1 rises from 0.006 mV at 0.3 V to 1.08 mV at 2.34 V (f186f37: 0.01 to
  0.15 mV). That is mostly H2, in phase with the tone: 118 uV at tt and 196 uV at ss_hot. With the wider cascodes
  of attempt 3 the step is 0.54 mV. buffer_handover_step's measure (imacal/buffer_transfer.py, on a 10 mV DC
  sweep at ss_hot) reads 0.26 mV for attempt 1 and 0.14 mV for attempt 3 without mismatch, against 0.08 mV.
- Take-over inside the range. The switches take over 0.3 to 0.4 V inside each pair's limit at ss_cold. At tt and
  at the ff corners the pairs cover the whole swing, and the switches add transitions that the baseline does not
  have. Switches with a higher gate drive take over later (attempt 2), but then the pair fades before the switch
  takes over, and H3 at ss_cold comes back.
- A dynamic bump. As a tail's current changes with level, the top mirror's gate (na) has to follow. Its
  capacitance turns the change into a differential current in phase with the slope, and fu read up to 4.2 MHz
  in the transitions against 2.95 MHz between them. The top mirror at 96u/4u (a quarter of the area of
  192u/8u, so twice the sigma of its Vth) halved the bump.

## Design failures met on the way

- Transient stopped with "timestep too small" at tt, fast mode, each time as the NMOS switch turned on.
  Cause: idle, the PMOS diode that takes the NMOS tail sat in deep subthreshold. Fix: a bleed of 1/80 unit
  (w=1u l=10u on vbn). The same bleed on the NMOS diode, gated from ib, stopped the tt slow run, so only the PMOS
  diode had one.
- With bottom sinks of 2 units and the PMOS tail boosted to 3.25 units, the floating source's branch ran dry at
  ff_cold in the low transition (nb ran towards na) and the transient stopped. Fix: sinks of 2.5 units.
- Sinks of 2.5 units pushed 2.5 units through the summing cascodes at the ends of the swing, which drove them
  towards triode at ff_hot and ss_hot (attempt 3 widens them).
- Sinks of 2 units dropped the class-AB quiescent current from 186 to 117 uA at ss_cold, because the floating
  sources carry more current. Fix: floating sources and class-AB control widened with the sinks (22u and 9u for
  2.5 units: 190, 259 and 387 uA at ss_cold, tt and ff_hot against 186, 250 and 369 uA).

## Next step

The current switches flatten gm, but only if the summing currents stay where they were. The current that a switch
adds to one pair's tail also has to go to the folding sinks (PMOS pair) or to the top sources (NMOS pair), from a
second mirror output, so that the cascodes, the floating sources and the offset do not see the boost. The
switches' gates need a reference that follows each pair's actual limit, so that at tt and at the ff corners they
stay off over the tone's swing. The budget's margin at ss_cold is still open.
