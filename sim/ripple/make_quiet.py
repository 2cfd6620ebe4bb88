#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_quiet.py : starved copies of the delay cell netlists
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist"


# foot sizes of the starved copies, width and length in micrometres
STARVED_COARSE = {r"XMm\dbne": (12, 0.15), r"XMm\ddne": (12, 0.15), r"XMg\ds\d+nb": (8, 0.15)}
STARVED_FINE = {r"XMdrvna": (4.4, 0.15), r"XMdrvnb": (12, 0.15)}

# The reworked cell's end NAND replicas (g*s*pnb) are feet too.
REPLICA_FEET = {r"XMg\ds\d+p?nb": (8, 0.15)}


def cards(path):
    """Device cards of a netlist with continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def starve(cell, bits, suffix, limit):
    """Copy of CELL whose pull-down stacks are limited by bias_n.

    Each code bit gets inverters on bias_n, so an enabled NMOS at the
    foot of a stack sits at the bias level and sets the stack current.
    The other enable and switch gates take copies of the code bits
    rebuilt on quiet_high and quiet_low. LIMIT maps a device name
    pattern to its new width and length.
    """
    out = []
    for card in cards(NETLIST / f"{cell}.spice"):
        fields = card.split()
        if fields[0] == ".subckt":
            out.append(" ".join(fields[:1] + [fields[1] + suffix] + fields[2:]
                                + ["quiet_high", "quiet_low", "bias_n"]))
            continue
        if not fields[0].upper().startswith("XM"):
            out.append(card)
            continue
        name = fields[0]
        drain, gate, source, body, model = fields[1:6]
        inverter = re.fullmatch(r"XM([cf]\d)([pn])", name)
        if inverter:
            bit, kind = inverter.groups()
            supply = "quiet_high" if kind == "p" else "quiet_low"
            out.append(" ".join([name, drain, gate, supply] + fields[4:]))
            out.append(" ".join([name + "q", bit + "_q", drain, supply] + fields[4:]))
            # bias-level copies: bit_nb follows bit_n, bit_b follows bit
            level = "bias_n" if kind == "p" else "vss"
            out.append(" ".join([name + "nb", bit + "_nb", gate, level] + fields[4:]))
            out.append(" ".join([name + "b", bit + "_b", drain, level] + fields[4:]))
            continue
        foot = "nfet" in model and source == "vss"
        if foot and gate in bits:
            gate = gate + "_b"
        elif foot and gate in {b + "_n" for b in bits}:
            gate = gate[:-2] + "_nb"
        elif foot and gate == "vdd":
            gate = "bias_n"
        elif gate in bits:
            gate = gate + "_q"
        elif gate == "vdd" and "nfet" in model:
            gate = "quiet_high"
        params = " ".join(fields[6:])
        for pattern, (width, length) in limit.items():
            if re.fullmatch(pattern, name):
                params = re.sub(r"\bL=[\d.]+", f"L={length:g}", params)
                params = re.sub(r"\bW=[\d.]+", f"W={width:g}", params)
                params = re.sub(r"\b(ad|as)=[\d.]+", lambda m: f"{m.group(1)}={0.29*width:g}", params)
                params = re.sub(r"\b(pd|ps)=[\d.]+", lambda m: f"{m.group(1)}={2*(width + 0.29):g}", params)
        out.append(" ".join([name, drain, gate, source, body, model, params]))
    return out


def main():
    arguments = sys.argv[1:]
    replicas = "--replicas" in arguments
    arguments = [argument for argument in arguments if argument != "--replicas"]
    target = Path(arguments[0]) if arguments else ROOT / "sim" / "ripple" / "quiet_cells.spice"
    coarse = STARVED_COARSE | REPLICA_FEET if replicas else STARVED_COARSE
    text = ["* " + "-" * 66,
            "* quiet_cells.spice : delay cells with starved pull-down stacks",
            "* " + "-" * 66,
            f"* Made by sim/ripple/make_quiet.py{' --replicas' if replicas else ''} from build/netlist.", ""]
    text += starve("coarse_delay", {"c0", "c1", "c2", "c3"}, "_starved", coarse)
    text += [""]
    text += starve("fine_delay", {"f0", "f1", "f2", "f3"}, "_starved", STARVED_FINE)
    text += [""]
    text += starve("cell_load", {"c3"}, "_starved", coarse)
    target.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
