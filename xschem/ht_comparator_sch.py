#!/usr/bin/env python3
# ht_comparator schematic writer

import sys

PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk_comp"),
    ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
    ("opin", "outp"), ("opin", "outn"), ("opin", "ready"),
    ("iopin", "vdd"), ("iopin", "vss"),
]

TRIM_UNIT = {"W": 0.5, "L": 0.35}

# pin offsets of the kit MOS symbols
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}


def mos(name, kind, drain, gate, source, body, width, length, note, mult=1):
    return {"name": name, "kind": kind, "nets": {"D": drain, "G": gate, "S": source, "B": body},
            "W": width, "L": length, "mult": mult, "note": note}


def devices():
    parts = []

    # clock
    parts.append([
        mos("MCKP", "pfet_01v8", "clkb", "clk_comp", "vdd", "vdd", 2, 0.15, "drives the preamp tail and resets"),
        mos("MCKN", "nfet_01v8", "clkb", "clk_comp", "vss", "vss", 1, 0.15, "fast tail turn-on"),
    ])

    # preamplifier
    parts.append([
        mos("MTAIL", "pfet_01v8", "tail", "clkb", "vdd", "vdd", 1, 1,
            "saturated, holds the pair in weak inversion"),
        mos("MINP", "pfet_01v8_lvt", "dip", "inp", "tail", "tail", 16, 0.5,
            "weak inversion for a steady trim weight, WL for offset"),
        mos("MINN", "pfet_01v8_lvt", "din", "inn", "tail", "tail", 16, 0.5, "matched to MINP"),
        mos("MRSP", "nfet_01v8", "dip", "clkb", "vss", "vss", 1, 0.15, "clears the integration node within 2 ns"),
        mos("MRSN", "nfet_01v8", "din", "clkb", "vss", "vss", 1, 0.15, "matched to MRSP"),
        mos("MCDP", "pfet_01v8_hvt", "vdd", "dip", "vdd", "vdd", 6, 1.2,
            "integration capacitor, inverted below 1 V, sets the trim step"),
        mos("MCDN", "pfet_01v8_hvt", "vdd", "din", "vdd", "vdd", 6, 1.2, "matched to MCDP"),
    ])

    # latch
    parts.append([
        mos("MRXP", "pfet_01v8", "xp", "clk_comp", "vdd", "vdd", 0.5, 0.15, "precharges the latch in reset"),
        mos("MRXN", "pfet_01v8", "xn", "clk_comp", "vdd", "vdd", 0.5, 0.15, "matched to MRXP"),
        mos("MXPP", "pfet_01v8", "xp", "xn", "vdd", "vdd", 0.5, 0.15, "cross-coupled pull-up"),
        mos("MXPN", "pfet_01v8", "xn", "xp", "vdd", "vdd", 0.5, 0.15, "cross-coupled pull-up"),
        mos("MXNP", "nfet_01v8", "xp", "xn", "sp", "vss", 1, 0.15, "cross-coupled pull-down"),
        mos("MXNN", "nfet_01v8", "xn", "xp", "sn", "vss", 1, 0.15, "cross-coupled pull-down"),
        mos("MLIP", "nfet_01v8", "sp", "din", "vss", "vss", 2, 0.3,
            "latch input and tail, off in reset, WL for 1 mV input-referred"),
        mos("MLIN", "nfet_01v8", "sn", "dip", "vss", "vss", 2, 0.3, "matched to MLIP"),
    ])

    # outputs
    parts.append([
        mos("MOPP", "pfet_01v8", "outp", "xp", "vdd", "vdd", 1, 0.15, "drives three flip-flop pins"),
        mos("MOPN", "nfet_01v8", "outp", "xp", "vss", "vss", 0.5, 0.15, "low in reset"),
        mos("MONP", "pfet_01v8", "outn", "xn", "vdd", "vdd", 1, 0.15, "drives three flip-flop pins"),
        mos("MONN", "nfet_01v8", "outn", "xn", "vss", "vss", 0.5, 0.15, "low in reset"),
    ])

    # ready delay
    parts.append([
        mos("MNOP1", "pfet_01v8", "nor1", "outp", "vdd", "vdd", 0.84, 0.15, "NOR of the decisions"),
        mos("MNOP2", "pfet_01v8", "rdyb", "outn", "nor1", "vdd", 0.84, 0.15, ""),
        mos("MNON1", "nfet_01v8", "rdyb", "outp", "vss", "vss", 0.42, 0.15, ""),
        mos("MNON2", "nfet_01v8", "rdyb", "outn", "vss", "vss", 0.42, 0.15, ""),
        mos("MD1P", "pfet_01v8", "rd1", "rdyb", "vdd", "vdd", 0.42, 1.0, "long L gives the 1 ns delay at ss"),
        mos("MD1N", "nfet_01v8", "rd1", "rdyb", "vss", "vss", 0.42, 1.0, ""),
        mos("MD2P", "pfet_01v8", "rd2", "rd1", "vdd", "vdd", 0.42, 1.0, "long L gives the 1 ns delay at ss"),
        mos("MD2N", "nfet_01v8", "rd2", "rd1", "vss", "vss", 0.42, 1.0, ""),
        mos("MRDP", "pfet_01v8", "ready", "rd2", "vdd", "vdd", 2, 0.15, "drives the register clock tree"),
        mos("MRDN", "nfet_01v8", "ready", "rd2", "vss", "vss", 1, 0.15, ""),
    ])

    # trim code inverters
    group = []
    for bit in range(4, -1, -1):
        group.append(mos(f"MTIP{bit}", "pfet_01v8", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", 0.42, 0.15,
                         "static, minimum size" if bit == 4 else ""))
        group.append(mos(f"MTIN{bit}", "nfet_01v8", f"trimb{bit}", f"trim{bit}", "vss", "vss", 0.42, 0.15, ""))
    parts.append(group)

    # trim banks: the code loads din, the inverted code loads dip
    for node, side, switch in (("din", "p", "trimb"), ("dip", "n", "trim")):
        group = []
        for bit in range(4, -1, -1):
            units = 1 << bit
            plate = f"t{side}{bit}"
            group.append(mos(f"MC{side.upper()}{bit}", "pfet_01v8_lvt", plate, node, plate, "vdd",
                             TRIM_UNIT["W"], TRIM_UNIT["L"],
                             "minimum PMOS capacitor, inverted while the node integrates" if bit == 0 else "",
                             mult=units))
            group.append(mos(f"MS{side.upper()}{bit}", "pfet_01v8", plate, f"{switch}{bit}", "vdd", "vdd",
                             0.42, 0.15, "ties the unit to vdd when selected" if bit == 0 else "", mult=units))
        parts.append(group)
    return parts


def instance(symbol, x, y, attributes):
    return f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}"


def label(x, y, net):
    return instance("lab_pin.sym", x, y, f"name=l{label.count} sig_type=std_logic lab={net}")


label.count = 0


def write(path):
    lines = ["v {xschem version=3.4.5 file_version=1.2",
             "* generated by xschem/ht_comparator_sch.py",
             "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, net) in enumerate(PORTS):
        lines.append(instance(f"{kind}.sym", -400, index * 40, f"name=p{index} lab={net}"))
    for column, group in enumerate(devices()):
        for row, device in enumerate(group):
            x = column * 500
            y = row * 140
            pins = PMOS_PINS if device["kind"].startswith("p") else NMOS_PINS
            width = device["W"]
            attributes = (f"name={device['name']} L={device['L']} W={width} nf=1 mult={device['mult']} "
                          "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                          "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                          "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
                          f"model={device['kind']} spiceprefix=X")
            lines.append(instance(f"sky130_fd_pr/{device['kind']}.sym", x, y, attributes))
            for pin, (dx, dy) in pins.items():
                label.count += 1
                lines.append(label(x + dx, y + dy, device["nets"][pin]))
            if device["note"]:
                lines.append(f"T {{{device['note']}}} {x + 60} {y + 20} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "xschem/ht_comparator.sch")
