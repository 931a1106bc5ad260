# The tone's rectangular window on ideal codes

The tone bench reads one tone period, 1280 frame means of the pin, through a rectangular window. We found that on
a perfect DAC that window does not read the modulator's SQNR of about 118 dB, and what it reads depends on where the
window starts. The figures below come from the bit-true loop and the ideal DCT DAC in Python (imacal/codes.py and
imacal/tone.py at commit 578910e), with no circuit simulation, for the 1936 windows of the tone program that
start at frames 64 to 1999.

- The levels of 1528 windows sum to zero, 404 to +1 or -1, and four to +2 or -2. Where the sum is not zero the
  first integrator ends the window that many levels away from where it started, and the record is no longer
  periodic.
- On the levels themselves, the windows that sum to zero read 85.9 to 108.6 dB (median 101.9) and the others
  53.8 to 59.8 dB.
- On the ideal DAC's pin the DCT's state adds a second term of the same kind: over a window, the pin's frame
  means sum to the DAC levels' sum plus (a + 1/2)·(VO before the window − VO at its end), with a = 4. The
  windows that sum to zero read 63.6 to 104.5 dB (median 81.4; 59 under 70 dB), and the others 61.5 to
  112.6 dB. A zero sum of the levels is therefore needed but does not bound what a perfect DAC reads here.
- The bench's kept frames, 64 to 1343, sum to zero and read 99.8 dB on the levels and 85.06 dB on the ideal pin.

So the tone bench refuses a kept window whose levels do not sum to zero, and prints `ideal_sqnr_db` beside `sndr_db`:
the same measure on the ideal DAC's pin for the bit-true codes of its kept frames. The pin is held at the last
frame's VO until PH2 starts, half way through a fast frame, so each frame mean of the ideal pin is the mean of
two successive ideal VO values; against a synthetic record of an ideal DAC that settles in PH2 with 10 ns this
is within 2 mV.

Because a zero sum does not bound the ideal figure, an own row of signoff/imacal.toml, tone_window_ideal_sqnr,
holds `ideal_sqnr_db` at 84 dB or more: 20 dB above function_tone's limit, so the window's own leakage can move a
64 dB figure by 0.04 dB at most. Today's window meets it with 85.06 dB; a change of lead-in or stimulus that
moves the window must find another start frame that does.

The model's SNDR uses a periodic Blackman window over 51,200 frames (40 periods), signal bins 37 to 43 and band
bins 3 to 200, in imacal/spectrum.py. On the bit-true levels it reads 119.91 to 119.92 dB from each of 256
start frames after 2,000 frames of settling, against 119.68 dB for the Hann-squared measure of imacal/ntf.py over
256,000 frames of the same stream; a rectangular window on the same 51,200 frames reads 117.8 dB when the levels
sum to zero and 76.2 dB when they sum to +1.
