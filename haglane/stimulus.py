"""Bench sources for the lane decks"""

import numpy as np

from haglane.prbs import prbs7

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_TIME = 8 * UI
PIN_ADVANCE = 11

# start-up, shared by every lane deck so absolute times carry over
RESET_TX_END = 250e-12
CLOCK_START = 400e-12
RESET_RX_END = 1.6e-9
PATTERN_START = 1.7e-9
DATA_LEAD = 60e-12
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


def clocks():
    """The 8 GHz bench clock, held low (its complement high) until CLOCK_START, and the two resets."""
    half = UI
    high = f"pulse(0 {{vdd}} {(CLOCK_START - EDGE / 2) * 1e12:.3f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p " \
           f"{(half - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:g}p)"
    low = f"pulse({{vdd}} 0 {(CLOCK_START - EDGE / 2) * 1e12:.3f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p " \
          f"{(half - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:g}p)"
    text = f"Vck8 ck8_src 0 {high}\nRck8 ck8_src ck8 {SOURCE_OHMS}\n"
    text += f"Vck8b ck8b_src 0 {low}\nRck8b ck8b_src ck8b {SOURCE_OHMS}\n"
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
    start = CLOCK_START + DATA_LEAD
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
    return pwl(name, node, levels, first_edge - UI, UI, edge=1.4 * EDGE, ohms=50)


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


def deskew_sweep(start, hold, vdd):
    """Deskew code bits stepping from 0 to 63, one step every hold from start, as a scan moves them."""
    step_codes = list(range(64))
    text = ""
    for k in range(3):
        levels = [vdd * ((code >> k) & 1) for code in step_codes]
        text += pwl(f"dc{k}", f"dc{k}", levels, start, hold, ohms=SOURCE_OHMS)
    for k in range(7):
        levels = [vdd * int(k < code >> 3) for code in step_codes]
        text += pwl(f"dg{k}", f"dg{k}", levels, start, hold, ohms=SOURCE_OHMS)
    return text
