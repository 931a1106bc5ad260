# Buffer compensation, cascode headroom and offset

- Cause: plain Miller capacitors to the gates of the output devices gave 27 to 33 degrees of phase margin into
  100 pF. Fix: cascoded Miller compensation, with the capacitors returned to the folding nodes.
- Cause: at ff_hot in the fast mode the bias current is several times typical, and the cascode bias network left
  the summing cascodes in triode. Fix: wider summing devices and retuned bias replicas.
- Cause: the summing mirrors first had more gm than the input pairs and gave sigma(Vos) of 1.3 mV. Fix: longer
  mirror devices, and a PMOS tail 1.25 times the NMOS tail so the two pairs have equal gm. The equal gm also
  keeps the mirror offset out of the handover step.
