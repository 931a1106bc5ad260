# Filter OTA drew a milliampere with ib = 0

The filter is powered down by its bias sink alone, so the cell must draw almost nothing once ib stops. The first
cell read 1.1 mA at ss_cold and 2.7 mA at ff_cold with ib = 0, and 13.4 nA at ff_hot. All figures below come
from filter_ota_idd on the schematic.

- Cause: with no bias current every gate of the class-AB loop (pg, ng, vabn, vabp) is held only by devices that
  are off. At cold their currents are far below ngspice's abstol, and the operating point settled with pg at
  1.58 V and ng at 1.25 V, so both output devices conducted. Silicon would keep whatever the gates held when ib
  stopped, which is the quiescent current.
- Fix: a detector and four clamps. xmen, a bias unit gated by the ib node, holds en high while ib flows against
  a weak stack of four 0.3u/210u NMOS with their gates on AVDD, about 0.1 uA. When ib stops, the stack pulls en
  low and two inverters turn on clamps that put pg and vabp at AVDD and ng and vabn at AVSS. The stack's current
  is the only cost while the cell runs. Off, the cell draws 0.27 nA at ss_cold and 7.07 nA at ff_hot, where
  the output devices leak at zero gate voltage.
- Cause, second: the first detector had the pull-down gated by the ib node (two 0.3u/200u devices). When ib
  stopped, en fell through the inverter's threshold, and the large gate coupled that fall into the ib node.
  By then the ib node hangs on a diode that carries almost nothing, and the transient stopped at it at ff_cold
  and tt. The inverters, at minimum length, also drew 35 uA while en passed mid-rail. Fix: the pull-down's
  gates went to AVDD, and the inverters got lengths of 5 and 10 um.
- Bench: filter_ota_idd takes the powered-down current from a transient that starts with ib = 0, from 90 us to
  100 us, and then turns ib on. That reads 0.07 nA at ss_cold and 4.72 nA at ff_hot. The bench's ib node carries
  100 GOhm to ground, about 30 pA, for the off sink's leakage.
- Bench trap: a transient that powers the cell down from its operating point stopped with a time step too small
  at the ib node whenever en passed the inverter's threshold. By then the node hangs on a diode that carries
  almost nothing. With the leak, gmin at 1e-15 and the step held to 100 ns it ran at every corner in both modes
  and read 0.27 to 7.07 nA 200 us after ib stopped, since the ib node was still rising. It stopped again at tt
  in the fast mode once the subcircuit's lines had merely been reordered, so the bench no longer crosses that
  threshold with ib falling. Powering up crosses it while the diode already conducts.
