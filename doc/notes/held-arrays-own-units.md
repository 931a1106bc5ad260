# Held arrays read with another array's units

model_glitch holds nine switch arrays, one at each code's level, and the charge balance of each held frame
gives the charge that reaches VG at that level. The balance takes the units of model_array, another instance.
Without mismatch the two are the same, but in a mismatch sample each array draws its own units, so each
level's charge carries its array's unit draws against model_array's: at ss_cold up to 2.2 fC from one code to
the next at the middle codes, against a nominal table that runs smoothly over 0.85 fC. The model then reads
65.52 dB in the fast mode in sample 3, with 196 uV of H2 from the held charge alone.

Attempt: after the transient the deck held PH1 at DC and read each array's capacitance on VREFP and on VREFN
at AC, through 0 V sources in its reference and VCM pins, with 1 TOhm shunts set after the transient for the
operating point. At tt, ss_cold and ff_cold it worked (the readings equal model_array's units to 0.01 fF
without mismatch, and sample 3 at ss_cold read 67.56 dB with 81 uV of H2 from the held charge). At 125 C the
operating point's gmin stepping failed without an error, every array read no units, and the bench stopped on
its own check in CI (commit aff3d8b, 8 of 20 sndr runs at ss_hot and ff_hot).

Not fixed: the AC reading is reverted, and the sndr rows over samples carry this term. The next step is an
operating point that converges at 125 C, for example from the transient's last state with PH1 forced, or a
measure of each array's units in its own transient.
