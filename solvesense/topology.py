"""Devices and nets of the completion detector cdet."""

from collections import namedtuple

Mos = namedtuple("Mos", "role type drain gate source bulk")
Cap = namedtuple("Cap", "role top bottom")

PORTS = ["VDD", "VSS", "VLOG", "TRIG", "REQ"]
# labelled in the layout for the benches; mono_n3 gives the latch time of the monostable, buf_n the opening
# of the auto-zero
PROBED = ["amp_in", "amp_out", "mono_n1", "mono_n2", "mono_n3", "buf_n"]

MOS = [
    # SENSOR
    Mos("sensor", "pmos", "VLOG", "VLOG", "VDD", "VDD"),
    Mos("mbleed", "nmos", "VLOG", "VDD", "VSS", "VSS"),
    # rests VLOG on VDD while REQ is high, so each computation starts from the full supply
    Mos("mbypass", "pmos", "VLOG", "buf_n", "VDD", "VDD"),
    # AMPLIFIER
    Mos("mp1", "pmos", "amp_in", "amp_in", "VDD", "VDD"),
    Mos("mn1", "nmos", "amp_in", "amp_in", "VSS", "VSS"),
    Mos("mp2", "pmos", "amp_out", "amp_in", "VDD", "VDD"),
    Mos("mn2", "nmos", "amp_out", "amp_in", "VSS", "VSS"),
    # closes the inverter on itself while REQ is high, so every computation starts from its trip point
    Mos("mzero", "pmos", "amp_out", "buf_n", "amp_in", "VDD"),
    # MONOSTABLE
    Mos("mres", "pmos", "mono_n2", "amp_out", "VDD", "VDD"),
    Mos("mnor_pa", "pmos", "nor_x", "TRIG", "VDD", "VDD"),
    Mos("mnor_pb", "pmos", "mono_n1", "mono_n3", "nor_x", "VDD"),
    Mos("mnor_na", "nmos", "mono_n1", "TRIG", "VSS", "VSS"),
    Mos("mnor_nb", "nmos", "mono_n1", "mono_n3", "VSS", "VSS"),
    Mos("minv_p", "pmos", "mono_n3", "mono_n2", "VDD", "VDD"),
    Mos("minv_n", "nmos", "mono_n3", "mono_n2", "VSS", "VSS"),
    # OUTPUT BUFFER
    Mos("mbuf1_p", "pmos", "buf_n", "mono_n1", "VDD", "VDD"),
    Mos("mbuf1_n", "nmos", "buf_n", "mono_n1", "VSS", "VSS"),
    Mos("mbuf2_p", "pmos", "REQ", "buf_n", "VDD", "VDD"),
    Mos("mbuf2_n", "nmos", "REQ", "buf_n", "VSS", "VSS"),
]

# a design may leave these out: the bleeder where the bypass recovers VLOG, the bypass where the bleeder does
OPTIONAL = ("mbleed", "mbypass")


def placed(sizes):
    """The devices of MOS that a design's [mos] tables size, in topology order."""
    return [mos for mos in MOS if mos.role in sizes]


CAPS = [
    Cap("ccouple", "amp_in", "VLOG"),
    Cap("cmono", "mono_n2", "mono_n1"),
]

ROLES = [mos.role for mos in MOS] + [cap.role for cap in CAPS]

# TEST LOAD
# One 28-transistor mirror full adder: the carry gate, the sum gate and their output inverters.
# Each device names its size group; the groups are the sized roles of the rca8 design file.
Device = namedtuple("Device", "name group type drain gate source")

FULL_ADDER_PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]

FULL_ADDER = [
    # CARRY
    Device("cp_a", "carry_p", "pmos", "x1", "A", "VDD"),
    Device("cp_b", "carry_p", "pmos", "x1", "B", "VDD"),
    Device("cp_c", "carry_p", "pmos", "con", "CI", "x1"),
    Device("cp_a2", "carry_p", "pmos", "x2", "A", "VDD"),
    Device("cp_b2", "carry_p", "pmos", "con", "B", "x2"),
    Device("cn_a", "carry_n", "nmos", "y1", "A", "VSS"),
    Device("cn_b", "carry_n", "nmos", "y1", "B", "VSS"),
    Device("cn_c", "carry_n", "nmos", "con", "CI", "y1"),
    Device("cn_a2", "carry_n", "nmos", "y2", "A", "VSS"),
    Device("cn_b2", "carry_n", "nmos", "con", "B", "y2"),
    # SUM
    Device("sp_a", "sum_p", "pmos", "x3", "A", "VDD"),
    Device("sp_b", "sum_p", "pmos", "x3", "B", "VDD"),
    Device("sp_c", "sum_p", "pmos", "x3", "CI", "VDD"),
    Device("sp_co", "sum_p", "pmos", "sn", "con", "x3"),
    Device("sp_a3", "sum_p", "pmos", "x4", "A", "VDD"),
    Device("sp_b3", "sum_p", "pmos", "x5", "B", "x4"),
    Device("sp_c3", "sum_p", "pmos", "sn", "CI", "x5"),
    Device("sn_a", "sum_n", "nmos", "y3", "A", "VSS"),
    Device("sn_b", "sum_n", "nmos", "y3", "B", "VSS"),
    Device("sn_c", "sum_n", "nmos", "y3", "CI", "VSS"),
    Device("sn_co", "sum_n", "nmos", "sn", "con", "y3"),
    Device("sn_a3", "sum_n", "nmos", "y4", "A", "VSS"),
    Device("sn_b3", "sum_n", "nmos", "y5", "B", "y4"),
    Device("sn_c3", "sum_n", "nmos", "sn", "CI", "y5"),
    # OUTPUTS
    Device("op_co", "inv_p", "pmos", "CO", "con", "VDD"),
    Device("on_co", "inv_n", "nmos", "CO", "con", "VSS"),
    Device("op_s", "inv_p", "pmos", "S", "sn", "VDD"),
    Device("on_s", "inv_n", "nmos", "S", "sn", "VSS"),
]

RCA8_BITS = 8
RCA8_PORTS = ([f"A{bit}" for bit in range(RCA8_BITS)] + [f"B{bit}" for bit in range(RCA8_BITS)]
              + [f"S{bit}" for bit in range(RCA8_BITS)] + ["COUT", "VDD", "VSS"])
RCA8_GROUPS = {"carry_p": "pmos", "carry_n": "nmos", "sum_p": "pmos", "sum_n": "nmos",
               "inv_p": "pmos", "inv_n": "nmos"}
