# imacal

imacal is an oversampled calibration DAC for IHP SG13G2. A third-order, 9-level digital modulator with
data-weighted averaging (DWA) drives a 9-level direct-charge-transfer (DCT) switched-capacitor DAC of eight
250 fF units and an 8 pF feedback capacitor, whose two-stage Miller OTA output is buffered to the pin by a
rail-to-rail class-AB buffer. The full scale is 2.4 Vpp about 1.5 V, the oversampling ratio is 128, and the SPEED
pin selects a 2 kHz band at 512 kHz or a 10 kHz band at 2.56 MHz.

```
 DIN[15:0] ─► modulator ─► DWA ─► THERM[7:0] ─┐          VREFP VREFN VCM
 CLK, RST_N ─► phase gen ─► PH1, PH2 ──────────┼─► level ─► switches + 8·Cu ─► VG ─┐
 SPEED ─► sync ─► SPEED_Q ─────────────────────┘  shifters   CF from VG to VO      OTA ─► VO ─► buffer ─► OUT
                         (logic, DVDD)               (AVDD)                 bias ─┘              (10 kΩ ∥ 100 pF)
```

## Results

RESULTS_TABLE

## Use

The project needs ngspice, Icarus Verilog, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the project's machines. Only a run that ends
in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

The test command, which CI runs after `.ci/run` has installed the packages, is:

```
make check
```

It builds the logic for the co-simulation, runs the project's pytest tests, then runs `signoff run` whole on every
configuration in signoff/ and prints signoff/pending.

| target | what it does | figures from |
|---|---|---|
| `make typ SPEED=slow` or `SPEED=fast` | the whole circuit at typical: midscale and levels, and the tone in the fast mode | schematic |
| `make corners` | every bench at every corner and mismatch sample (`signoff run --only spec`) | schematic |
| `make logic` | the NTF script, the logic bench and the reset test | RTL and bit-true model |
| `make check` | tests and sign-off, as CI runs them | schematic |
| `make layout`, `make extract` | not built yet: the drawn buffer is listed in signoff/pending | |
| `make sndr SPEED=slow` or `SPEED=fast` | not built yet: the real-number model is listed in signoff/pending | |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: imacal_bias, imacal_ota, imacal_lvlshift, imacal_switches, imacal_buffer, and the composition imacal_core |
| rtl/ | the logic: phase generator, synchronisers, modulator, DWA, and the coefficients written by imacal/ntf.py |
| benches/ | ngspice decks, their shared fixtures, the co-simulation wrapper and post scripts |
| imacal/ | the NTF design and bit-true loop, the wrdata reader, code and spectrum measures |
| signoff/ | the locked limits, the configurations and the pending list |
| tests/ | pytest tests, logic testbenches and planted faults |
| doc/ | the design review table and notes on design failures |

## Benches

BENCH_TABLE
