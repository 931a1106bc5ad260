import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "imacal_filter.sp"

# cap_cmim of the kit: area and edge capacitance
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 0.04e-15
BOLTZMANN = 1.380649e-23
BAND_EDGE = 1 / 256  # of fs

# Each capacitor by the nets it joins (PLUS, MINUS) in imacal_filter_network.
CAPACITORS = {
    ("va1", "vga1"): "ca1", ("vb1", "vgb1"): "cb1", ("va2", "vga2"): "ca2", ("vf", "vgb2"): "cb2",
    ("tin", "sa1"): "cin1", ("tb1", "sa1"): "cfb1", ("tb1", "sb1d"): "cd1", ("ta1", "sb1"): "c21",
    ("tb1", "sa2n"): "cin2", ("tf", "sa2"): "cfb2", ("ta2", "sa2"): "cd2", ("ta2", "sb2"): "c22",
}

# CHARGE INPUTS
# A charge into a virtual ground, in the phase when it arrives, that raises the integrator's output.
CHARGES = ("a1_ph2", "b1_ph1", "b1_ph2", "a2_ph1", "a2_ph2", "b2_ph1")
# Each switched capacitor's kT/C arrives where its bottom plate dumps.
KTC_INPUTS = {"cin1": "a1_ph2", "cfb1": "a1_ph2", "cd1": "b1_ph2", "c21": "b1_ph1",
              "cin2": "a2_ph1", "cfb2": "a2_ph2", "cd2": "a2_ph2", "c22": "b2_ph1"}
# An error on a node sampled at the end of phase 2 reaches each branch that samples it: (capacitor, charge
# input, sign, frames later).
SAMPLED = {
    "va1": (("c21", "b1_ph1", 1, 1),),
    "vb1": (("cfb1", "a1_ph2", -1, 0), ("cd1", "b1_ph2", -1, 0), ("cin2", "a2_ph1", 1, 1)),
    "va2": (("cd2", "a2_ph2", -1, 0), ("c22", "b2_ph1", 1, 1)),
    "vcopy": (("cfb2", "a2_ph2", -1, 0),),
}
STATES = ("va1", "vb1", "va2", "vf")

# AMPLIFIER NOISE
# An amplifier's noise moves its virtual ground and its output together at the end of a phase. Each capacitor
# from the virtual ground to another node then keeps a charge error; a damping capacitor across the amplifier
# sees both ends move and keeps none; each branch that samples the output takes the error. The output
# integrator's noise also reaches the pin directly. By amplifier and phase: (capacitors into the integrator,
# charge input), the sampled node, and the damping capacitor left out of its branches.
AMPLIFIER_NOISE = {
    ("a1", 2): (("cin1", "cfb1"), "a1_ph2", "va1", None),
    ("b1", 1): (("c21",), "b1_ph1", None, None),
    ("b1", 2): ((), None, "vb1", "cd1"),
    ("a2", 1): (("cin2",), "a2_ph1", None, None),
    ("a2", 2): (("cfb2",), "a2_ph2", "va2", "cd2"),
    ("b2", 1): (("c22",), "b2_ph1", None, None),
    ("f", 2): ((), None, "vcopy", None),
}


class ModelError(ValueError):
    pass


def cmim(width_um, length_um):
    return AREA_F_PER_UM2 * width_um * length_um + EDGE_F_PER_UM * 2 * (width_um + length_um)


def capacitors(path=CELL):
    """Every capacitor of the filter's network, summed by name, in farads, from the cell's netlist."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt imacal_filter_network\b.*?^\.ends", text, re.M | re.S)
    if not body:
        raise ModelError(f"{path}: no subcircuit imacal_filter_network")
    values = dict.fromkeys(CAPACITORS.values(), 0.0)
    pattern = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.M)
    for plus, minus, width, length in pattern.findall(body.group(0)):
        name = CAPACITORS.get((plus, minus))
        if name is None:
            raise ModelError(f"{path}: a capacitor from {plus} to {minus} has no place in the model")
        values[name] += cmim(float(width), float(length))
    missing = [name for name, value in values.items() if value == 0]
    if missing:
        raise ModelError(f"{path}: no capacitor for {', '.join(missing)}")
    return values


class FrameModel:
    """The filter's charge equations once a frame: VO taken in phase 1, states read in the gap."""

    def __init__(self, caps):
        self.caps = dict(caps)
        inputs = ("u",) + CHARGES
        self.a = np.column_stack([self._frame(np.eye(4)[i], {}) for i in range(4)])
        self.b = np.column_stack([self._frame(np.zeros(4), {name: 1.0}) for name in inputs])
        self.inputs = inputs

    def _frame(self, state, drive):
        c = self.caps
        va1, vb1, va2, vf = state
        q = {name: drive.get(name, 0.0) for name in CHARGES}
        # phase 1: CIN1 samples VO; C21, CIN2 and C22 dump what they took in phase 2
        vb1_new = vb1 + (c["c21"] * va1 + q["b1_ph1"]) / c["cb1"]
        va2_new = va2 + (c["cin2"] * vb1 + q["a2_ph1"]) / c["ca2"]
        vf_new = vf + (c["c22"] * va2 + q["b2_ph1"]) / c["cb2"]
        # phase 2: CD1 damps B1, A1 takes CIN1 and CFB1, CD2 damps A2 with CFB2
        vb1_new = (c["cb1"] * vb1_new + q["b1_ph2"]) / (c["cb1"] + c["cd1"])
        va1_new = va1 + (c["cin1"] * drive.get("u", 0.0) - c["cfb1"] * vb1_new + q["a1_ph2"]) / c["ca1"]
        va2_new = (c["ca2"] * va2_new - c["cfb2"] * vf_new + q["a2_ph2"]) / (c["ca2"] + c["cd2"])
        return np.array([va1_new, vb1_new, va2_new, vf_new])

    def poles(self):
        return np.linalg.eigvals(self.a)

    def gain(self, frequency, source="u", state="vf"):
        """Complex gain from one input to one state at frequencies in units of fs."""
        column = self.b[:, self.inputs.index(source)]
        row = STATES.index(state)
        result = []
        for value in np.atleast_1d(frequency):
            z = np.exp(2j * np.pi * value)
            result.append(np.linalg.solve(z * np.eye(4) - self.a, column)[row])
        return np.array(result)

    def in_band_power(self, gains, points=2001):
        """Output power in band of a white input of unit variance a frame, from its gain on a grid."""
        frequency = np.linspace(0, BAND_EDGE, points)
        return 2 * np.trapezoid(np.abs(gains(frequency)) ** 2, frequency)

    def ktc_uv(self, kelvin):
        """In-band kT/C noise at vf, each switched capacitor 2kTC a frame into its virtual ground."""
        power = 0.0
        for name, charge in KTC_INPUTS.items():
            variance = 2 * BOLTZMANN * kelvin * self.caps[name]
            power += variance * self.in_band_power(lambda f, charge=charge: self.gain(f, charge))
        return np.sqrt(power) * 1e6

    def sampled_gain(self, node, frequency, leave_out=None):
        """Complex gain to vf of an error on a node at each of its sampling edges, frequency in units of fs."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        z = np.exp(2j * np.pi * frequency)
        total = np.zeros(frequency.size, dtype=complex)
        for capacitor, charge, sign, delay in SAMPLED[node]:
            if capacitor != leave_out:
                total += sign * self.caps[capacitor] * z ** -delay * self.gain(frequency, charge)
        return total

    def amplifier_gain(self, amplifier, phase, frequency):
        """Complex gain to vf of an amplifier's noise at the end of one phase, a new value each frame."""
        capacitors, charge, node, damping = AMPLIFIER_NOISE[(amplifier, phase)]
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = np.zeros(frequency.size, dtype=complex)
        if capacitors:
            total -= sum(self.caps[name] for name in capacitors) * self.gain(frequency, charge)
        if node:
            total += self.sampled_gain(node, frequency, leave_out=damping)
        return total

    def amplifier_slow_gain(self, amplifier, frequency):
        """Gain to vf of an amplifier's slow noise, the same in both phases; the output integrator's reaches
        the pin directly too."""
        phases = [phase for name, phase in AMPLIFIER_NOISE if name == amplifier]
        if not phases:
            raise ModelError(f"no amplifier {amplifier!r}")
        total = sum(self.amplifier_gain(amplifier, phase, frequency) for phase in phases)
        return total + (1 if amplifier == "b2" else 0)

    def sampled_noise_uv(self, node, rms_v):
        """In-band noise at vf of a white error of rms_v on a node at each of its sampling edges."""
        return rms_v * np.sqrt(self.in_band_power(lambda f: self.sampled_gain(node, f))) * 1e6
