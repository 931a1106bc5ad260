# What moved when the DAC core was drawn

With the OTA, the level shifter and the switch array drawn, every bench simulates all five cells from their
extractions (capacitance, parallel fingers merged), and the wires between blocks carry the estimates of
spice/imacal_core.sp. We ran each bench below once at one corner, with `signoff sim`, on a90939f (the buffer and
bias extracted, the other blocks from their schematics with their wire estimates) and on the drawn core.

| figure | run | a90939f | drawn core |
|---|---|---|---|
| ota_pm, worst of ten | ota_loop, ff_cold, slow | 59.56 deg (kit devices as the PH2 network) | 58.43 deg (the drawn array held in PH2; signoff/ota.toml) |
| settling | settle, ss_hot | 63.8 ns | 95.0 ns; 63.0 to 95.0 ns over five corners (signoff/dct.toml) |
| midscale error, no mismatch | midscale, tt, fast | -0.20 mV | 5.05 mV |
| AVDD current | midscale, tt, fast | 831 uA | 847 uA |
| model_agreement | agree, ss_cold | 0.724 mV | 1.139 mV |
| sndr, no mismatch, fast / slow | sndr --samples 0, ss_cold | 73.17 / 79.78 dB | 71.05 / 74.18 dB |
| sndr, worst of 4 samples, fast / slow | sndr, ss_cold | 67.56 / 68.80 dB (CI of aff3d8b, whose held arrays read their own units) | 66.07 / 66.83 dB |
| sndr, worst of 4 samples, fast / slow | sndr, ss_hot | 66.58 / 66.50 dB (run alone, as the README says) | 66.72 / 67.01 dB |

- **Settling.** The drawn top-plate lines first slowed the units' joining of VO (doc/notes/switches-top-plate-
  lines-on-delay-stages.md). With drivers on them, VO now jumps up by about 0.3 V when the top plates join it
  and VG follows through CF before the OTA pulls both back, which costs about 30 ns at ss_hot against the
  schematic; 95 ns stays inside the 160 ns limit.
- **Midscale.** The four bottom-plate phases couple 12.8 to 13.9 fF each onto the VG side in the drawing, mostly
  through their own switches' gate wiring (`make coupling`), against none in the schematic. The sndr bench's
  charge-injection figure moves from -0.75 fC to -9.18 fC a frame at ss_cold, which is code-independent and shows
  as the +5 mV offset. Every bit, gated net and top-plate phase couples 0.0000 fF onto the VG side.
- **SNDR in the model.** The held charge that model_glitch reads at each code's level (the charge-balance residual
  of nine held arrays) spans 1.97 fC from level to level on the drawn core against 0.85 fC before, with the same
  shape (a rise to codes 5 and 6, a fall to code 8). With everything else from the drawn core and the old table,
  the model reads 73.25 dB fast and 80.11 dB slow at ss_cold; with the old unit capacitances, injection, glitch
  table or VG parasitic instead, it reads as the drawn core does within 0.2 dB (scratch runs of the model, not
  committed). So the held charge's level dependence is the term that moved; which drawn net carries it is not
  found yet.
- **Not run.** The whole-circuit tone at ss_cold and trtol 7 on the drawn core, which would tell whether the
  transistors lose the same 2 dB. We started `make tone CORNER=ss_cold TRTOL=7` at d39cea2 beside a CI run, at
  the lowest priority, and stopped it after 8 of its 24 segments for lack of time; it gave no figure.
