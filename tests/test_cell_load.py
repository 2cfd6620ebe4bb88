# ------------------------------------------------------------------
# test_cell_load.py : cell_load against the input of coarse_delay
# ------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"

INPUTS = {"in", "c3"}
REST_LEVELS = {"g3_end": "vss", "g3_endp": "c3_n"}
FIRST_STAGE_NETS = ["c3_n", "g3_1", "g3_1_mid", "m3b_pu", "m3b_pd", "m3d_pu", "m3d_pd", "tap3"]


# ------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------

def read_subckt(path):
    """Devices and wire loads of the one subcircuit in an xschem netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} is missing, run make netlists")

    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    devices, capacitors = {}, Counter()
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("xm"):
            nets = fields[1:5]
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if len(nets) != 4 or not {"W", "L", "mult"} <= params.keys():
                raise ValueError(f"garbled device line in {path.name}: {line}")
            devices[fields[0][1:]] = {"drain": nets[0], "gate": nets[1], "source": nets[2], "body": nets[3],
                                      "model": fields[5], "W": float(params["W"]), "L": float(params["L"]),
                                      "mult": int(params["mult"])}
        elif head.startswith("c"):
            if len(fields) < 4 or fields[2] != "vss" or not fields[3].endswith("f"):
                raise ValueError(f"garbled capacitor line in {path.name}: {line}")
            capacitors[fields[1]] += float(fields[3][:-1])
    if not devices:
        raise ValueError(f"no device in {path.name}")
    return devices, capacitors


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def gate_area(devices, net):
    """Gate area on a net by device model, in um2."""
    area = Counter()
    for device in devices.values():
        if device["gate"] == net:
            area[device["model"]] += device["W"] * device["L"] * device["mult"]
    return {model: round(value, 6) for model, value in area.items()}


def mismatches(cell, load):
    """Every way in which load presents less or more than cell does."""
    cell_devices, cell_caps = cell
    load_devices, load_caps = load
    found = []

    # devices gated by the cell inputs and their drains
    for name, device in cell_devices.items():
        on_first_stage = device["gate"] in INPUTS | {"c3_n"} or "tap3" in (device["drain"], device["source"])
        if not on_first_stage:
            continue
        # The delayed branch's data gates sit at the levels that g3_end and
        # g3_endp rest at: vss, and c3_n (low while the group is on).
        gate = device["gate"] if device["gate"] in INPUTS | {"c3_n"} else REST_LEVELS.get(device["gate"], "vss")
        if load_devices.get(name) != device | {"gate": gate}:
            found.append(f"{name} differs or is missing")
    for name, device in load_devices.items():
        if device["gate"] in INPUTS and name not in cell_devices:
            found.append(f"{name} is not in the cell")

    # next-stage gates on the first-stage outputs
    for net in ("g3_1", "tap3"):
        if gate_area(load_devices, net) != gate_area(cell_devices, net):
            found.append(f"gate area on {net}: {gate_area(load_devices, net)} against {gate_area(cell_devices, net)}")

    # wire loads
    for net in FIRST_STAGE_NETS:
        if load_caps[net] != cell_caps[net]:
            found.append(f"wire load on {net}: {load_caps[net]} fF against {cell_caps[net]} fF")
    return found


# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists():
    return read_subckt(NETLISTS / "coarse_delay.spice"), read_subckt(NETLISTS / "cell_load.spice")


def test_cell_load_presents_the_cell_input(netlists):
    cell, load = netlists
    assert mismatches(cell, load) == []


def test_cell_load_switches_nothing_past_the_first_stage(netlists):
    _, (devices, _) = netlists
    switching = {"in", "g3_1", "g3_1_mid", "tap3", "m3b_pu", "m3b_pd", "m3d_pu", "m3d_pd"}
    for name, device in devices.items():
        if device["gate"] in switching - {"in"}:
            assert {device["drain"], device["source"]} <= {"vdd", "vss"}, name


def test_narrower_input_device_is_caught(netlists):
    cell, (devices, caps) = netlists
    narrow = {name: dict(device) for name, device in devices.items()}
    narrow["Mm3bpd"]["W"] /= 2
    assert mismatches(cell, (narrow, caps)) == ["Mm3bpd differs or is missing"]


def test_missing_next_stage_gate_is_caught(netlists):
    cell, (devices, caps) = netlists
    fewer = {name: device for name, device in devices.items() if name != "Mm2bnd_load"}
    assert [line.split(":")[0] for line in mismatches(cell, (fewer, caps))] == ["gate area on tap3"]


def test_missing_wire_load_is_caught(netlists):
    cell, (devices, caps) = netlists
    found = mismatches(cell, (devices, caps - Counter({"g3_1": 1.0})))
    assert [line.split(":")[0] for line in found] == ["wire load on g3_1"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_subckt(tmp_path / "cell_load.spice")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt garbled in vdd vss\nXMbad out in vdd sky130_fd_pr__pfet_01v8 L=0.15\n.ends\n")
    with pytest.raises(ValueError, match="garbled device"):
        read_subckt(path)
