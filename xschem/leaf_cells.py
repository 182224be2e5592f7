#!/usr/bin/env python3
"""Types out the summing, output_stage and cmfb schematics from the device lists below."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

PITCH_X = 400
PITCH_Y = 300
PER_ROW = 5

PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


def nfet(name, d, g, s, b, w, l, nf=1, note=""):
    return ("nfet", name, (d, g, s, b), dict(W=w, L=l, nf=nf), note)


def pfet(name, d, g, s, b, w, l, nf=1, note=""):
    return ("pfet", name, (d, g, s, b), dict(W=w, L=l, nf=nf), note)


def res(name, top, bottom, body, w, l, note=""):
    return ("res", name, (top, bottom, body), dict(W=w, L=l), note)


def cap(name, top, bottom, w, l, note=""):
    return ("cap", name, (top, bottom), dict(W=w, L=l), note)


def number(value):
    text = f"{value:.4g}"
    return text


def device_lines(kind, name, nets, sizes, x, y, labels):
    lines = []

    def label(px, py, net, flip):
        labels[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name=l{labels[0]} lab={net}}}")

    if kind in ("nfet", "pfet"):
        d, g, s, b = nets
        w, l, nf = number(sizes["W"]), number(sizes["L"]), sizes["nf"]
        lines.append(f"C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} "
                     f"mult=1 model={kind}_g5v0d10v5 spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nfet" else (s, d)
        label(x + 20, y - 30, top, 1)
        label(x - 20, y, g, 0)
        label(x + 20, y + 30, bottom, 1)
        label(x + 20, y, b, 1)
    elif kind == "res":
        top, bottom, body = nets
        lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={number(sizes['W'])} "
                     f"L={number(sizes['L'])} model=res_high_po spiceprefix=X mult=1}}")
        label(x, y - 30, top, 1)
        label(x, y + 30, bottom, 1)
        label(x - 20, y, body, 0)
    elif kind == "cap":
        top, bottom = nets
        lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={number(sizes['W'])} "
                     f"L={number(sizes['L'])} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        label(x, y - 30, top, 1)
        label(x, y + 30, bottom, 1)
    else:
        raise ValueError(kind)
    return lines


def schematic(cell):
    texts = []
    parts = []
    labels = [0]
    for number_, (port, direction) in enumerate(cell["ports"]):
        parts.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {-400 + 30 * number_} 0 0 "
                     f"{{name=p{number_ + 1} lab={port}}}")
    y = 0
    for title, note, devices in cell["groups"]:
        texts.append(f"T {{{title}}} -20 {y - 110} 0 0 0.3 0.3 {{}}")
        if note:
            texts.append(f"T {{{note}}} -20 {y - 160} 0 0 0.15 0.15 {{}}")
        for index, (kind, name, nets, sizes, comment) in enumerate(devices):
            row, column = divmod(index, PER_ROW)
            x = column * PITCH_X
            yy = y + row * PITCH_Y
            if comment:
                texts.append(f"T {{{comment}}} {x + 40} {yy - 60} 0 0 0.15 0.15 {{}}")
            parts += device_lines(kind, name, nets, sizes, x, yy, labels)
        rows = (len(devices) + PER_ROW - 1) // PER_ROW
        y += rows * PITCH_Y + 200
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
              "T {Typed out by xschem/leaf_cells.py, which holds the sizes.} -400 -480 0 0 0.2 0.2 {}"]
    return "\n".join(header + texts + parts) + "\n"


# SUMMING CIRCUIT

SUMMING = {
    "ports": [("vdd", "inout"), ("vss", "inout"), ("nb", "in"), ("pb", "in"), ("cmp", "inout"), ("cmn", "inout"),
              ("en", "in"), ("enb", "in"), ("ftp", "inout"), ("ftm", "inout"), ("fbp", "inout"),
              ("fbm", "inout"), ("gpp", "out"), ("gpm", "out"), ("gnp", "out"), ("gnm", "out")],
    "groups": [],
}

OUTPUT_STAGE = {
    "ports": [("vdd", "inout"), ("vss", "inout"), ("nb", "in"), ("pb", "in"), ("en", "in"), ("enb", "in"),
              ("gp", "inout"), ("gn", "inout"), ("ft", "inout"), ("fb", "inout"), ("out", "out")],
    "groups": [],
}

CMFB = {
    "ports": [("vdd", "inout"), ("vss", "inout"), ("nb", "in"), ("pb", "in"), ("cmfb_en", "in"),
              ("cmfb_enb", "in"), ("out_en", "in"), ("out_enb", "in"), ("outp", "in"), ("outm", "in"),
              ("vocm", "in"), ("cmp", "inout"), ("cmn", "inout")],
    "groups": [],
}

SUMMING["groups"] = [
    ("TOP FOLD SOURCES AND CASCODES", "", [
        pfet("MTFP", "ftp", "pb", "vdd", "vdd", 120, 5, 6, "L 5 for matching"),
        pfet("MTCP", "ftp", "cmp", "vdd", "vdd", 60, 1, 6, "three times MCMP"),
        pfet("MPCP", "gpp", "pcas", "ftp", "vdd", 480, 1.5, 24, "L 1.5 for gain, W for a low saturation voltage under gp"),
        pfet("MTFM", "ftm", "pb", "vdd", "vdd", 120, 5, 6),
        pfet("MTCM", "ftm", "cmp", "vdd", "vdd", 60, 1, 6),
        pfet("MPCM", "gpm", "pcas", "ftm", "vdd", 480, 1.5, 24),
    ]),
    ("FLOATING CURRENT SOURCES", "", [
        pfet("MFPP", "gnp", "fsp", "gpp", "vdd", 11, 1, 1),
        nfet("MFNP", "gpp", "fsn", "gnp", "vss", 5.6, 1, 1),
        pfet("MFPM", "gnm", "fsp", "gpm", "vdd", 11, 1, 1),
        nfet("MFNM", "gpm", "fsn", "gnm", "vss", 5.6, 1, 1),
    ]),
    ("BOTTOM FOLD SINKS AND CASCODES", "", [
        nfet("MBFP", "fbp", "nb", "vss", "vss", 50, 5, 5, "L 5 for matching"),
        nfet("MBCP", "fbp", "cmn", "vss", "vss", 24, 1, 6, "three times MCMN"),
        nfet("MNCP", "gnp", "ncas", "fbp", "vss", 240, 1.5, 24),
        nfet("MBFM", "fbm", "nb", "vss", "vss", 50, 5, 5),
        nfet("MBCM", "fbm", "cmn", "vss", "vss", 24, 1, 6),
        nfet("MNCM", "gnm", "ncas", "fbm", "vss", 240, 1.5, 24),
    ]),
    ("CMFB INPUT DIODES", "", [
        pfet("MCMP", "cmp", "cmp", "vdd", "vdd", 20, 1, 2),
        nfet("MCMN", "cmn", "cmn", "vss", "vss", 8, 1, 2),
    ]),
    ("CASCODE GATES", "Each gate diode runs at its cascode's density on a triode device, so the fold sources keep a drop that tracks their own saturation voltage.", [
        pfet("MPCAS", "pcas", "pcas", "pcr", "vdd", 40, 1.5, 2, "cascode density"),
        pfet("MPCR", "pcr", "pcas", "vdd", "vdd", 1.25, 1, 1, "triode"),
        nfet("MPCASS", "pcas", "nb", "vss", "vss", 4, 2, 1),
        nfet("MNCAS", "ncas", "ncas", "ncr", "vss", 22, 1.5, 2, "cascode density"),
        nfet("MNCR", "ncr", "ncas", "vss", "vss", 0.6, 1, 1, "triode"),
        pfet("MNCASS", "ncas", "pb", "vdd", "vdd", 10, 2, 1),
    ]),
    ("CASCODE GATE BOOST", "The cascode gates carry several pF and are kicked by up to 0.8 V at release. Four more units of each gate stack drive them while en is low and for about 60 ns after, and every switch sits on the line's side so the stack's own charge stays off the line.", [
        pfet("MPCRB1", "pcrb", "pcasb", "vdd", "vdd", 1.25, 1, 1, "four copies of MPCR"),
        pfet("MPCRB2", "pcrb", "pcasb", "vdd", "vdd", 1.25, 1, 1),
        pfet("MPCRB3", "pcrb", "pcasb", "vdd", "vdd", 1.25, 1, 1),
        pfet("MPCRB4", "pcrb", "pcasb", "vdd", "vdd", 1.25, 1, 1),
        pfet("MPCASB", "pcasb", "pcasb", "pcrb", "vdd", 160, 1.5, 8),
        nfet("MPCSN", "pcasb", "boostn", "pcas", "vss", 20, 0.5, 2),
        pfet("MPCSP", "pcas", "boostb", "pcasb", "vdd", 40, 0.5, 4),
        nfet("MPCSB", "pcbs", "nb", "vss", "vss", 16, 2, 4),
        nfet("MPCSE", "pcas", "boostn", "pcbs", "vss", 8, 0.5, 1),
        nfet("MNCRB1", "ncrb", "ncasb", "vss", "vss", 0.6, 1, 1, "four copies of MNCR"),
        nfet("MNCRB2", "ncrb", "ncasb", "vss", "vss", 0.6, 1, 1),
        nfet("MNCRB3", "ncrb", "ncasb", "vss", "vss", 0.6, 1, 1),
        nfet("MNCRB4", "ncrb", "ncasb", "vss", "vss", 0.6, 1, 1),
        nfet("MNCASB", "ncasb", "ncasb", "ncrb", "vss", 88, 1.5, 8),
        nfet("MNCSN", "ncasb", "boostn", "ncas", "vss", 20, 0.5, 2),
        pfet("MNCSP", "ncas", "boostb", "ncasb", "vdd", 40, 0.5, 4),
        pfet("MNCSB", "ncbs", "pb", "vdd", "vdd", 40, 2, 4),
        nfet("MNCSE", "ncbs", "boostn", "ncas", "vss", 8, 0.5, 1),
    ]),
    ("BOOST TIMER", "", [
        pfet("MBTU", "boost", "en", "vdd", "vdd", 1, 0.5, 1),
        res("RBT", "boost", "boost_r", "vss", 0.69, 430, "200 kOhm and CBT hold the boost about 60 ns"),
        nfet("MBTE", "boost_r", "en", "vss", "vss", 1, 0.5, 1),
        cap("CBT", "boost", "vss", 14, 14),
        pfet("MBIP", "boost1", "boost", "vdd", "vdd", 1, 0.5, 1, "four stages square the slow RC edge"),
        nfet("MBIN", "boost1", "boost", "vss", "vss", 1, 0.5, 1),
        pfet("MBKP", "boost2", "boost1", "vdd", "vdd", 1, 0.5, 1),
        nfet("MBKN", "boost2", "boost1", "vss", "vss", 1, 0.5, 1),
        pfet("MBLP", "boostb", "boost2", "vdd", "vdd", 2, 0.5, 1),
        nfet("MBLN", "boostb", "boost2", "vss", "vss", 1, 0.5, 1),
        pfet("MBJP", "boostn", "boostb", "vdd", "vdd", 2, 0.5, 1),
        nfet("MBJN", "boostn", "boostb", "vss", "vss", 1, 0.5, 1),
    ]),
    ("FLOATING SOURCE GATES, OFF WITH en LOW", "", [
        pfet("MFSP1", "fs1", "fs1", "vdd", "vdd", 5.5, 0.5, 1),
        pfet("MFSP2", "fsp", "fsp", "fs1", "vdd", 4, 1, 1),
        nfet("MFSPW", "fsp", "en", "fsps", "vss", 4, 0.5, 1),
        nfet("MFSPS", "fsps", "nb", "vss", "vss", 4, 2, 1),
        pfet("MFSPU", "fsp", "en", "vdd", "vdd", 2, 0.5, 1),
        nfet("MFSN1", "fn1", "fn1", "vss", "vss", 1.3, 0.5, 1),
        nfet("MFSN2", "fsn", "fsn", "fn1", "vss", 2, 1, 1),
        pfet("MFSNW", "fsn", "enb", "fsns", "vdd", 4, 0.5, 1),
        pfet("MFSNS", "fsns", "pb", "vdd", "vdd", 10, 2, 1),
        nfet("MFSND", "fsn", "enb", "vss", "vss", 2, 0.5, 1),
    ]),
]

OUTPUT_STAGE["groups"] = [
    ("OUTPUT PAIR", "", [
        pfet("MOP", "out", "gp", "vdd", "vdd", 200, 0.5, 10),
        nfet("MON", "out", "gn", "vss", "vss", 48, 0.5, 4),
    ]),
    ("MILLER CAPACITORS, CASCODED", "", [
        cap("CCT", "out", "ft", 10.5, 10.5),
        cap("CCB", "out", "fb", 10.5, 10.5),
    ]),
    ("CLASS-AB CONTROL", "", [
        pfet("MABP", "gn", "abp", "gp", "vdd", 13, 1, 1),
        nfet("MABN", "gp", "abn", "gn", "vss", 6.4, 1, 1),
        pfet("MDP1", "ab1", "ab1", "vdd", "vdd", 11, 0.5, 1),
        pfet("MDP2", "abp", "abp", "ab1", "vdd", 4, 1, 1),
        nfet("MDPW", "abp", "en", "abps", "vss", 4, 0.5, 1),
        nfet("MDPS", "abps", "nb", "vss", "vss", 4, 2, 1),
        nfet("MDN1", "ab2", "ab2", "vss", "vss", 2.7, 0.5, 1),
        nfet("MDN2", "abn", "abn", "ab2", "vss", 2, 1, 1),
        pfet("MDNW", "abn", "enb", "abns", "vdd", 4, 0.5, 1),
        pfet("MDNS", "abns", "pb", "vdd", "vdd", 10, 2, 1),
    ]),
    ("PULL-OFFS, out_en LOW", "The class-AB control is switched off with the gates, so nothing is left across the supply.", [
        pfet("MGPU", "gp", "en", "vdd", "vdd", 4, 0.5, 1),
        nfet("MGND", "gn", "enb", "vss", "vss", 4, 0.5, 1),
        pfet("MABPU", "abp", "en", "vdd", "vdd", 2, 0.5, 1),
        nfet("MABND", "abn", "enb", "vss", "vss", 2, 0.5, 1),
    ]),
]

CMFB["groups"] = [
    ("SENSE RESISTORS", "", [
        res("RP", "outp", "sense_p", "vss", 0.69, 216, "100 kOhm each, a light load on the 1 kOhm network"),
        res("RM", "outm", "sense_m", "vss", 0.69, 216),
        cap("CP", "outp", "sense_p", 14, 14),
        cap("CM", "outm", "sense_m", 14, 14),
    ]),
    ("SENSE SWITCHES", "", [
        nfet("MSNP", "sense_p", "out_en", "sense", "vss", 8, 0.5, 1, "open with out_en low"),
        pfet("MSPP", "sense", "out_enb", "sense_p", "vdd", 16, 0.5, 1),
        nfet("MSNM", "sense_m", "out_en", "sense", "vss", 8, 0.5, 1),
        pfet("MSPM", "sense", "out_enb", "sense_m", "vdd", 16, 0.5, 1),
        nfet("MHN", "vocm", "out_enb", "sense", "vss", 4, 0.5, 1, "holds sense at vocm with out_en low"),
        pfet("MHP", "sense", "out_en", "vocm", "vdd", 8, 0.5, 1),
    ]),
    ("ATTENUATORS", "", [
        res("RAP1", "ap_feed", "ap", "vss", 0.69, 293, "0.15 of the output swing reaches the pair"),
        res("RAP2", "ap", "vocm", "vss", 0.69, 52),
        res("RAM1", "am_feed", "am", "vss", 0.69, 293),
        res("RAM2", "am", "vocm", "vss", 0.69, 52),
        nfet("MAHP", "ap", "out_enb", "vocm", "vss", 2, 0.5, 1),
        nfet("MAHM", "am", "out_enb", "vocm", "vss", 2, 0.5, 1),
        nfet("MASNP", "outp", "out_en", "ap_feed", "vss", 16, 0.5, 1, "opens with out_en low, on the output side to keep its capacitance off the tap"),
        pfet("MASPP", "ap_feed", "out_enb", "outp", "vdd", 32, 0.5, 1),
        nfet("MASNM", "outm", "out_en", "am_feed", "vss", 16, 0.5, 1),
        pfet("MASPM", "am_feed", "out_enb", "outm", "vdd", 32, 0.5, 1),
    ]),
    ("DIFFERENTIAL-DIFFERENCE AMPLIFIER", "Each pair is degenerated by 100 kOhm, so it stays linear over the full output swing.", [
        nfet("MDAP", "dy", "ap", "dap", "dap", 24, 4, 2, "wide for tail headroom at vocm 1.5 V"),
        nfet("MDRP", "dx1", "vocm", "drp", "drp", 24, 4, 2),
        res("RDDP", "dap", "drp", "vss", 0.69, 216),
        nfet("MDAM", "dy", "am", "dam", "dam", 24, 4, 2),
        nfet("MDRM", "dx1", "vocm", "drm", "drm", 24, 4, 2),
        res("RDDM", "dam", "drm", "vss", 0.69, 216),
    ]),
    ("DDA TAILS, OFF WITH cmfb_en LOW", "", [
        nfet("MDTAP", "dtap", "nb", "vss", "vss", 2, 2, 1),
        nfet("MDSAP", "dap", "cmfb_en", "dtap", "vss", 4, 0.5, 1),
        nfet("MDTRP", "dtrp", "nb", "vss", "vss", 2, 2, 1),
        nfet("MDSRP", "drp", "cmfb_en", "dtrp", "vss", 4, 0.5, 1),
        nfet("MDTAM", "dtam", "nb", "vss", "vss", 2, 2, 1),
        nfet("MDSAM", "dam", "cmfb_en", "dtam", "vss", 4, 0.5, 1),
        nfet("MDTRM", "dtrm", "nb", "vss", "vss", 2, 2, 1),
        nfet("MDSRM", "drm", "cmfb_en", "dtrm", "vss", 4, 0.5, 1),
    ]),
    ("DDA LOAD AND SECOND STAGE", "", [
        pfet("MDLY", "dy", "dy", "vdd", "vdd", 14, 8, 2, "sets dy near vocm"),
        pfet("MDLX", "dx1", "dy", "vdd", "vdd", 14, 8, 2),
        pfet("MDG", "dx", "dx1", "vdd", "vdd", 14, 8, 2, "equal to the load, so no systematic offset"),
        nfet("MDGT", "dgt", "nb", "vss", "vss", 4, 2, 1, "two tail units"),
        nfet("MDGS", "dx", "cmfb_en", "dgt", "vss", 4, 0.5, 1),
        cap("CS", "dx", "dx1", 18, 18, "slow path well below the fast pair"),
        pfet("MDOY", "dy", "cmfb_en", "vdd", "vdd", 1, 0.5, 1),
        pfet("MDO1", "dx1", "cmfb_en", "vdd", "vdd", 1, 0.5, 1),
        pfet("MDOX", "dx", "cmfb_en", "vdd", "vdd", 1, 0.5, 1),
    ]),
    ("DDA PRESET, out_en LOW", "While out_en is low the DDA sees no error and its integrator has no loop, so it would wind up and steer the fast pair fully at release. Its nodes are shorted and held at vocm from cmfb_en until out_en.", [
        pfet("MPYX", "dy", "out_en", "dx1", "vdd", 2, 0.5, 1, "PMOS, the nodes start at vdd"),
        pfet("MPXX", "dx1", "out_en", "dx", "vdd", 2, 0.5, 1),
        nfet("MPXE", "dx", "cmfb_en", "preset", "vss", 4, 0.5, 1, "keeps vocm off the power-down pull-ups"),
        nfet("MPXV", "preset", "out_enb", "vocm", "vss", 4, 0.5, 1),
    ]),
    ("FAST PAIR", "", [
        nfet("MSENSE", "cmp", "sense", "tail_p", "tail_p", 60, 1, 6, "wide, so the tails stay saturated when fully steered"),
        nfet("MREF", "mirror", "dx", "tail_m", "tail_m", 60, 1, 6),
        nfet("MTAILP", "tail_src_p", "nb", "vss", "vss", 12, 2, 3),
        nfet("MTAILM", "tail_src_m", "nb", "vss", "vss", 12, 2, 3),
        res("RDEG", "tail_m", "tail_p", "vss", 0.69, 48, "22 kOhm sets the loop gm, not the pair current"),
        nfet("MTSWP", "tail_p", "cmfb_en", "tail_src_p", "vss", 16, 0.5, 1, "wide, so the tail sources keep their headroom"),
        nfet("MTSWM", "tail_m", "cmfb_en", "tail_src_m", "vss", 16, 0.5, 1),
    ]),
    ("IB MIRROR", "", [
        pfet("MDIODE", "mirror", "mirror", "vdd", "vdd", 10, 1, 1),
        pfet("MIB", "cmn", "mirror", "vdd", "vdd", 10, 1, 1),
        pfet("MMOFF", "mirror", "cmfb_en", "vdd", "vdd", 1, 0.5, 1),
    ]),
]

CELLS = {"summing": SUMMING, "output_stage": OUTPUT_STAGE, "cmfb": CMFB}


def main():
    names = sys.argv[1:] or list(CELLS)
    for name in names:
        (HERE / f"{name}.sch").write_text(schematic(CELLS[name]))


if __name__ == "__main__":
    main()
