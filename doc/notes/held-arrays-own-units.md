# Held arrays read with another array's units

model_glitch holds nine switch arrays, one at each code's level, and the charge balance of each held frame
gives the charge that reaches VG at that level. The balance first took the units of model_array, another
instance. Without mismatch the two are the same, but in a mismatch sample each array draws its own units, so
each level's charge carried its array's unit draws against model_array's: at ss_cold up to 2.2 fC from one
code to the next at the middle codes, against a nominal table that runs smoothly over 0.85 fC. The model then
read 65.52 dB in the fast mode in sample 3, with 196 uV of H2 from the held charge alone.

Fix: after the transient the deck holds PH1 at DC and reads each array's capacitance on VREFP and on VREFN
at AC, through 0 V sources in its reference and VCM pins, and the balance takes them. The operating point of
ten cores with PH1 held failed until 1 TOhm shunts were set after the transient, since VG and the nodes
between open switches float at DC. Without mismatch the readings equal model_array's units to 0.01 fF, so the
nominal table did not move. In sample 3 the held charge alone now gives 81 uV of H2 and the model 67.56 dB.
