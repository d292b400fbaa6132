"""Schematic writer."""

import argparse
import sys
from pathlib import Path

import yaml

from albtile.primitives import hbt_rows

MODELS = {"nmos": ("sg13_lv_nmos", "vss"), "pmos": ("sg13_lv_pmos", "vdd")}


def transistor(name, drain, gate, source, size):
    model, bulk = MODELS[size["kind"]]
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={size['w']}u l={size['l']}u ng={size['ng']}"


def resistor(name, first, second, unit):
    return f"X{name} {first} {second} vss {unit.get('kind', 'rppd')} w={unit['w']}e-6 l={unit['l']}e-6"


# Nets of a slice's rail-a side and their rail-b mirror images; every other net is shared
MIRROR = {"ina": "inb", "ya": "yb", "oa": "ob", "fpa": "fpb", "fna": "fnb", "ga": "gb", "sa": "sb", "ta": "tb", "va": "vb",
          "sga": "sgb", "hda": "hdb", "sgca": "sgcb", "hdca": "hdcb"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})


def mirrored(name, nets, size, draw=transistor):
    """A device on the rail-a side and its mirror image on the rail-b side."""
    image = [MIRROR.get(net, net) for net in nets]
    return [draw(f"{name}a", *nets, size), draw(f"{name}b", *image, size)]


def supply_set(tag, stage, cross=False):
    """Shared footer, header, their en switches and floors, as halves. vctrl sits on the footer gates
    and vhead on the header gates for good, and en switches the paths in series, so neither line has
    anything to settle or is kicked when en rises."""
    key = "cross_" if cross else ""
    low, high, foot, head = (f"sn{tag.lower()}", f"sp{tag.lower()}", f"sg{tag.lower()}a", f"hd{tag.lower()}a")
    rows = mirrored(f"F{tag}", (low, "vctrl", foot), stage[f"{key}footer"])
    rows += mirrored(f"S{tag}", (foot, "eni", "vss"), stage[f"{key}switch"])
    rows += mirrored(f"G{tag}", (low, foot), stage["floor"], draw=resistor)
    rows += mirrored(f"H{tag}", (head, "vhead", "vdd"), stage[f"{key}header"])
    rows += mirrored(f"W{tag}", (high, "enh", head), stage[f"{key}header_switch"])
    rows += mirrored(f"GH{tag}", ("vdd", head), stage["header_floor"], draw=resistor)
    return rows


def ring_slice(stage, buffer):
    """One ring stage and its pre-buffer, drawn as two mirror-image halves."""
    rows = [".subckt ring_slice ina inb ya yb oa ob vctrl vhead enh eni ebuf vbn fpa fna fpb fnb sleep vdd vss"]

    # Footers and headers of the inverters and, separately, of the cross-coupled pair, so the forced
    # rest state leaves no path between the rails
    rows += supply_set("", stage)
    rows += supply_set("C", stage, cross=True)

    # Inverters and cross-coupled pair
    rows += mirrored("P", ("ya", "ina", "sp"), stage["inv_p"])
    rows += mirrored("N", ("ya", "ina", "sn"), stage["inv_n"])
    rows += mirrored("CP", ("ya", "yb", "spc"), stage["cross_p"])
    rows += mirrored("CN", ("ya", "yb", "snc"), stage["cross_n"])

    # Rest-state force devices, one of each kind on every rail; the unused ones are held off
    rows += mirrored("KP", ("ya", "fpa", "vdd"), stage["force_p"])
    rows += mirrored("KN", ("ya", "fna", "vss"), stage["force"])

    # Pre-buffer. A divider from each rail to vdd sets the pair's gate near vdd with a fraction
    # of the rail swing, and the degenerated pair passes the rails' shape on. Each divider has its
    # own sleep switch, because a shared one would join the rails through the dividers while asleep.
    # The tail switch sits above the tail, so the common source stays small while en is low.
    rows += mirrored("D1", ("ya", "ga"), buffer["divider_rail"], draw=resistor)
    rows += mirrored("D2", ("ga", "va"), buffer["divider_top"], draw=resistor)
    rows += mirrored("V", ("va", "sleep", "vdd"), buffer["divider_switch"])
    rows += mirrored("L", ("vdd", "oa"), buffer["load"], draw=resistor)
    rows += mirrored("A", ("oa", "ga", "sa"), buffer["pair"])
    rows += mirrored("RS", ("sa", "sm"), buffer["degeneration"], draw=resistor)
    rows += mirrored("B", ("sa", "ebuf", "ta"), buffer["switch"])
    rows += mirrored("T", ("ta", "vbn", "vss"), buffer["tail"])

    # While en is low the loads hold both outputs at vdd and the equalizer shorts them. Its halves
    # meet at a middle node, so neither output reaches into the other half.
    rows += mirrored("E", ("oa", "ebuf", "em"), buffer["equalizer"])
    rows.append(".ends")
    return rows


def buffer_bias(buffer):
    # Load units in series into a diode that copies the tail. While en is low the tail gates rest
    # at vdd, so the tails pull their common sources down at once when en rises. en itself switches
    # the tails, ahead of the ring, so the pre-buffers reach full swing on the rest state.
    units = buffer["replica_units"]
    nodes = ["vdd"] + [f"r{k}" for k in range(1, units)] + ["vbn"]
    rows = [".subckt ring_bias vbn eni vdd vss"]
    rows += [resistor(f"R{k}", nodes[k], nodes[k + 1], buffer["replica"]) for k in range(units)]
    rows += [
        transistor("S", "vbn", "eni", "ds", buffer["diode_switch"]),
        transistor("D", "ds", "vbn", "vss", buffer["diode"]),
        ".ends",
    ]
    return rows


def header_bias(head):
    # The header mirror stays on while the block is awake, so its line has settled before en rises.
    # sleep turns it off and pulls the line to vdd.
    return [
        ".subckt ring_head vhead vctrl sleep vdd vss",
        transistor("I", "wake", "sleep", "vdd", head["inv_p"]),
        transistor("J", "wake", "sleep", "vss", head["inv_n"]),
        transistor("M", "vhead", "vctrl", "ms", head["mirror"]),
        transistor("MS", "ms", "wake", "vss", head["mirror_switch"]),
        transistor("D", "vhead", "vhead", "vdd", head["diode"]),
        transistor("FL", "vhead", "wake", "vss", head["floor"]),
        transistor("PU", "vhead", "wake", "vdd", head["pull_up"]),
        ".ends",
    ]


def enable_driver(enable):
    # The footer switches come on one stage and the header switches two stages after the pre-buffer tails
    return [
        ".subckt ring_enable en enb eni enh vdd vss",
        transistor("P1", "enb", "en", "vdd", enable["inv1_p"]),
        transistor("N1", "enb", "en", "vss", enable["inv1_n"]),
        transistor("P2", "eni", "enb", "vdd", enable["inv2_p"]),
        transistor("N2", "eni", "enb", "vss", enable["inv2_n"]),
        transistor("P3", "enh", "eni", "vdd", enable["inv3_p"]),
        transistor("N3", "enh", "eni", "vss", enable["inv3_n"]),
        ".ends",
    ]


def ring_osc(sizing):
    block = sizing["ring_osc"]
    rows = ["* ring_osc: gated quadrature ring oscillator", "* Generated by python -m albtile.netlist from build/sizing/emitter.yaml", ""]
    parts = (ring_slice(block["stage"], block["buffer"]), buffer_bias(block["buffer"]), header_bias(block["head"]),
             enable_driver(block["enable"]))
    for part in parts:
        rows += part + [""]

    # While en is low every header and footer switch is off and the force devices set y1 high, y1b low, y2 low, y2b high
    rows += [
        ".subckt ring_osc en sleep vctrl ip in qp qn vdd vss",
        "Xenable en enb eni enh vdd vss ring_enable",
        "Xstage1 y2b y2 y1 y1b in ip vctrl vhead enh eni en vbn eni vss vdd enb sleep vdd vss ring_slice",
        "Xstage2 y1 y1b y2 y2b qn qp vctrl vhead enh eni en vbn vdd enb eni vss sleep vdd vss ring_slice",
        "Xbias vbn en vdd vss ring_bias",
        "Xhead vhead vctrl sleep vdd vss ring_head",
        ".ends",
        "",
    ]
    return "\n".join(rows)


def hbt_cell(name, title, ports, phases, count, nx):
    """Rows of npn13G2 in the order the layout draws them, a dummy at each row end."""
    kind = hbt_rows.KINDS[name]
    rows = hbt_rows.row_count(len(phases), count, nx, kind.noun)
    lines = [f"* {name}: {title}", "* Generated by python -m albtile.netlist from build/sizing/emitter.yaml", "",
             f".subckt {name} {ports}"]

    # Name each instance by its phase, and the dummies by their place
    seen = {tag: 0 for tag, _, _ in phases}
    dummies = 0
    for row in hbt_rows.order(len(phases), count, rows):
        for phase in row:
            if phase is None:
                dummies += 1
                lines.append(f"XD{dummies} vss vss vss vss npn13G2 Nx={nx}")
                continue
            tag, collector, base = phases[phase]
            seen[tag] += 1
            lines.append(f"X{tag}{seen[tag]} {collector} {base} e vss npn13G2 Nx={nx}")
    lines += [".ends", ""]
    return "\n".join(lines)


def hbt_pair(sizing):
    pair = sizing["dca"]["pair"]
    return hbt_cell("hbt_pair", "common-centroid npn13G2 pair with a dummy at each row end", "c1 c2 b1 b2 e vss",
                    [("A", "c1", "b1"), ("B", "c2", "b2")], pair["instances_per_side"], pair["nx"])


def doubler(sizing):
    block = sizing["doubler"]
    phases = [("IP", "outp", "bip"), ("IN", "outp", "bin"), ("QP", "outn", "bqp"), ("QN", "outn", "bqn")]
    return hbt_cell("doubler", "four-phase npn13G2 doubler, common-centroid with a dummy at each row end",
                    "outp outn bip bin bqp bqn e vss", phases, block["instances_per_phase"], block["nx"])


def carrier_tail(block):
    # The reference diode is off while asleep, and en switches the tail above its source, so the
    # doubler starts from zero current at every pulse
    tail = block["tail"]
    switch = {"inv_n": {"kind": "nmos", "w": 1.0, "l": 0.13, "ng": 1}, "inv_p": {"kind": "pmos", "w": 2.0, "l": 0.13, "ng": 1},
              "drive_n": {"kind": "nmos", "w": 4.0, "l": 0.13, "ng": 2}, "drive_p": {"kind": "pmos", "w": 8.0, "l": 0.13, "ng": 4}}
    return [
        ".subckt carrier_tail e en sleep vdd vss",
        transistor("I", "wake", "sleep", "vdd", switch["inv_p"]),
        transistor("J", "wake", "sleep", "vss", switch["inv_n"]),
        transistor("P1", "enb", "en", "vdd", switch["inv_p"]),
        transistor("N1", "enb", "en", "vss", switch["inv_n"]),
        transistor("P2", "ent", "enb", "vdd", switch["drive_p"]),
        transistor("N2", "ent", "enb", "vss", switch["drive_n"]),
        resistor("R", "vdd", "vtn", tail["reference"]),
        transistor("D", "vtn", "vtn", "ds", tail["diode"]),
        transistor("S", "ds", "wake", "vss", tail["diode_switch"]),
        transistor("W", "e", "ent", "ts", tail["switch"]),
        transistor("T", "ts", "vtn", "vss", tail["source"]),
        ".ends",
    ]


def carrier(sizing):
    block = sizing["doubler"]
    couple, loads, divider = block["coupling"], block["loads"], block["divider"]
    rows = [ring_osc(sizing).replace("* ring_osc: gated quadrature ring oscillator\n", "", 1)]
    rows[0] = "* carrier: gated quadrature ring, coupling, base bias and four-phase doubler\n" + rows[0].split("\n", 1)[1]
    rows.append(doubler(sizing).split("\n", 3)[3])
    rows += carrier_tail(block) + [""]

    # Coupling capacitors and base bias resistors, one of each a phase. The base takes the top plate,
    # so the bottom plate's capacitance to the substrate loads the pre-buffer instead of the base.
    cmim = f"w={couple['cmim_side_um']}e-6 l={couple['cmim_side_um']}e-6"
    top = [".subckt carrier en sleep vctrl outp outn vdd vcc vss",
           "Xring en sleep vctrl ip in qp qn vdd vss ring_osc"]
    for out, base in (("ip", "bip"), ("in", "bin"), ("qp", "bqp"), ("qn", "bqn")):
        top.append(f"XC{base.upper()} {base} {out} cap_cmim {cmim}")
        top.append(resistor(f"RB{base.upper()}", "vb", base, couple["bias"]))

    # Base bias divider from vcc
    nodes = ["vcc", "vb"] + [f"vd{k}" for k in range(1, divider["bottom"])] + ["vss"]
    top += [resistor(f"RD{k}", first, second, divider["unit"]) for k, (first, second) in enumerate(zip(nodes, nodes[1:]))]

    # Loads, the doubler and its tail
    common = "vcm" if loads["common"] else "vcc"
    top += [resistor("LP", common, "outp", loads["side"]), resistor("LN", common, "outn", loads["side"])]
    if loads["common"]:
        top.append(resistor("LC", "vcc", "vcm", loads["common"]))
    top += [
        "Xdoubler outp outn bip bin bqp bqn e vss doubler",
        "Xtail e en sleep vdd vss carrier_tail",
        ".ends",
        "",
    ]
    return "\n".join(rows + top)


CELLS = {"ring_osc": ring_osc, "hbt_pair": hbt_pair, "doubler": doubler, "carrier": carrier}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's schematic from the sizing file.")
    parser.add_argument("--sizing", default="build/sizing/emitter.yaml")
    parser.add_argument("--cell", choices=sorted(CELLS), default="ring_osc")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    path = Path(args.sizing)
    if not path.is_file():
        print(f"netlist: sizing file {path} is missing", file=sys.stderr)
        return 1
    try:
        text = CELLS[args.cell](yaml.safe_load(path.read_text()))
    except (KeyError, TypeError, ValueError, yaml.YAMLError) as error:
        print(f"netlist: {args.cell}: the sizing file {path} cannot be used: {error!r}", file=sys.stderr)
        return 1
    out = Path(args.out or f"build/netlist/{args.cell}.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
