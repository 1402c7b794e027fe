"""Bench sources for the lane decks"""

import re

import numpy as np

from haglane.prbs import prbs7

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_TIME = 8 * UI
PIN_ADVANCE = 11

# start-up, shared by every lane deck so absolute times carry over
# The clock pad rests high until the serializer's first zeros reach it, about 0.8 ns after CLOCK_START.
# The RX reset must end after the sampling clocks have gone low and before the first 1010 edge arrives,
# or the odd deserialiser counts first and every word comes out with its bits paired wrongly.
RESET_TX_END = 50e-12
CLOCK_START = 100e-12
RESET_RX_END = 1.25e-9
PATTERN_START = 0.6e-9
DATA_ADVANCE = 60e-12
EDGE = 12e-12
SOURCE_OHMS = 100


def _points(levels, start, step, edge):
    """PWL corner points for levels held step apart from start, each change taking edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = start + index * step
            points += [(moment - edge / 2, levels[index - 1]), (moment + edge / 2, levels[index])]
    return points


def pwl(name, node, levels, start, step, edge=EDGE, ohms=SOURCE_OHMS):
    """A PWL source through a series resistor: a bench driver with a real edge and impedance."""
    text = " ".join(f"{moment * 1e12:.3f}p {level}" for moment, level in _points(levels, start, step, edge))
    return f"V{name} {node}_src 0 PWL({text})\nR{name} {node}_src {node} {ohms}\n"


def _tau(edge):
    """The tanh time constant whose 10 to 90 % time matches that of a linear edge of the given length."""
    return 0.8 * edge / (2 * np.arctanh(0.8))


def smooth(name, node, levels, start, step, edge=EDGE, ohms=SOURCE_OHMS):
    """A behavioural source through a series resistor, each change a tanh edge.

    A PWL corner is a breakpoint, and ngspice restarts at a tenth of the step after every one. These
    edges have no corners, so the bench drivers set no breakpoints.
    """
    tau = _tau(edge)
    terms = [f"{levels[0]:g}"]
    for index in range(1, len(levels)):
        change = levels[index] - levels[index - 1]
        if change:
            moment = start + index * step
            terms.append(f"{change / 2:+g}*(1+tanh((time-{moment:.6e})/{tau:.4e}))")
    lines = [" ".join(terms[k:k + 4]) for k in range(0, len(terms), 4)]
    return f"B{name} {node}_src 0 V=" + "\n+ ".join(lines) + f"\nR{name} {node}_src {node} {ohms}\n"


def clocks():
    """The 8 GHz bench clock with tanh edges, held low (its complement high) until CLOCK_START, and the two
    resets."""
    gate = CLOCK_START - CLOCK_PERIOD / 4
    omega = 2 * np.pi / CLOCK_PERIOD
    swing = f"tanh({1 / (omega * _tau(EDGE)):.4f}*sin({omega:.6e}*(time-{CLOCK_START:.6e})))"
    text = f"Bck8 ck8_src 0 V=time<{gate:.6e} ? 0 : {{vdd}}*(1+{swing})/2\nRck8 ck8_src ck8 {SOURCE_OHMS}\n"
    text += f"Bck8b ck8b_src 0 V=time<{gate:.6e} ? {{vdd}} : {{vdd}}*(1-{swing})/2\nRck8b ck8b_src ck8b {SOURCE_OHMS}\n"
    text += f"Vrst_tx rst_tx_src 0 PWL(0 {{vdd}} {RESET_TX_END * 1e12:g}p {{vdd}} {(RESET_TX_END + EDGE) * 1e12:g}p 0)\n"
    text += f"Rrst_tx rst_tx_src rst_tx {SOURCE_OHMS}\n"
    text += f"Vrst_rx rst_rx_src 0 PWL(0 {{vdd}} {RESET_RX_END * 1e12:g}p {{vdd}} {(RESET_RX_END + EDGE) * 1e12:g}p 0)\n"
    text += f"Rrst_rx rst_rx_src rst_rx {SOURCE_OHMS}\n"
    return text


def word_levels(bits, words, vdd):
    """Per serializer input k, the level of bit k of each word, one word every WORD_TIME."""
    bits = np.asarray(bits)
    if bits.size < 8 * words:
        raise ValueError(f"{bits.size} bits for {words} words")
    return [[vdd * int(bits[8 * word + k]) for word in range(words)] for k in range(8)]


def serializer_inputs(prefix, bits, words, vdd):
    """Eight PWL sources feeding a serializer8 one word every WORD_TIME after CLOCK_START."""
    start = CLOCK_START + DATA_ADVANCE
    return "".join(pwl(f"{prefix}{k}", f"{prefix}{k}", levels, start, WORD_TIME)
                   for k, levels in enumerate(word_levels(bits, words, vdd)))


def forwarded_clock_inputs(prefix, vdd):
    """The forwarded clock's serializer inputs: held low, then 1010 from PATTERN_START."""
    text = f"V{prefix}on {prefix}on_src 0 PWL(0 0 {PATTERN_START * 1e12:g}p 0 {(PATTERN_START + EDGE) * 1e12:g}p {vdd})\n"
    text += f"R{prefix}on {prefix}on_src {prefix}on {SOURCE_OHMS}\n"
    return text


def neighbour(name, node, bits, first_edge, vddq):
    """A bench driver on a neighbour line: 50 ohm Thevenin source with real edges at 16 Gb/s."""
    levels = [vddq * int(bit) for bit in bits]
    return smooth(name, node, levels, first_edge - UI, UI, edge=1.4 * EDGE, ohms=50)


def pin_pattern(pin, count):
    """PRBS7 of a pin, advanced 11 bits for each pin index."""
    first = (PIN_ADVANCE * pin) % 127
    return prbs7(first + count)[first:first + count]


def codes(prefix, value, width, vdd):
    """Static code bits from the register block as DC levels on nodes PREFIX0.. (LSB first)."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {vdd * ((value >> k) & 1)}\n" for k in range(width))


def deskew_code(value, vdd):
    """Deskew code as three binary unit bits c0..c2 and seven thermometer group bits g0..g6."""
    if not 0 <= value < 64:
        raise ValueError(f"deskew code {value} is outside 0 to 63")
    text = codes("dc", value & 7, 3, vdd)
    return text + "".join(f"Vdg{k} dg{k} 0 {vdd * int(k < value >> 3)}\n" for k in range(7))


def trim_code(prefix, millivolts_code, vdd):
    """Sampler trim as sign and magnitude: t5 the sign, t0..t4 the magnitude."""
    if not -31 <= millivolts_code <= 31:
        raise ValueError(f"trim {millivolts_code} is outside -31 to 31")
    value = abs(millivolts_code) | (32 if millivolts_code < 0 else 0)
    return codes(prefix, value, 6, vdd)


def held(text):
    """The same sources held at their values at time zero, with any .tran line left out.

    The 100 ohm bench resistors carry no DC current, so they are cut to 1 ohm. The operating point of
    the whole lane failed after ten minutes of stepping with them in place and converges within a
    minute without them.
    """
    def first(match):
        values = match.group(2).split()
        return values[1] if match.group(1).lower() == "pwl" else values[0]

    held_lines = []
    for line in text.splitlines():
        if line.lower().startswith(".tran"):
            continue
        if line[:1] in "Bb+":
            line = re.sub(r"\btime\b", "0", line)
        line = re.sub(rf"^(R\S+ \S+_src \S+) {SOURCE_OHMS}$", r"\1 1", line)
        held_lines.append(re.sub(r"\b(pwl|pulse)\(([^)]*)\)", first, line, flags=re.I))
    return "".join(line + "\n" for line in held_lines)
