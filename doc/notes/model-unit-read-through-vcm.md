# Model: unit 0 read 10 fF large through VCM's track

- Cause: model_array reads each unit as the current through VCM with 1 V on VREFP and the unit's bit set.
  In the first drawing of the switch array VCM's Metal4 track lay next to unit 0's top-plate track (11.2 fF),
  and after a first reorder still 3 tracks above it, with nothing between them over the bottom-plate bank
  (2.8 fF). That coupling returns through VCM, so unit 0 read 294.6 fF against 284.4 to 286.1 fF for the others
  at ss_cold. It is no unit capacitance: in phase 2 it carries no charge to VG. The held-charge table, a
  balance against these units, then jumped by 22 fC between codes 0 and 1, model_agreement read 7.96 mV at
  code 1 (limit 2 mV), and sndr at ss_cold read 54.0 dB in the fast mode (`signoff sim signoff/imacal.toml
  sndr --corner ss_cold --samples 0`).
- Fix: VCM's track moves above the phase tracks, where no top-plate track runs beside it. Each top plate
  now couples 0.47 to 0.53 fF onto VCM.
