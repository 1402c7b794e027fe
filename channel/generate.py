"""Interposer channel model"""

import os
from pathlib import Path

# Keep BLAS on one thread: the thousands of 6 x 6 products below run about forty times slower threaded.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import skrf  # noqa: E402
from scipy.linalg import expm  # noqa: E402
from scipy.optimize import nnls  # noqa: E402

# Line values per metre, with the figure each one sets
LENGTH = 2.0e-3                   # m
RESISTANCE_DC = 6.0e3             # ohm/m
SKIN_ONSET = 4.32e9               # Hz, R = RESISTANCE_DC * sqrt(1 + f / SKIN_ONSET): 2.0 dB line loss at 8 GHz
INDUCTANCE = 0.253e-6             # H/m, outside the conductor: Z0 50 ohm at 8 GHz
CAPACITANCE = 0.159e-9            # F/m, each line to ground and neighbours: 16 ps delay at 8 GHz
LOSS_TANGENT = 0.02               # effective, substrate included
MUTUAL_INDUCTANCE = 0.539         # Lm / INDUCTANCE to each neighbour: FEXT -22 dB at 8 GHz
MUTUAL_CAPACITANCE = 0.05         # Cm / CAPACITANCE to each neighbour

# Ladder and fitted branches
SECTIONS = 40                     # 0.4 ps each
SKIN_CORNERS = (2e9, 10e9, 50e9)
DIELECTRIC_CORNERS = (5e9, 60e9)
FIT_BAND = (0.1e9, 60e9)
PORT_IMPEDANCE = 50.0

OUTPUT = Path(__file__).resolve().parent / "channel.sp"


def foster_fit(corners, target, offset=0.0):
    """Non-negative weights of first-order high-pass terms (j f / fk) / (1 + j f / fk) whose real parts, plus
    offset, match target(f) over the fit band in relative terms."""
    frequency = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)
    terms = np.array([_high_pass(frequency, corner).real for corner in corners]).T
    wanted = target(frequency)
    weights, _ = nnls(terms / wanted[:, None], 1 - offset / wanted)
    return weights


def _high_pass(frequency, corner):
    ratio = 1j * np.asarray(frequency, dtype=float) / corner
    return ratio / (1 + ratio)


def skin_branches():
    """Parallel R-L pairs in series with the DC resistance, as (R, L) per metre."""
    weights = foster_fit(SKIN_CORNERS, lambda frequency: RESISTANCE_DC * np.sqrt(1 + frequency / SKIN_ONSET),
                         RESISTANCE_DC)
    return [(weight, weight / (2 * np.pi * corner)) for weight, corner in zip(weights, SKIN_CORNERS)]


def dielectric_branches():
    """Series R-C pairs to ground, as (R, C) per metre; their conductance rises as 2 pi f C tan(delta)."""
    weights = foster_fit(DIELECTRIC_CORNERS, lambda frequency: 2 * np.pi * frequency * CAPACITANCE * LOSS_TANGENT)
    return [(1 / weight, weight / (2 * np.pi * corner)) for weight, corner in zip(weights, DIELECTRIC_CORNERS)
            if weight > 0]


def series_impedance(frequency):
    """Self series impedance of one line per metre."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = RESISTANCE_DC + 1j * omega * INDUCTANCE
    for resistance, inductance in skin_branches():
        impedance = impedance + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return impedance


def shunt_admittance(frequency):
    """Self shunt admittance of one line per metre, coupling capacitance included."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1j * omega * CAPACITANCE
    for resistance, capacitance in dielectric_branches():
        admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return admittance


def line_matrices(frequency, lines):
    """Per-metre Z and Y matrices, shape (frequencies, lines, lines), for lines side by side."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    impedance = np.zeros((len(frequency), lines, lines), complex)
    admittance = np.zeros_like(impedance)
    for line in range(lines):
        impedance[:, line, line] = series_impedance(frequency)
        admittance[:, line, line] = shunt_admittance(frequency)
    for line in range(lines - 1):
        for first, second in ((line, line + 1), (line + 1, line)):
            impedance[:, first, second] = 1j * omega * MUTUAL_INDUCTANCE * INDUCTANCE
            admittance[:, first, second] = -1j * omega * MUTUAL_CAPACITANCE * CAPACITANCE
    return impedance, admittance


def line_s_parameters(frequency, lines, length=LENGTH):
    """S-parameters of a uniform coupled line, ports ordered near ends then far ends.

    The chain matrix is the matrix exponential of the telegrapher equations, converted to Y and then S.
    """
    impedance, admittance = line_matrices(frequency, lines)
    zero = np.zeros_like(impedance)
    chain = expm(np.block([[zero, -impedance], [-admittance, zero]]) * length)
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    b_inverse = np.linalg.inv(b)
    y = np.block([[-b_inverse @ a, b_inverse], [d @ b_inverse @ a - c, -d @ b_inverse]])
    return skrf.network.y2s(y, z0=PORT_IMPEDANCE)


def channel_network(frequency):
    """Victim between two neighbours: ports in_a, in_v, in_b, out_a, out_v, out_b."""
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=line_s_parameters(frequency, 3), z0=PORT_IMPEDANCE, name="channel")


def single_network(frequency):
    """One uncoupled line with the same per-metre values, built as a scikit-rf distributed circuit."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    impedance, admittance = series_impedance(frequency), shunt_admittance(frequency)
    media = skrf.media.DistributedCircuit(skrf.Frequency.from_f(frequency, unit="Hz"), z0_port=PORT_IMPEDANCE,
                                          R=impedance.real, L=impedance.imag / omega,
                                          G=admittance.real, C=admittance.imag / omega)
    network = media.line(LENGTH, unit="m")
    network.name = "channel_single"
    return network


def figures(frequency=8e9):
    """Loss, crosstalk, Z0 and delay of the model at one frequency."""
    network = channel_network([frequency])
    single = single_network([frequency])
    impedance, admittance = series_impedance(frequency), shunt_admittance(frequency)
    propagation = np.sqrt(impedance * admittance)
    return {
        "loss_db": -20 * np.log10(abs(network.s[0, 4, 1])),
        "fext_db_a": 20 * np.log10(abs(network.s[0, 3, 1])),
        "fext_db_b": 20 * np.log10(abs(network.s[0, 5, 1])),
        "next_db_a": 20 * np.log10(abs(network.s[0, 0, 1])),
        "loss_db_single": -20 * np.log10(abs(single.s[0, 1, 0])),
        "z0_ohm": abs(np.sqrt(impedance / admittance)),
        "delay_ps": propagation.imag / (2 * np.pi * frequency) * LENGTH * 1e12,
        "section_delay_ps": propagation.imag / (2 * np.pi * frequency) * LENGTH / SECTIONS * 1e12,
    }


def _number(value):
    return f"{value:.6g}"


def _series_lines(names, section):
    """Elements of one series section for the named lines, ports in_NAME and out_NAME."""
    lines = []
    for name in names:
        lines.append(f"Rdc_{name} in_{name} {name}1 {_number(RESISTANCE_DC * section)}")
        lines.append(f"Lext_{name} {name}1 {name}2 {_number(INDUCTANCE * section)}")
        branches = skin_branches()
        for index, (resistance, inductance) in enumerate(branches, start=1):
            left = f"{name}{index + 1}"
            right = f"out_{name}" if index == len(branches) else f"{name}{index + 2}"
            lines.append(f"Rskin{index}_{name} {left} {right} {_number(resistance * section)}")
            lines.append(f"Lskin{index}_{name} {left} {right} {_number(inductance * section)}")
    for first, second in zip(names, names[1:]):
        lines.append(f"K{first}{second} Lext_{first} Lext_{second} {_number(MUTUAL_INDUCTANCE)}")

    # Write the outer pair's zero coupling, or ngspice reports every section's inductors as an incomplete set.
    if len(names) > 2:
        lines.append(f"K{names[0]}{names[-1]} Lext_{names[0]} Lext_{names[-1]} 0")
    return lines


def _shunt_lines(names, section):
    """Elements of one shunt node for the named lines, scaled by the subcircuit parameter share."""
    lines = []
    for position, name in enumerate(names):
        neighbours = (position > 0) + (position < len(names) - 1)
        ground = CAPACITANCE * (1 - neighbours * MUTUAL_CAPACITANCE)
        lines.append(f"Cground_{name} {name} vss {{share*{_number(ground * section)}}}")
        for index, (resistance, capacitance) in enumerate(dielectric_branches(), start=1):
            lines.append(f"Rdiel{index}_{name} {name} {name}_d{index} {{{_number(resistance / section)}/share}}")
            lines.append(f"Cdiel{index}_{name} {name}_d{index} vss {{share*{_number(capacitance * section)}}}")
    for first, second in zip(names, names[1:]):
        lines.append(f"Cmutual_{first}{second} {first} {second} "
                     f"{{share*{_number(MUTUAL_CAPACITANCE * CAPACITANCE * section)}}}")
    return lines


def _ladder(name, inputs, outputs, series, shunt, names):
    """A subcircuit that chains SECTIONS series sections between half-weight end shunts."""
    def nodes(index):
        if index == 0:
            return inputs
        if index == SECTIONS:
            return outputs
        return [f"{line}{index}" for line in names]

    lines = [f".subckt {name} {' '.join(inputs + outputs)} vss"]
    lines.append(f"Xshunt0 {' '.join(nodes(0))} vss {shunt} share=0.5")
    for index in range(1, SECTIONS + 1):
        lines.append(f"Xseries{index} {' '.join(nodes(index - 1) + nodes(index))} {series}")
        share = " share=0.5" if index == SECTIONS else ""
        lines.append(f"Xshunt{index} {' '.join(nodes(index))} vss {shunt}{share}")
    lines.append(f".ends {name}")
    return lines


def netlist():
    """The ngspice text of channel and channel_single."""
    section = LENGTH / SECTIONS
    coupled, single = ["a", "v", "b"], ["s"]
    text = [
        "* Generated by channel/generate.py. Do not edit: change the line values there and rerun it.",
        "* The R and C values are a fixed line model and take no rscale or cscale.",
        "",
        "* Coupled sections",
        f".subckt channel_series3 {' '.join([f'in_{n}' for n in coupled] + [f'out_{n}' for n in coupled])}",
        *_series_lines(coupled, section),
        ".ends channel_series3",
        ".subckt channel_shunt3 a v b vss share=1",
        *_shunt_lines(coupled, section),
        ".ends channel_shunt3",
        "",
        "* Single sections",
        ".subckt channel_series1 in_s out_s",
        *_series_lines(single, section),
        ".ends channel_series1",
        ".subckt channel_shunt1 s vss share=1",
        *_shunt_lines(single, section),
        ".ends channel_shunt1",
        "",
        "* Victim v between neighbours a and b",
        *_ladder("channel", ["in_a", "in_v", "in_b"], ["out_a", "out_v", "out_b"],
                 "channel_series3", "channel_shunt3", coupled),
        "",
        "* Forwarded clock line",
        *_ladder("channel_single", ["in"], ["out"], "channel_series1", "channel_shunt1", single),
    ]
    return "\n".join(text) + "\n"


def main():
    print(f"writing {OUTPUT.name}: {SECTIONS} sections of {LENGTH / SECTIONS * 1e6:.1f} um")
    OUTPUT.write_text(netlist())
    for name, value in figures().items():
        print(f"model.{name} = {value:.4g}")


if __name__ == "__main__":
    main()
