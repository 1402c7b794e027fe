"""Logic bench: training cases on the pin model"""

import os

import cocotb

from tb import cases
from tb.training import data_check, data_latency, trace, train

RECORD = os.environ.get("HAGLANE_RECORD", "cases.jsonl")
TRACE_CASE = "legal_skew_ss"
TRACE_PIN = 8


@cocotb.test()
async def training_cases(dut):
    names = [name for name in os.environ.get("HAGLANE_CASES", "").split(",") if name]
    selected = cases.build(names)
    dut._log.info(f"{len(selected)} cases")
    for case in selected:
        dut._log.info(f"case {case.name}")
        points = []
        tracer = cocotb.start_soon(trace(dut, TRACE_PIN, points)) if case.name == TRACE_CASE else None
        found = await train(dut, cases.pin_model(case))
        if tracer:
            tracer.cancel()
            found["trace"] = {"pin": TRACE_PIN, "points": points}
        failures = cases.judge(case, found)

        # send ordinary data words after the marker
        if case.data_check and not failures:
            sent, received = await data_check(dut)
            for pin in range(cases.PINS):
                if data_latency(sent[:, pin], received[:, pin]) is None:
                    failures.append(f"pin {pin}: data words received differ from those sent")
        found["server"].cancel()
        for message in failures:
            dut._log.error(f"{case.name}: {message}")
        dut._log.info(f"case {case.name}: {'FAIL' if failures else 'pass'} in {found['cycles']} TX cycles")
        cases.record(case, found, failures, RECORD)
