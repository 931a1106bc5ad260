# Layout: ota_loop stops without the buffer

- Cause: ota_loop holds the buffer (it follows VO into the pin load) as well as the bias and the OTA. A
  configuration that listed only imacal_bias and imacal_ota left imacal_buffer undefined, and ngspice stopped at
  "unknown subckt: xbuf ... imacal_buffer" without a figure.
- Fix: the configuration lists imacal_buffer as well, with its drawn layout and its extraction with the fingers
  merged, as signoff/buffer.toml does. Every block in the bench then has a layout, so ota_pm reads on the
  extracted layout: 59.89 deg worst of the ten corner and mode runs (ff_cold, slow mode).
