from dataclasses import dataclass


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def is_pmos(self) -> bool:
        return self.model.endswith("_pmos")


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    lines: tuple[str, ...]

    @property
    def pmos(self) -> tuple[Device, ...]:
        return tuple(device for device in self.devices if device.is_pmos)

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(port for port in self.ports if port not in ("VDD", "VSS") and port not in self.outputs)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(
            port for port in self.ports
            if port not in ("VDD", "VSS") and any(port in (d.drain, d.source) for d in self.devices)
        )


def parse_subcircuit(text: str) -> Subcircuit:
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0].split()[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise NetlistError("text is not one .subckt ... .ends block")
    header = lines[0].split()
    if any("=" in word for word in header):
        raise NetlistError(f"subcircuit {header[1]} already carries parameters")
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise NetlistError(f"{header[1]}: unexpected line '{line}'")
        model = words[5]
        if model not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            raise NetlistError(f"{header[1]}: device {words[0]} has model {model}, not a low-voltage MOSFET")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], model))
    if "VDD" not in header or "VSS" not in header:
        raise NetlistError(f"{header[1]}: ports VDD and VSS are required")
    return Subcircuit(header[1], tuple(header[2:]), tuple(devices), tuple(lines))


def shift_parameter(device: str) -> str:
    return f"dvt_{device}"


# Each pMOS gate node sits dvt above its driving net, so Vgs is less negative by dvt,
# which is |Vt| grown by dvt. nMOS devices are never touched.
def shifted_netlist(text: str, shifts: dict[str, float] | None = None) -> str:
    cell = parse_subcircuit(text)
    shifts = dict(shifts or {})
    pmos = {device.name for device in cell.pmos}
    unknown = set(shifts) - pmos
    if unknown:
        raise NetlistError(f"{cell.name}: no pMOS named {', '.join(sorted(unknown))}")

    defaults = " ".join(f"{shift_parameter(name)}={_volts(shifts.get(name, 0.0))}" for name in sorted(pmos))
    out = [f"{cell.lines[0]} {defaults}"]
    for line, device in zip(cell.lines[1:-1], cell.devices):
        if device.is_pmos:
            node = f"{device.gate}__{device.name}"
            out.append(f"VSH_{device.name} {node} {device.gate} {{{shift_parameter(device.name)}}}")
            words = line.split()
            words[2] = node
            out.append(" ".join(words))
        else:
            out.append(line)
    out.append(cell.lines[-1])
    return "\n".join(out) + "\n"


def _volts(value: float) -> str:
    return f"{value:.9g}"
