# ----------------------------------------------------------------------
# spice.py   SPICE subcircuit writer
# ----------------------------------------------------------------------

from brasc.layout import sky130


def _um(nm):
    return f"{nm / 1000:g}"


def _device_line(device):
    nets = " ".join(device.nets)
    model = sky130.KIT_PREFIX + device.model
    if device.model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        return f"X{device.name} {nets} {model} w={_um(device.w)} l={_um(device.l)} nf=1"
    if device.model == "cap_mim_m3_1":
        return f"X{device.name} {nets} {model} w={_um(device.w)} l={_um(device.l)}"
    raise ValueError(f"device {device.name}: no SPICE form for {device.model}")


def _subckt(cell, written, lines):
    if cell.name in written:
        return
    for instance in cell.instances:
        _subckt(instance.cell, written, lines)
    written.add(cell.name)
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in cell.devices:
        lines.append(_device_line(device))
    for instance in cell.instances:
        table = dict(instance.nets)
        nets = " ".join(table[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(".ends")
    lines.append("")


def text(cell, header):
    lines = [f"* {header}", ""]
    _subckt(cell, set(), lines)
    return "\n".join(lines)


def write(cell, path, header):
    with open(path, "w") as handle:
        handle.write(text(cell, header))
