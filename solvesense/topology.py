"""Devices and nets of the completion detector cdet."""

from collections import namedtuple

Mos = namedtuple("Mos", "role type drain gate source bulk")
Cap = namedtuple("Cap", "role top bottom")

PORTS = ["VDD", "VSS", "VLOG", "TRIG", "REQ"]
PROBED = ["amp_in", "amp_out", "mono_n1", "mono_n2"]

MOS = [
    # SENSOR
    Mos("sensor", "pmos", "VLOG", "VLOG", "VDD", "VDD"),
    # AMPLIFIER
    Mos("mp1", "pmos", "amp_in", "amp_in", "VDD", "VDD"),
    Mos("mn1", "nmos", "amp_in", "amp_in", "VSS", "VSS"),
    Mos("mp2", "pmos", "amp_out", "amp_in", "VDD", "VDD"),
    Mos("mn2", "nmos", "amp_out", "amp_in", "VSS", "VSS"),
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

CAPS = [
    Cap("ccouple", "amp_in", "VLOG"),
    Cap("cmono", "mono_n2", "mono_n1"),
]

ROLES = [mos.role for mos in MOS] + [cap.role for cap in CAPS]
