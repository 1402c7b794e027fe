"""One training on the pin model, for the model and lane benches"""

import json
import os

import cocotb
import numpy as np

from haglane.model import parameters
from haglane.model.interface import PinArray
from tb.training import trace, train

@cocotb.test()
async def training(dut):
    with open(os.environ["HAGLANE_TRAINING"]) as handle:
        setup = json.load(handle)
    params = parameters.load(setup["parameters"])
    pins = PinArray(params, np.array(setup["skews_s"]), trips_v=np.array(setup["trips_v"]),
                    clock_offset_v=setup.get("clock_offset_v", 0.0), seed=setup.get("seed", 1),
                    detector_error_s=setup.get("detector_error_s", 0.0))
    points = []
    if setup.get("trace_pin") is not None:
        cocotb.start_soon(trace(dut, setup["trace_pin"], points))
    found = await train(dut, pins)
    found["server"].cancel()
    keep = {key: value for key, value in found.items() if key not in ("channel", "server")}
    keep["model_seconds"] = found["channel"].seconds
    keep["trace"] = points
    with open(setup["output"], "w") as handle:
        json.dump(keep, handle, indent=1)
