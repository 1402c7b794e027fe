"""Training runs of the logic on the pin model"""

import numpy as np
import cocotb
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer

from tb.channel import LANES, PINS, ModelChannel

CONTROL = 0x100
CLOCK_VREF = 0x101
TIMEOUT = 0x102
WINDOW = 0x103
RESULT = 0x107
PHASE = 0x108
CYCLES_LOW = 0x109
CYCLES_HIGH = 0x10A

PIN_REGISTERS = ("deskew", "vref", "trim_even", "trim_odd", "shift", "status", "errors_even", "errors_odd")
STATUS_BITS = ("cal_done", "cal_fail", "aligned", "trained", "flagged")
SEGMENTS = 0xFF
PATTERN_DATA = 2
CYCLE_LIMIT = 400_000
SCAN_STEP = 5
TX_PERIOD_PS = 500


async def trace(dut, pin, points):
    """Record one pin's even and odd error counts at every point of the eye scan."""
    while True:
        await RisingEdge(dut.dut.result_valid)
        await ReadOnly()
        if int(dut.dut.step.value) != SCAN_STEP:
            continue
        even = int(dut.dut.window_even.value) >> (16 * pin) & 0xFFFF
        odd = int(dut.dut.window_odd.value) >> (16 * pin) & 0xFFFF
        points.append((int(dut.dut.point_deskew.value), int(dut.dut.point_vref.value), even, odd))


async def watch_clock_vref(dut, changes):
    """Record (step, clock_vref) whenever either changes."""
    while True:
        await ReadOnly()
        pair = (int(dut.dut.step.value), int(dut.clock_vref.value))
        if not changes or changes[-1] != pair:
            changes.append(pair)
        await First(dut.dut.step.value_change, dut.clock_vref.value_change)


async def write(dut, address, value):
    """One register write on the word clock."""
    await RisingEdge(dut.clk_tx_word)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_tx_word)
    dut.reg_write.value = 0


async def read(dut, address):
    """One register read; the data arrives the cycle after the strobe."""
    await RisingEdge(dut.clk_tx_word)
    dut.reg_addr.value = address
    dut.reg_read.value = 1
    await RisingEdge(dut.clk_tx_word)
    dut.reg_read.value = 0
    await ReadOnly()
    return int(dut.reg_rdata.value)


def signed(code):
    """Sign-and-magnitude trim register as an integer."""
    return -(code & 31) if code & 32 else code & 31


async def results(dut):
    """Every pin's registers and the global results."""
    pins = []
    for pin in range(LANES):
        values = {name: await read(dut, (pin << 3) | index) for index, name in enumerate(PIN_REGISTERS)}
        values["trim_even"] = signed(values["trim_even"])
        values["trim_odd"] = signed(values["trim_odd"])
        status = values.pop("status")
        values.update({name: bool(status >> bit & 1) for bit, name in enumerate(STATUS_BITS)})
        pins.append(values)
    result = await read(dut, RESULT)
    phase = await read(dut, PHASE)
    cycles = await read(dut, CYCLES_LOW) | await read(dut, CYCLES_HIGH) << 16
    return {"pins": pins, "zero_skew": result & 63, "codes_per_ui": result >> 6 & 127,
            "common_phase": phase & 127, "duty_limit": bool(phase >> 7 & 1), "sequence_error": bool(phase >> 8 & 1),
            "done": bool(phase >> 9 & 1), "duty_high": bool(phase >> 11 & 1),
            "cycles": cycles, "clock_vref": await read(dut, CLOCK_VREF)}


async def train(dut, pins, registers=(), limit=CYCLE_LIMIT):
    """Reset, start the sequence on the pin model and wait for done; returns the registers read after it."""
    dut._log.info("training on the pin model")
    channel = ModelChannel(dut, pins)
    server = cocotb.start_soon(channel.run())
    # leave any read-only phase, then give the asynchronous resets a real falling edge
    await Timer(1, "ps")
    dut.rst_n.value = 1
    dut.tx_data.value = 0
    await ClockCycles(dut.clk_tx, 2)
    await Timer(1, "ps")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk_tx, 16)
    await Timer(1, "ps")
    dut.rst_n.value = 1
    changes = []
    watcher = cocotb.start_soon(watch_clock_vref(dut, changes))

    # Icarus and Verilator disagree on whether a word clock edge in the time step of the TX edge
    # just awaited is still ahead, so the first write starts 1 ps after the TX edge before.
    await ClockCycles(dut.clk_tx, 15)
    await Timer(1, "ps")
    for address, value in registers:
        await write(dut, address, value)
    await write(dut, CONTROL, SEGMENTS << 3 | 1)

    # bound the wait by a cycle count, as simulated time so that no Python runs every cycle
    await First(RisingEdge(dut.done), Timer(limit * TX_PERIOD_PS, "ps"))
    watcher.cancel()
    if not dut.done.value:
        server.cancel()
        raise AssertionError(f"training did not finish within {limit} TX cycles")
    found = await results(dut)
    found["clock_vref_steps"] = changes
    found["loads"] = channel.loads
    found["channel"] = channel
    found["server"] = server
    dut._log.info(f"trained in {found['cycles']} TX cycles, {channel.loads} model windows, {channel.seconds:.1f} s in the model")
    return found


async def data_check(dut, words=64, seed=5):
    """Send random data words on every pin; return, per pin, the sent and received word lists."""
    generator = np.random.default_rng(seed)
    sent = generator.integers(0, 1 << 16, size=(words, PINS))
    received = []
    for index in range(words + 24):
        await RisingEdge(dut.clk_tx_word)
        if index < words:
            dut.tx_data.value = sum(int(value) << (16 * pin) for pin, value in enumerate(sent[index]))
        await ReadOnly()
        value = int(dut.rx_data.value)
        received.append([(value >> (16 * pin)) & 0xFFFF for pin in range(PINS)])
    return sent, np.array(received)


def data_latency(sent, received, least=32):
    """Word latency at which a pin's received words equal those sent, or None."""
    for latency in range(received.size - least):
        span = min(sent.size, received.size - latency)
        if span >= least and np.array_equal(sent[:span], received[latency:latency + span]):
            return latency
    return None
