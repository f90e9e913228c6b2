"""SPICE subcircuits written from a design file."""

from .topology import CAPS, FULL_ADDER, FULL_ADDER_PORTS, PORTS, RCA8_BITS, RCA8_PORTS, placed

GROUPS = {
    "sensor": "SENSOR",
    "mp1": "AMPLIFIER",
    "mres": "MONOSTABLE",
    "mbuf1_p": "OUTPUT BUFFER",
}


def _size(value):
    return f"{value:.4g}"


def diffusion(w, nf, finger, length):
    """Drain and source area and perimeter of one finger, as Magic extracts a gencell device.

    Strips alternate source, drain, source from the left; a strip between two gates is shared,
    so each finger takes half of its area and perimeter.
    """
    def strip(index):
        share = 1.0 if index in (0, nf) else 0.5
        return w * length * share, 2 * (w + length) * share

    left, right = strip(finger), strip(finger + 1)
    source, drain = (left, right) if finger % 2 == 0 else (right, left)
    return {"ad": drain[0], "pd": drain[1], "as": source[0], "ps": source[1]}


def cdet_subckt(design, wiring=None):
    """cdet's subcircuit; with wiring, a view's capacitors between its nets in fF, the layout's wiring."""
    kit = design["kit"]
    lines = [f".subckt cdet {' '.join(PORTS)}"]
    for mos in placed(design["mos"]):
        if mos.role in GROUPS:
            lines.append(f"* {GROUPS[mos.role]}")
        size = design["mos"][mos.role]
        model = kit["device"][mos.type]["model"]
        for finger in range(size["nf"]):
            lines.append(mos_line(f"{mos.role}_{finger}", model, mos.drain, mos.gate, mos.source, mos.bulk, size,
                                  kit["device"][mos.type]["sd_um"], finger))
    lines.append("* CAPACITORS")
    model = kit["device"]["mim"]["model"]
    for cap in CAPS:
        size = design["cap"][cap.role]
        lines.append(f"X{cap.role} {cap.top} {cap.bottom} {model} w={_size(size['w'])} l={_size(size['l'])}")
    if wiring:
        from .wiring import netlist_lines
        lines += netlist_lines(wiring)
    lines.append(".ends cdet")
    return "\n".join(lines) + "\n"


def mos_line(name, model, drain, gate, source, bulk, size, sd_um, finger=0):
    junction = diffusion(size["w"], size["nf"], finger, sd_um)
    areas = " ".join(f"{key}={_size(value)}" for key, value in junction.items())
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={_size(size['w'])} l={_size(size['l'])} {areas}"


def rca8_subckt(design):
    """The mirror full adder and eight of them in a carry chain; the adder's supply is its VDD port."""
    kit = design["kit"]
    lines = [f".subckt rca8_fa {' '.join(FULL_ADDER_PORTS)}"]
    for device in FULL_ADDER:
        size = design["mos"][device.group]
        model = kit["device"][device.type]["model"]
        bulk = "VDD" if device.type == "pmos" else "VSS"
        sd_um = kit["device"][device.type]["sd_um"]
        for finger in range(size["nf"]):
            suffix = f"_{finger}" if size["nf"] > 1 else ""
            lines.append(mos_line(device.name + suffix, model, device.drain, device.gate, device.source, bulk,
                                   size, sd_um, finger))
    lines += [".ends rca8_fa", "", f".subckt rca8 {' '.join(RCA8_PORTS)}"]
    for bit in range(RCA8_BITS):
        carry_in = "VSS" if bit == 0 else f"c{bit}"
        carry_out = "COUT" if bit == RCA8_BITS - 1 else f"c{bit + 1}"
        lines.append(f"Xfa{bit} A{bit} B{bit} {carry_in} S{bit} {carry_out} VDD VSS rca8_fa")
    lines.append(".ends rca8")
    return "\n".join(lines) + "\n"


def write_netlist(design, path, wiring=None):
    text = f"* {design['cell']} on {design['kit']['name']}, written by solvesense from {design['path'].name}\n"
    text += rca8_subckt(design) if design["cell"] == "rca8" else cdet_subckt(design, wiring)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(text)
    partial.replace(path)
