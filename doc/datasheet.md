# imacal: oversampled calibration DAC, IHP SG13G2

imacal turns a 16-bit two's-complement word into a voltage at an external pin, for bridge excitation and test
levels in a sensor interface. A third-order, 9-level digital modulator with data-weighted averaging (DWA) drives
a 9-level direct-charge-transfer (DCT) switched-capacitor DAC. A two-stage Miller OTA holds the DCT's output, and
a rail-to-rail class-AB buffer drives it to the pin. The output spans 0.3 to 2.7 V (2.4 Vpp about 1.5 V), the
oversampling ratio is 128, and the SPEED pin selects a 2 kHz band or a 10 kHz band.

```
 DIN[15:0] ─► modulator ─► DWA ─► THERM[7:0] ─┐          VREFP VREFN VCM
 CLK, RST_N ─► phase gen ─► PH1, PH2 ──────────┼─► level ─► switches + 8·Cu ─► VG ─┐
 SPEED ─► sync ─► SPEED_Q ─────────────────────┘  shifters   CF from VG to VO      OTA ─► VO ─► buffer ─► OUT
                         (logic, DVDD)               (AVDD)                 bias ─┘              (10 kΩ ∥ 100 pF)
```

In each frame the eight 250 fF units charge to VREFP or VREFN by their thermometer bits (PH1) and then share
that charge with the 8 pF feedback capacitor around the OTA (PH2). The output follows
H(z) = 1/(1 + a − a·z⁻¹) with a = CF/ΣCu = 4, a first-order low-pass with its pole at 0.8, which needs no reset
switch. DWA rotates the units, so their mismatch is shaped out of the band.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD, DVSS | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VREFP, VREFN, VCM | input | analog | references, 2.7, 0.3 and 1.5 V, from a low-impedance source with 100 nF at the pin |
| CLK | input | DVDD | 20.48 MHz in both modes |
| RST_N | input | DVDD | asynchronous assert, synchronous release |
| SPEED | input | DVDD | 0 for the slow mode, 1 for the fast mode; asynchronous |
| DIN[15:0] | input | DVDD | two's complement; ±32767 maps to ±1.2 V about VCM |
| DIN_TAKE | output | DVDD | high for one CLK period when DIN is taken |
| OUT | output | pin | 0.3 to 2.7 V into 10 kΩ ∥ 100 pF |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 125 | °C |
| CLK | | 20.48 | | MHz |
| load at OUT | | 10 kΩ to 1.65 V ∥ 100 pF | | |

VREFP, VREFN and VCM must stay between AVSS and AVDD. A reference applied while AVDD is down forward-biases the
reference switches' junctions to their wells: in the power-up bench, 2.7 V at VREFP with AVDD at 0 V drew about
10 mA. The references should come from sources supplied by AVDD, or follow it up.

## Modes

| SPEED | frame rate | frame | band | tone of the SNDR rows | AVDD current (tt) |
|---|---|---|---|---|---|
| 0, slow | 512 kHz | 40 CLK periods | 2 kHz | 400 Hz | 261 µA |
| 1, fast | 2.56 MHz | 8 CLK periods | 10 kHz | 2 kHz | 831 µA |

SPEED is synchronised by two flip-flops and takes effect at the next frame start, where the bias of the OTA and
the buffer changes with the frame length. The modulator, the DWA pointer and the output keep their state
across the change.

## Power-up and reset

- The supplies may come up in either order. The switch array gates PH1 and PH2 against each other again on
  AVDD, so the references are never shorted through the units while DVDD is absent, and the bias starts within
  the supply ramp at every corner.
- RST_N low clears the modulator, the DWA pointer and the phase generator and holds PH1 and PH2 low. No output of
  the logic is unknown after reset.
- RST_N is released through two flip-flops, so the first frame starts within three CLK edges after it rises,
  and DIN_TAKE marks every frame's input word from then on.
  The output reaches a new word through the DCT's pole, 0.8ᵏ of a step remaining after k frames, so it settles
  to within 0.1% in 31 frames (60 µs in the slow mode, 12 µs in the fast mode).

## Electrical characteristics

Over AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V and −40 to 125 °C, at the five corners of signoff/imacal.toml
(tt at 3.3 V, 1.2 V and 27 °C; slow process with high passives at 3.0 V, 1.08 V, −40 and 125 °C; fast process
with low passives at 3.6 V, 1.32 V, −40 and 125 °C), from the CI run of commit b353355 on 2026-12-25, every leaf block simulated from its extracted layout and the
wires between blocks estimated. Min and
max are over the corners (and the mismatch samples where the row has them), typ is tt, the median of its samples
where it has them. An empty cell was not measured at that end. The README's results table gives the same
figures with the corner that limits each row.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| SNDR, slow mode | 400 Hz at −1 dBFS, 5 corners × 4 mismatch samples | 63.9 | 69.5 | 75.0 | dB | model, block runs extracted |
| SNDR, fast mode | 2 kHz at −1 dBFS, 5 corners × 4 mismatch samples | 64.3 | 68.7 | 72.3 | dB | model, block runs extracted |
| SNDR, whole circuit | 2 kHz at −1 dBFS, one tone period, fast mode, trtol 50 (CI) | | 72.18 | | dB | extracted |
| SNDR, whole circuit | the same at trtol 7, tt and ss_cold (`make tone`, c5c47bc) | 71.93 | 75.82 | | dB | schematic, buffer and bias extracted |
| SNDR, model on the same codes | the same measure, tt and ss_cold (`make model-tone`, c5c47bc) | 72.39 | 76.88 | | dB | model, block runs on the schematic |
| model against transistors | settled level, nine codes | | 0.59 | 1.12 | mV | model and transistors, extracted |
| static level error | five words from −0.9 to +0.9 of full scale, both modes | | 2.00 | 3.07 | mV | extracted |
| midscale error | mean ± 3σ, 16 mismatch samples, both modes (tt) | −0.84 | | 8.37 | mV | extracted |
| AVDD current, slow mode | midscale, 10 kΩ to 1.65 V (tt) | | 265 | | µA | extracted |
| AVDD current, fast mode | midscale, 10 kΩ to 1.65 V (tt) | | 851 | | µA | extracted |
| charge-transfer settling | all units VREFN to VREFP, to 1.2 mV, fast mode | 63.5 | 74.6 | 95.7 | ns | extracted |
| buffer THD | 2.4 Vpp at 1 kHz, AVDD 3.0 V, slow mode | −82.8 | −75.1 | −71.7 | dBc | extracted |
| buffer phase margin | unity gain into 100 pF, both modes | 59.1 | 62.6 | 64.9 | deg | extracted |
| OTA phase margin | phase-2 loop with its load, both modes | 58.4 | 70.0 | 81.1 | deg | extracted |
| buffer overshoot | full-scale and one-level steps | 3.1 | 5.5 | 9.0 | % | extracted |
| buffer handover step | 16 mismatch samples, both modes (tt) | 0.02 | 0.20 | 0.44 | mV | extracted |
| bias start-up | after a 10 µs supply ramp | | 0 | 0 | µs | extracted |
| reference current, one supply up | either power-up order | | | 0.00006 | µA | extracted |
| logic timing slack | routed, slow and fast corners, 5% derate | setup 33.58, hold 0.119 | | | ns | routed layout |

The whole-circuit SNDR in CI comes from a deck run at a truncation tolerance of 50, which reads the circuit
low; the same tone at the usual tolerance of 7, run outside CI on the schematic core, reads 75.82 dB at tt and
71.93 dB at ss_cold, and 72.02 dB at ss_cold at trtol 3 (doc/notes/converged-tones.md). The model on the same
codes agreed with it within 12.0 uV at tt and 20.4 uV at ss_cold at each of H2 to H5, and read 0.5 to 1 dB
higher (doc/notes/confirmed-sndr.md). Neither has been run on the drawn core to its end.

The slow mode's SNDR at its worst, 63.9 dB at ff_hot in mismatch sample 3, is under the specification's 64 dB
(README, Results).

The model's noise is an estimate: ngspice's transient is silent, so the in-band density of the OTA, the units'
kT/C and the buffer from `.noise` at the operating point is added to the model as seeded samples a frame.

## Curves

The model's pin spectrum at −1 dBFS in both modes, at tt with the parameters of that corner's block runs:

![model spectrum](plots/model_spectrum.png)

SNDR against input amplitude, from the same model:

![SNDR against amplitude](plots/sndr_amplitude.png)

The buffer's pin spectrum in the THD bench (2.4 Vpp at 1 kHz, AVDD 3.0 V, slow mode) at ss_cold, its worst
corner, on the extracted layout:

![buffer THD](plots/buffer_thd.png)

The largest charge transfer, all eight units from VREFN to VREFP, fast mode, at tt:

![settling](plots/settling.png)

`make datasheet` draws the four curves with doc/datasheet_plots.py from runs at the corners named. The committed
curves come from `make datasheet` at commit e441786; the circuits, the model and the sndr, thd and settle benches
behind them have not changed since.

## Layout

Every leaf block is drawn (layout/README.md); the composition of the core is not, so its area is given as the
sum of its cells' bounding boxes, without the space between them and without the logic. The sizes are those of
the GDS that `make layout` drew at the commit that added the level shifter's keepers (doc/notes/powerup-phase-
gating-with-dvdd-absent.md).

| cell | size | area | instances |
|---|---|---|---|
| buffer | 797.4 × 201.1 µm | 160,381 µm² | 1 |
| switch array with its units and CF | 722.5 × 215.2 µm | 155,450 µm² | 1 |
| bias | 257.0 × 45.7 µm | 11,745 µm² | 1 |
| OTA | 152.3 × 75.4 µm | 11,485 µm² | 1 |
| level shifter | 43.8 × 24.2 µm | 1,061 µm² | 11 |
| analog cells in all | | 350,729 µm² (0.351 mm²) | |

![buffer layout](imacal_buffer_layout.png)

![switch array layout](imacal_switches_layout.png)

![bias layout](imacal_bias_layout.png)

![OTA layout](imacal_ota_layout.png)

![level shifter layout](imacal_lvlshift_layout.png)
