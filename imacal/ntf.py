import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import quad

from imacal.spectrum import sndr_db

ORDER = 3
OSR = 128
H_INF = 1.5
QUANTIZER_LEVELS = 9
MAX_LEVEL = 4
LEVEL_COUNTS = 8192  # DIN counts per quantizer level
FULL_SCALE = 32767
FORMULA_BITS = 3

# State scaling of the realization
C1_EXPONENT = -1
QUANTIZER_EXPONENT = 4

# Register widths, set from the peaks of the stability runs with one bit spare
X1_WIDTH = 20
X2_WIDTH = 20
X3_WIDTH = 22
SUM_WIDTH = 26

COEFFICIENTS_PATH = Path(__file__).resolve().parent.parent / "rtl" / "imacal_coefficients.svh"


# SIGNED-DIGIT COEFFICIENTS

def signed_digits(value, terms, lowest_exponent, highest_exponent=4):
    """Round value to at most `terms` signed powers of two, greedily."""
    digits = []
    rest = value
    for _ in range(terms):
        if rest == 0:
            break
        exponent = int(np.round(np.log2(abs(rest))))
        exponent = min(max(exponent, lowest_exponent), highest_exponent)
        sign = 1 if rest > 0 else -1
        digits.append((sign, exponent))
        rest -= sign * 2.0 ** exponent
    return tuple(digits)


def digits_value(digits):
    return sum(sign * 2.0 ** exponent for sign, exponent in digits)


def scale_by_digits(x, digits):
    """Integer product with a signed-digit coefficient, each term truncated as in the RTL."""
    total = 0
    for sign, exponent in digits:
        term = x << exponent if exponent >= 0 else x >> -exponent
        total += term if sign > 0 else -term
    return total


def digits_text(digits):
    parts = []
    for sign, exponent in digits:
        parts.append(("+ " if sign > 0 else "- ") + f"2^{exponent}")
    text = " ".join(parts)
    return text[2:] if text.startswith("+ ") else "-" + text[2:]


# LOOP STRUCTURE
# x1 += u - a1 v;  x2 += c1 x1 - g x3 - a2 v;  x3 += c2 x2(new) - a3 v;  v = Q(c3 x3)
# The third integrator takes the second one's updated value, so the resonator
# x2-x3 puts its zero pair exactly on the unit circle.

def loop_matrices(c1, c2, c3, g, a1, a2, a3):
    state = np.array([[1, 0, 0], [c1, 1, -g], [c1 * c2, c2, 1 - c2 * g]], dtype=float)
    feedback = np.array([-a1, -a2, -(a3 + c2 * a2)], dtype=float)
    output = np.array([0, 0, c3], dtype=float)
    return state, feedback, output


def loop_ntf(c1, c2, c3, g, a1, a2, a3):
    state, feedback, output = loop_matrices(c1, c2, c3, g, a1, a2, a3)
    zeros = np.linalg.eigvals(state)
    poles = np.linalg.eigvals(state + np.outer(feedback, output))
    return zeros, poles


def solve_feedback(c1, c2, c3, g, a1, target_poles, free):
    """Feedback gains that best place the loop's poles (least squares on the polynomial)."""
    target = np.real(np.poly(target_poles))

    def polynomial(gains):
        state, feedback, output = loop_matrices(c1, c2, c3, g, *gains)
        return np.real(np.poly(state + np.outer(feedback, output)))

    base_gains = [a1, 0.0, 0.0]
    if 0 in free:
        base_gains[0] = 0.0
    base = polynomial(base_gains)
    columns = []
    for index in free:
        gains = list(base_gains)
        gains[index] = 1.0
        columns.append(polynomial(gains) - base)
    matrix = np.array(columns).T[1:]
    solution, *_ = np.linalg.lstsq(matrix, (target - base)[1:], rcond=None)
    return solution


def out_of_band_gain(zeros, poles, points=8193):
    unit = np.exp(1j * np.linspace(0, np.pi, points))
    return float(np.max(np.abs(np.polyval(np.poly(zeros), unit) / np.polyval(np.poly(poles), unit))))


# DESIGN

def synthesize():
    from pydsm.delsig import synthesizeNTF

    zeros, poles, _ = synthesizeNTF(ORDER, OSR, 1, H_INF, 0.0)
    return np.asarray(zeros), np.asarray(poles)


@dataclass(frozen=True)
class Loop:
    c1: tuple
    c2: tuple
    g: tuple
    a2_counts: int
    a3_counts: int
    quantizer_shift: int
    widths: tuple = (X1_WIDTH, X2_WIDTH, X3_WIDTH)

    def values(self):
        """Coefficients in the level-unit form of loop_matrices (a1 = 1)."""
        return (
            digits_value(self.c1),
            digits_value(self.c2),
            2.0 ** -QUANTIZER_EXPONENT,
            digits_value(self.g),
            1.0,
            self.a2_counts / LEVEL_COUNTS,
            self.a3_counts / LEVEL_COUNTS,
        )


def realize(zeros, poles):
    """Unit-gain realization, then state scaling and signed-digit rounding."""
    zero_angle = float(np.max(np.angle(zeros)))
    g = 2 * (1 - np.cos(zero_angle))
    unit = solve_feedback(1, 1, 1, g, 0.0, poles, free=(0, 1, 2))
    a1 = unit[0]

    # Scale x1 by 1/a1 (so a1 = b1 = 1), x2 by c1/a1, x3 by 2^QUANTIZER_EXPONENT
    c1 = 2.0 ** C1_EXPONENT
    scale2 = c1 / a1
    scale3 = 2.0 ** QUANTIZER_EXPONENT
    c2_ideal = scale3 / scale2
    g_ideal = scale2 * g / scale3
    c2_digits = signed_digits(c2_ideal, 3, -8)
    g_digits = signed_digits(g_ideal, 2, -24)

    # Feedback gains again after rounding c2 and g
    a2, a3 = solve_feedback(
        c1, digits_value(c2_digits), 2.0 ** -QUANTIZER_EXPONENT, digits_value(g_digits), 1.0, poles, free=(1, 2)
    )
    exponent_floor = -int(np.log2(LEVEL_COUNTS))
    a2_counts = round(digits_value(signed_digits(a2, 3, exponent_floor)) * LEVEL_COUNTS)
    a3_counts = round(digits_value(signed_digits(a3, 3, exponent_floor)) * LEVEL_COUNTS)

    loop = Loop(
        c1=((1, C1_EXPONENT),),
        c2=c2_digits,
        g=g_digits,
        a2_counts=a2_counts,
        a3_counts=a3_counts,
        quantizer_shift=int(np.log2(LEVEL_COUNTS)) + QUANTIZER_EXPONENT,
    )
    ideal = {"a1": a1, "c2": c2_ideal, "g": g_ideal, "a2": a2, "a3": a3}
    return loop, ideal


def design():
    zeros, poles = synthesize()
    loop, ideal = realize(zeros, poles)
    return zeros, poles, loop, ideal


# BIT-TRUE LOOP

def saturate(value, width):
    high = (1 << (width - 1)) - 1
    low = -(1 << (width - 1))
    return high if value > high else low if value < low else value


def quantize(x3, shift):
    level = (x3 + (1 << (shift - 1))) >> shift
    return MAX_LEVEL if level > MAX_LEVEL else -MAX_LEVEL if level < -MAX_LEVEL else level


class Modulator:
    """Integer loop, bit for bit the RTL's imacal_modulator."""

    def __init__(self, loop):
        self.loop = loop
        self.state = [0, 0, 0]
        self.peaks = [0, 0, 0]
        self.saturations = [0, 0, 0]

    def step(self, word):
        loop = self.loop
        x1, x2, x3 = self.state
        width1, width2, width3 = loop.widths
        level = quantize(x3, loop.quantizer_shift)

        sum1 = x1 + word - level * LEVEL_COUNTS
        sum2 = x2 + scale_by_digits(x1, loop.c1) - scale_by_digits(x3, loop.g) - level * loop.a2_counts
        next2 = saturate(sum2, width2)
        sum3 = x3 + scale_by_digits(next2, loop.c2) - level * loop.a3_counts
        sums = (sum1, sum2, sum3)
        self.state = [saturate(sum1, width1), next2, saturate(sum3, width3)]

        for index, value in enumerate(sums):
            magnitude = abs(value)
            if magnitude > self.peaks[index]:
                self.peaks[index] = magnitude
            if value != self.state[index]:
                self.saturations[index] += 1
        return level

    def run(self, words):
        return np.array([self.step(int(word)) for word in words], dtype=np.int64)


class Dwa:
    """Data-weighted averaging over eight units, as imacal_dwa."""

    def __init__(self):
        self.pointer = 0

    def step(self, level):
        count = level + MAX_LEVEL
        mask = (1 << count) - 1
        therm = ((mask << self.pointer) | (mask >> (8 - self.pointer))) & 0xFF
        self.pointer = (self.pointer + count) % 8
        return therm


def logic_model(words, loop=None):
    """Levels and THERM per frame of imacal_logic after reset, given the word taken in each frame.

    The word taken in frame f enters the loop at the start of frame f + 1, and
    frame 0 (the first after reset) runs with an input of zero.
    """
    if loop is None:
        loop = design()[2]
    modulator = Modulator(loop)
    dwa = Dwa()
    inputs = [0] + [int(word) for word in words[:-1]]
    levels = []
    therms = []
    for word in inputs:
        level = modulator.step(word)
        levels.append(level)
        therms.append(dwa.step(level))
    return np.array(levels), np.array(therms)


# STIMULI AND FIGURES

def sine_words(amplitude_dbfs, tone_bin, length, settle=0):
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * tone_bin * np.arange(-settle, length) / length
    return np.round(amplitude * np.sin(phase)).astype(np.int64)


def bit_true_sqnr(loop, amplitude_dbfs, length=2**18, settle=4096, tone_bin=None):
    if tone_bin is None:
        tone_bin = length // (2 * OSR) // 5 | 1
    modulator = Modulator(loop)
    levels = modulator.run(sine_words(amplitude_dbfs, tone_bin, length, settle))[settle:]
    return sndr_db(levels, tone_bin, length // (2 * OSR), window="hann2"), modulator


def predicted_sqnr(zeros, poles, amplitude_dbfs):
    """Linear-model SQNR: uniform quantization noise of one level step shaped by the NTF."""

    def gain_squared(frequency):
        point = np.exp(2j * np.pi * frequency)
        return abs(np.prod(point - zeros) / np.prod(point - poles)) ** 2

    notch = float(np.max(np.angle(zeros))) / (2 * np.pi)
    band = 0.5 / OSR
    integral = quad(gain_squared, 0, band, points=[notch], limit=200)[0]
    noise = 2 * integral / 12
    signal = (MAX_LEVEL * 10 ** (amplitude_dbfs / 20)) ** 2 / 2
    return 10 * np.log10(signal / noise)


def formula_sqnr(order=ORDER, bits=FORMULA_BITS, osr=OSR):
    """Ideal SQNR of an N-bit quantizer in an L-th order loop with pure differentiator zeros."""
    return (6.02 * bits + 1.76 - 10 * np.log10(np.pi ** (2 * order) / (2 * order + 1))
            + (2 * order + 1) * 10 * np.log10(osr))


def overload_run(loop, overload_word=FULL_SCALE, overload_frames=4096, length=2**16, margin=1.1):
    """Full-scale word, then a -1 dBFS sine.

    Recovery is the frame after which every state stays within `margin` times
    the peaks that a fresh loop reaches on the same sine.
    """
    tone_bin = length // (2 * OSR) // 5 | 1
    sine = sine_words(-1, tone_bin, length, settle=length // 4)
    reference = Modulator(loop)
    reference.run(sine)
    limits = [margin * peak for peak in reference.peaks]

    modulator = Modulator(loop)
    modulator.run(np.full(overload_frames, overload_word))
    overload_saturations = list(modulator.saturations)
    overload_peaks = list(modulator.peaks)

    recovered_at = None
    levels = []
    for frame, word in enumerate(sine):
        levels.append(modulator.step(int(word)))
        inside = all(abs(value) <= limit for value, limit in zip(modulator.state, limits))
        if not inside:
            recovered_at = None
        elif recovered_at is None:
            recovered_at = frame
    after = np.array(levels[length // 4:])
    return {
        "overload_saturations": overload_saturations,
        "overload_peaks": overload_peaks,
        "recovery_frames": recovered_at,
        "sqnr_after": sndr_db(after, tone_bin, length // (2 * OSR), window="hann2"),
    }


# GENERATED RTL

def coefficients_text(loop):
    def scale_function(name, digits):
        terms = []
        for sign, exponent in digits:
            term = f"(x <<< {exponent})" if exponent > 0 else "x" if exponent == 0 else f"(x >>> {-exponent})"
            terms.append(("+ " if sign > 0 else "- ") + term)
        body = " ".join(terms)
        body = body[2:] if body.startswith("+ ") else "-" + body[2:]
        return (
            f"function automatic logic signed [SUM_WIDTH-1:0] {name}(input logic signed [SUM_WIDTH-1:0] x);\n"
            f"  return {body};\n"
            "endfunction\n"
        )

    width1, width2, width3 = loop.widths
    return (
        "// Generated by imacal/ntf.py (python3 -m imacal.ntf --write); do not edit.\n"
        f"localparam int LEVEL_COUNTS = {LEVEL_COUNTS};\n"
        f"localparam int MAX_LEVEL = {MAX_LEVEL};\n"
        f"localparam int X1_WIDTH = {width1};\n"
        f"localparam int X2_WIDTH = {width2};\n"
        f"localparam int X3_WIDTH = {width3};\n"
        f"localparam int SUM_WIDTH = {SUM_WIDTH};\n"
        f"localparam int QUANTIZER_SHIFT = {loop.quantizer_shift};\n"
        f"localparam int A2_COUNTS = {loop.a2_counts};  // a2 = {loop.a2_counts / LEVEL_COUNTS}\n"
        f"localparam int A3_COUNTS = {loop.a3_counts};  // a3 = {loop.a3_counts / LEVEL_COUNTS}\n"
        "\n"
        f"// c1 = {digits_text(loop.c1)}\n"
        + scale_function("scale_c1", loop.c1)
        + f"\n// c2 = {digits_text(loop.c2)}\n"
        + scale_function("scale_c2", loop.c2)
        + f"\n// g = {digits_text(loop.g)}\n"
        + scale_function("scale_g", loop.g)
    )


# REPORT

def report():
    zeros, poles, loop, ideal = design()
    realized_zeros, realized_poles = loop_ntf(*loop.values())
    band_edge = np.pi / OSR

    print("NTF: order 3, OSR 128, optimized zeros, synthesizeNTF (pydsm)")
    print(f"  out-of-band gain designed   = {out_of_band_gain(zeros, poles):.4f}")
    print(f"  out-of-band gain realized   = {out_of_band_gain(realized_zeros, realized_poles):.4f}")
    print(f"  zero pair at band fraction  = {np.max(np.angle(zeros)) / band_edge:.4f} designed, "
          f"{np.max(np.angle(realized_zeros)) / band_edge:.4f} realized")
    print(f"  pole radii realized         = {', '.join(f'{radius:.4f}' for radius in np.sort(np.abs(realized_poles)))}")
    print("Coefficients (level units, a1 = b1 = 1, c3 = 2^-%d):" % QUANTIZER_EXPONENT)
    print(f"  c1 = {digits_text(loop.c1)}")
    print(f"  c2 = {digits_text(loop.c2)} = {digits_value(loop.c2):.6f} (ideal {ideal['c2']:.6f})")
    print(f"  g  = {digits_text(loop.g)} = {digits_value(loop.g):.4e} (ideal {ideal['g']:.4e})")
    print(f"  a2 = {loop.a2_counts / LEVEL_COUNTS} (ideal {ideal['a2']:.4f})")
    print(f"  a3 = {loop.a3_counts / LEVEL_COUNTS} (ideal {ideal['a3']:.4f})")
    print(f"  widths x1 x2 x3 = {loop.widths} bits, saturating")

    print("SQNR at -1 dBFS (sine, 2^18 frames, Hann squared window):")
    print(f"  linear model of the realized NTF = {predicted_sqnr(realized_zeros, realized_poles, -1):.1f} dB")
    sqnr, _ = bit_true_sqnr(loop, -1)
    word_limit = 6.02 * 16 + 1.76 + 10 * np.log10(OSR) - 1
    print(f"  in-band limit of the 16-bit word alone = {word_limit:.1f} dB")
    print(f"  ideal_sqnr_db = {sqnr:.1f}  (bit-true loop fed with 16-bit words)")
    print(f"  formula_sqnr_db = {formula_sqnr():.2f}  (6.02 N + 1.76 - 10 log10(pi^2L / (2L + 1)) "
          f"+ (2L + 1) 10 log10(OSR), N = {FORMULA_BITS}, L = {ORDER}, OSR = {OSR})")

    print("SQNR against amplitude (bit-true, 2^18 frames):")
    best = None
    for amplitude in (-40, -20, -10, -6, -3, -2, -1.5, -1, -0.5):
        value, modulator = bit_true_sqnr(loop, amplitude)
        flag = " saturated" if any(modulator.saturations) else ""
        print(f"  {amplitude:6.1f} dBFS  {value:6.1f} dB{flag}")
        if best is None or value > best[1]:
            best = (amplitude, value)
    print(f"  peak_sqnr_db = {best[1]:.1f}  at {best[0]} dBFS")

    print("Stability, bit-true sine runs of 2^16 frames (peak |x| against the saturation limit):")
    limits = [(1 << (width - 1)) for width in loop.widths]
    for amplitude in (-1, -0.5):
        modulator = Modulator(loop)
        tone_bin = 2**16 // (2 * OSR) // 5 | 1
        modulator.run(sine_words(amplitude, tone_bin, 2**16))
        peaks = ", ".join(f"{peak}/{limit}" for peak, limit in zip(modulator.peaks, limits))
        print(f"  {amplitude:5.1f} dBFS  peaks {peaks}  saturations {sum(modulator.saturations)}")

    print("Static words, 2^16 frames each (mean of the last 3/4):")
    for word in (-FULL_SCALE - 1, -FULL_SCALE, -32000, -31500, -16384, -1, 0, 1, 16384, 31500, 32000, FULL_SCALE):
        modulator = Modulator(loop)
        levels = modulator.run(np.full(2**16, word))
        mean = levels[2**14:].mean() * LEVEL_COUNTS
        print(f"  {word:7d}  mean output {mean:10.1f} counts  saturations {sum(modulator.saturations)}")
    print("  Above about 3.9 levels the loop runs with x2 and x3 at their limits, but x1 never")
    print("  saturates, so the mean output still equals the word.")

    print("Overload recovery (word at full scale for 4096 frames, then -1 dBFS sine):")
    for word in (FULL_SCALE, -FULL_SCALE - 1):
        result = overload_run(loop, word)
        print(f"  word {word}: saturations during overload {result['overload_saturations']}, "
              f"states back within 1.1 times a fresh loop's peaks after {result['recovery_frames']} frames, "
              f"SQNR of the 2^16 frames that follow {result['sqnr_after']:.1f} dB")
    return loop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design the NTF and check the bit-true loop.")
    parser.add_argument("--write", action="store_true", help=f"rewrite {COEFFICIENTS_PATH.name}")
    arguments = parser.parse_args(argv)
    if arguments.write:
        loop = design()[2]
        COEFFICIENTS_PATH.write_text(coefficients_text(loop))
        print(f"wrote {COEFFICIENTS_PATH}")
        return
    report()


if __name__ == "__main__":
    main()
