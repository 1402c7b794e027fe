"""The model lane behind the logic: TX words in, sampler decisions out"""

import time

import numpy as np
from cocotb.triggers import ReadOnly, Timer

PINS = 16
LANES = PINS + 1
HISTORY = 64
DEPTH = 64
LOAD = 48
LATENCY = 56
AHEAD = 2


def unpack(value, width):
    """An integer as a little-endian array of bits."""
    data = int(value).to_bytes((width + 7) // 8, "little")
    return np.unpackbits(np.frombuffer(data, dtype=np.uint8), bitorder="little")[:width]


def pack(bits):
    """A little-endian array of bits as an integer."""
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


def field(bits, start, width, count):
    """count fields of width bits each from start, as integers."""
    chunk = bits[start:start + width * count].reshape(count, width)
    return chunk.astype(np.int64) @ (1 << np.arange(width))


def decode(bits):
    """Analog settings from the harness's code vector."""
    position = 0
    settings = {}
    for name, width in (("deskew_c", 3), ("deskew_g", 7), ("vref", 6), ("trim_even", 6), ("trim_odd", 6)):
        settings[name] = field(bits, position, width, LANES)
        position += width * LANES
    settings["cal"] = bool(bits[position])
    settings["running"] = bool(bits[position + 1])
    settings["clock_vref"] = int(field(bits, position + 2, 6, 1)[0])
    settings["segments"] = int(field(bits, position + 8, 8, 1)[0])

    # deskew groups must arrive as a thermometer code
    groups = settings.pop("deskew_g")
    counts = np.array([bin(int(value)).count("1") for value in groups])
    if np.any(groups != (1 << counts) - 1):
        raise AssertionError(f"deskew groups are not a thermometer code: {groups.tolist()}")
    settings["deskew"] = 8 * counts + settings.pop("deskew_c")

    # sign and magnitude trims
    for name in ("trim_even", "trim_odd"):
        raw = settings[name]
        settings[name] = np.where(raw & 32, -(raw & 31), raw & 31)
    return settings


class ModelChannel:
    """Serves the harness's requests with windows of the pin model."""

    def __init__(self, dut, pins):
        self.dut = dut
        self.pins = pins
        self.width = len(dut.codes)
        self.loads = 0
        self.seconds = 0.0

    def tx_bits(self, cycle, first_bit, last_bit):
        """TX bits of every data pin for model bit indices first_bit..last_bit."""
        words = unpack(self.dut.history.value, HISTORY * PINS * 8).reshape(HISTORY, PINS, 8)
        indices = np.arange(first_bit, last_bit + 1)
        slots = (cycle - 2) - (indices // 8 - LATENCY)
        if slots.min() < 0 or slots.max() >= HISTORY:
            raise AssertionError(f"bits {first_bit}..{last_bit} lie outside the TX history at cycle {cycle}")
        return words[slots, :, indices % 8].T

    def window(self):
        """Decisions of every pin for the next load, from the settled values of this time step."""
        begun = time.process_time()
        cycle = int(self.dut.cycle.value)
        settings = decode(unpack(self.dut.codes.value, self.width))
        base = cycle + AHEAD
        if settings["running"]:
            first_sample, count = 4 * base, 4 * LOAD
            first_bit, last_bit = self.pins.bits_needed(first_sample, count)
            bits = self.tx_bits(cycle, first_bit, last_bit)
            decisions = self.pins.decide(settings, bits, first_sample, count, tx_bits_first=first_bit)
            words = decisions.reshape(LANES, LOAD, 8).transpose(1, 0, 2)
        else:
            words = np.zeros((LOAD, LANES, 8), dtype=np.uint8)

        # A held forwarded clock leaves the spine low, so the detector reads 0.
        duty_high = settings["running"] and self.pins.duty_high(settings["clock_vref"])
        self.seconds += time.process_time() - begun
        return pack(words.ravel()), base, duty_high

    async def run(self):
        while True:
            await self.dut.request.value_change
            await ReadOnly()
            load, base, duty_high = self.window()

            # write after the read-only phase, well before the next clock edge
            await Timer(1, "ps")
            self.dut.load.value = load
            self.dut.load_base.value = base
            self.dut.duty_answer.value = int(duty_high)
            self.dut.load_toggle.value = int(not self.dut.load_toggle.value)
            self.loads += 1
