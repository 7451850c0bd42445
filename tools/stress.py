"""Largest |Vgs|, |Vgd| and |Vds| of every device on the carrier nodes, from benches/stress.sp.

The rating is that of the kit's sg13_lv MOS in the SG13G2 Process Specification (sections 2.1
and 2.2): VGS at most 1.65 V at 125 C, and BVDSS at least 2.0 V (NMOS) and 2.2 V (PMOS) at
0.13 um. 1.65 V, the lowest of these, is used for all three pairs.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
WAVES = "stress.txt"
CELLS = {"ferdet_detector": ROOT / "circuits" / "ferdet_detector.sp",
         "ferdet_release": ROOT / "circuits" / "ferdet_release.sp"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# kit passives and wire loads, which have no gate and are not rated here
PASSIVES = {"cap_cmim", "rhigh", "rppd", "rsil", "cparasitic"}
CARRIER_PORTS = ("RF", "VS")
RELEASE_NODES = ("SENSE", "TROUGH", "BIAS")
SENSOR_NODES = ("RF", "TROUGH")
RATING_V = 1.65
# the carrier starts at 1 us in benches/stress.sp; the window runs to the end of the run, 250 ns
# past the carrier's cut, so the release of VS is in it too
CARRIER_START_S = 1e-6
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass
class Device:
    cell: str
    name: str
    model: str
    nets: tuple  # drain, gate, source, body, as written in the cell


def lines_of(path):
    """The card lines of a netlist, with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    cards = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise StressError(f"{path}: a continuation line opens the file")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def read_cell(path, cell):
    """(ports, [Device]) of one subcircuit. An instance that is neither MOS nor a kit passive stops it."""
    ports, devices, inside = None, [], False
    for line in lines_of(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise StressError(f"{path}: a .subckt line without a name")
            inside = words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "x":
            raise StressError(f"{path}: {cell} holds {words[0]}, which is not a kit device")
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 2:
            raise StressError(f"{path}: cannot read the instance {line!r}")
        model = nets[-1]
        if model in MOS:
            if len(nets) != 5:
                raise StressError(f"{path}: {words[0]} has {len(nets) - 1} terminals, not 4")
            devices.append(Device(cell, words[0].lower(), model, tuple(nets[:4])))
        elif model not in PASSIVES:
            raise StressError(f"{path}: {cell} holds {words[0]} of {model}, which is not a kit device")
    if ports is None:
        raise StressError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise StressError(f"{path}: {cell} holds no MOS device")
    return ports, devices


def read_instances(path=None):
    """{cell: (instance name, [nets])} of the deck's lines that place the two blocks."""
    path, found = path or DECK, {}
    for line in lines_of(path):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] in CELLS:
            if words[-1] in found:
                raise StressError(f"{path} places {words[-1]} twice")
            found[words[-1]] = (words[0].lower(), [word.lower() for word in words[1:-1]])
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise StressError(f"{path} does not place {', '.join(missing)}")
    return found


def read_waves(path):
    """(time, {vector name: wave}) of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StressError(f"cannot read {path}: {error}") from None
    if not names or names[0] != "time":
        raise StressError(f"{path} does not start with a header of vector names")
    if table.shape[1] != len(names) or table.shape[0] < 10:
        raise StressError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows for {len(names)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise StressError(f"{path} is not a transient in time order")
    waves = {}
    for index, name in enumerate(names[1:], 1):
        waves.setdefault(name.lower(), table[:, index])
    return table[:, 0], waves


class Nodes:
    """Deck node of each net of the two blocks, and its wave."""

    def __init__(self, instances, cells, time, waves):
        self.time, self.waves, self.map = time, waves, {}
        for cell, (ports, _) in cells.items():
            name, nets = instances[cell]
            if len(nets) != len(ports):
                raise StressError(f"{DECK.name} gives {name} {len(nets)} nets, and {cell} has {len(ports)} ports")
            self.map[cell] = ({port.lower(): net for port, net in zip(ports, nets)}, name)

    def node(self, cell, net):
        ports, name = self.map[cell]
        return ports.get(net.lower(), f"{name}.{net.lower()}")

    def wave(self, node):
        if node in GROUND:
            return np.zeros_like(self.time)
        if node not in self.waves:
            raise StressError(f"the waves hold no node {node}, so its devices cannot be read")
        return self.waves[node]


def carrier_nodes(nodes, cells):
    """Deck nodes of RF, VS, SENSE, TROUGH, BIAS and of every sensor, without the rails."""
    rails = {nodes.node(cell, rail) for cell in cells for rail in ("VDD", "VSS")} | GROUND
    wanted = {nodes.node("ferdet_detector", port) for port in CARRIER_PORTS}
    release = cells["ferdet_release"][1]
    inner = {net.lower() for device in release for net in device.nets}
    for net in RELEASE_NODES:
        if net.lower() not in inner:
            raise StressError(f"the release block has no node {net}")
        wanted.add(nodes.node("ferdet_release", net))
    sensor_nodes = {nodes.node("ferdet_release", net) for net in SENSOR_NODES}
    sensors = [device for device in release
               if {nodes.node("ferdet_release", net) for net in device.nets} & sensor_nodes]
    if not sensors:
        raise StressError("the release block holds no sensor on RF or TROUGH")
    for device in sensors:
        wanted |= {nodes.node("ferdet_release", net) for net in device.nets}
    return wanted - rails, sensors


def stress(cells, nodes, start_s=CARRIER_START_S):
    """[(Device, |Vgs| max, |Vgd| max, |Vds| max)] of the devices with a terminal on a carrier node."""
    if nodes.time[0] > start_s:
        raise StressError(f"the waves start at {nodes.time[0]:.3g} s, after the carrier")
    window = nodes.time >= start_s
    if np.count_nonzero(window) < 10:
        raise StressError(f"the waves end before the carrier, at {nodes.time[-1]:.3g} s")
    wanted, _ = carrier_nodes(nodes, cells)
    found, names = [], set()
    for cell, (_, devices) in cells.items():
        for device in devices:
            terminals = [nodes.node(cell, net) for net in device.nets]
            if not set(terminals) & wanted:
                continue
            if device.name in names:
                raise StressError(f"two blocks hold a device {device.name}, so its figures would share a name")
            names.add(device.name)
            # the body's node too must be in the waves, though no pair below is taken to it
            drain, gate, source, _ = (nodes.wave(node)[window] for node in terminals)
            found.append((device, float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain))),
                          float(np.max(np.abs(drain - source)))))
    return found


def figures(found):
    lines = {}
    for device, vgs, vgd, vds in found:
        lines[f"vgs_max_{device.name}_v"] = vgs
        lines[f"vgd_max_{device.name}_v"] = vgd
        lines[f"vds_max_{device.name}_v"] = vds
    largest = max(max(values) for _, *values in found)
    lines["stress_max_v"] = largest
    lines["stress_over_count"] = sum(max(values) > RATING_V for _, *values in found)
    lines["stress_devices"] = len(found)
    lines["stress_rating_v"] = RATING_V
    return lines


def worst(found):
    pairs = [(value, device, pair) for device, *values in found for pair, value in zip(("Vgs", "Vgd", "Vds"), values)]
    value, device, pair = max(pairs, key=lambda item: item[0])
    return f"largest {value:.4g} V, {pair} of {device.name} ({device.cell}, {device.model} {' '.join(device.nets)})"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        cells = {cell: read_cell(path, cell) for cell, path in CELLS.items()}
        instances = read_instances()
        time, waves = read_waves(Path(args.folder) / WAVES)
        nodes = Nodes(instances, cells, time, waves)
        found = stress(cells, nodes)
        lines = figures(found)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    for name, value in lines.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"stress: {worst(found)}; {lines['stress_over_count']} of {len(found)} devices past {RATING_V} V",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
