# =============================================================================
# stage.py  layout of one 1.5-bit pipeline stage
# =============================================================================
# Usage: python3 layout/stage.py OUT_FOLDER

import fnmatch
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (M3, M4, M5, TM1, PITCH, Canvas, Drop, PCells, Row, Unit, cap, mim, rppd, snap,  # noqa: E402
                  top_plate_via)

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# Each of Cs and Cf (150 fF a side) is split into four units, and the units of
# all four capacitors are interleaved about the array's centre. Every row of
# the core holds the units of one summing node, so one TopMetal1 strip makes
# its top plates.

UNIT_SIDE  = 5.0           # 37.5 fF, four make 150 fF
UNIT_PITCH = 7.5           # room for a TopVia1 island between bottom plates
CORE = ["ABBA",            # bottom row first
        "CDDC",
        "DCCD",
        "BAAB"]
UNITS = {"A": ("SUMP", "BSP"),   # Cs, P side
         "B": ("SUMP", "BFP"),   # Cf, P side
         "C": ("SUMN", "BSN"),   # Cs, N side
         "D": ("SUMN", "BFN")}   # Cf, N side
DUMMY = ("VSSA", "VSSA")
BOTTOM_NETS = ["VSSA", "BSP", "BFP", "BSN", "BFN"]


def array_plates(column, row):
    size = len(CORE) + 2
    if column in (0, size - 1) or row in (0, size - 1):
        return DUMMY
    return UNITS[CORE[row - 1][column - 1]]


def summing_gap(net):
    """Column after which a summing node's row drops through a TopVia1."""
    return 1 if net == "SUMP" else 3


def draw_array(pcells):
    canvas = Canvas("mdac_array")
    size = len(CORE) + 2
    pitch, side = UNIT_PITCH, UNIT_SIDE

    # units and their own bottom-plate stubs
    buses = {}
    for row in range(size):
        for column in range(size):
            x, y = column * pitch, row * pitch
            top, bottom = array_plates(column, row)
            mim(canvas, pcells, x, y, side)
            row_nets = []
            for c in range(size):
                net = array_plates(c, row)[1]
                if net not in row_nets:
                    row_nets.append(net)
            level = row_nets.index(bottom)
            bus_y = y - 0.8 - level * PITCH
            stub_x = x + side / 2
            canvas.via(4, stub_x, y - 0.3)
            canvas.wire(M4, stub_x, y - 0.3, stub_x, y - 0.8 - 2 * PITCH)
            canvas.via(3, stub_x, bus_y)
            buses.setdefault((row, bottom), (bus_y, []))[1].append(stub_x)

            # dummies short their top plate to their own bottom plate, outward
            if top == bottom:
                dx, dy = (0, -1) if row == 0 else (0, 1) if row == size - 1 else (-1, 0) if column == 0 else (1, 0)
                cx, cy = x + side / 2 + dx * (side / 2 + 1.2), y + side / 2 + dy * (side / 2 + 1.2)
                canvas.rect(M5, x + side / 2 + dx * (side / 2 + 0.5) - abs(dy) * side / 2,
                            y + side / 2 + dy * (side / 2 + 0.5) - abs(dx) * side / 2,
                            x + side / 2 + dx * (side / 2 + 2.0) + abs(dy) * side / 2,
                            y + side / 2 + dy * (side / 2 + 2.0) + abs(dx) * side / 2)
                canvas.rect(TM1, x + side / 2 + dx * (side / 2 - 0.5) - abs(dy) * 0.82,
                            y + side / 2 + dy * (side / 2 - 0.5) - abs(dx) * 0.82,
                            x + side / 2 + dx * (side / 2 + 1.9) + abs(dy) * 0.82,
                            y + side / 2 + dy * (side / 2 + 1.9) + abs(dx) * 0.82)
                top_plate_via(canvas, cx, cy)

    # top-plate strips of the core rows, each dropping to Metal4 in one gap
    drops = {"SUMP": [], "SUMN": []}
    for row in range(1, size - 1):
        net = array_plates(1, row)[0]
        y = row * pitch
        canvas.rect(TM1, pitch - 0.04, y - 0.04, (size - 2) * pitch + side + 0.04, y + side + 0.04)
        gap_x = summing_gap(net) * pitch + side + (pitch - side) / 2
        top_plate_via(canvas, gap_x, y + 2.0)
        canvas.rect(M5, gap_x - 0.31, y + 1.69, gap_x + 0.31, y + 3.31)
        canvas.via(4, gap_x, y + 3.0)
        drops[net].append((gap_x, y + 3.0))
    high = size * pitch + 0.5
    ports = {}
    for net, points in drops.items():
        gap_x = points[0][0]
        canvas.wire(M4, gap_x, min(p[1] for p in points), gap_x, high)
        ports[net] = (gap_x, high)

    # bottom-plate buses to spines at the left
    spine = {net: -2.6 - index * PITCH for index, net in enumerate(BOTTOM_NETS)}
    reach = {}
    for (row, net), (bus_y, xs) in buses.items():
        canvas.wire(M3, spine[net], bus_y, max(xs), bus_y)
        canvas.via(3, spine[net], bus_y)
        reach.setdefault(net, []).append(bus_y)
    for net, ys in reach.items():
        canvas.wire(M4, spine[net], min(ys), spine[net], high)
        ports[net] = (spine[net], high)
    return canvas, ports


# -----------------------------------------------------------------------------
# Device tables
# -----------------------------------------------------------------------------
# One table a block, in the order and with the sizes of its circuit. A row is
# (name, kind, nets, sizes): nmos and pmos take w, l (um) and fingers, cmim
# its side, rppd w and l, and a block or cell takes its ports. A size given
# as a name is the block's parameter. The MDAC's Cs and Cf are the array.

BLOCKS = {
    "stage": ("VDDA VSSA INP INN OUTP OUTN VREFP VREFN VCM TAPH TAPL PHS PHSB PHSE PHSEB PHA PHAB"
              " PD PDB PRESET PRESETB IBIAS DH DL", {}, [
        ("Xmdac",  "mdac",       "VDDA VSSA INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCMI PHS PHSB PHSE PHA PHAB DH DL"),
        ("Xamp",   "opamp",      "VDDA VSSA SUMN SUMP OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB VCMI VCN VCP VBP"),
        ("Xbias",  "bias",       "VDDA VSSA IBIAS PD PDB VCMI VCN VCP VBP"),
        ("Xcmph",  "comparator", "VDDA VSSA INP INN TAPH TAPL PHSEB PD DH"),
        ("Xcmpl",  "comparator", "VDDA VSSA INP INN TAPL TAPH PHSEB PD DL"),
    ]),

    "mdac": ("VDDA VSSA INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCMI PHS PHSB PHSE PHA PHAB DH DL", {}, [
        ("XARRAY", "array",      "SUMP SUMN BSP BFP BSN BFN VSSA"),
        ("XBIP",   "bootswitch", "VDDA VSSA INP BSP BFP PHS PHSB",       {"wsw": 6.0, "wcb": 11.0}),
        ("XBIN",   "bootswitch", "VDDA VSSA INN BSN BFN PHS PHSB",       {"wsw": 6.0, "wcb": 11.0}),
        ("XTPP",   "nmos", "SUMP PHSE VCMI VSSA",    2.0,  0.13, 2),
        ("XTPN",   "nmos", "SUMN PHSE VCMI VSSA",    2.0,  0.13, 2),
        ("XSON",   "nmos", "OUTP PHS OUTN VSSA",     1.0,  0.5,  1),
        ("XSOP",   "pmos", "OUTP PHSB OUTN VDDA",    1.0,  0.5,  1),
        ("XBFP",   "bootswitch", "VDDA VSSA OUTP BFP BFP PHA PHAB",      {"wsw": 1.5, "wcb": 13.0}),
        ("XBFN",   "bootswitch", "VDDA VSSA OUTN BFN BFN PHA PHAB",      {"wsw": 1.5, "wcb": 13.0}),
        ("XIDHN",  "nmos", "DHB DH VSSA VSSA",       0.74, 0.13, 1),
        ("XIDHP",  "pmos", "DHB DH VDDA VDDA",       1.12, 0.25, 1),
        ("XIDLN",  "nmos", "DLB DL VSSA VSSA",       0.74, 0.13, 1),
        ("XIDLP",  "pmos", "DLB DL VDDA VDDA",       1.12, 0.25, 1),
        ("XEQ1N",  "nmos", "EQ DL DH VSSA",          0.5,  0.13, 1),
        ("XEQ1P",  "pmos", "EQ DLB DH VDDA",         0.5,  0.13, 1),
        ("XEQ2N",  "nmos", "EQ DLB DHB VSSA",        0.5,  0.13, 1),
        ("XEQ2P",  "pmos", "EQ DL DHB VDDA",         0.5,  0.13, 1),
        ("XINEN",  "nmos", "NE EQ VSSA VSSA",        0.74, 0.13, 1),
        ("XINEP",  "pmos", "NE EQ VDDA VDDA",        1.12, 0.25, 1),
        ("XNO",    "nand3_1", "OB PHA EQ ZOFF VDDA VSSA"),
        ("XION",   "nmos", "O OB VSSA VSSA",         0.74, 0.13, 1),
        ("XIOP",   "pmos", "O OB VDDA VDDA",         1.12, 0.25, 1),
        ("XIOO",   "inv_1",   "OOFF O VDDA VSSA"),
        ("XNZ",    "nand3_1", "ZB PHA NE OOFF VDDA VSSA"),
        ("XIZN",   "nmos", "Z ZB VSSA VSSA",         0.74, 0.13, 1),
        ("XIZP",   "pmos", "Z ZB VDDA VDDA",         1.12, 0.25, 1),
        ("XIZO",   "inv_1",   "ZOFF Z VDDA VSSA"),
        ("XGPP",   "nand2_1", "GPP O DH VDDA VSSA"),
        ("XGPN",   "nor2_1",  "GPN OB DH VDDA VSSA"),
        ("XGNP",   "nand2_1", "GNP O DHB VDDA VSSA"),
        ("XGNN",   "nor2_1",  "GNN OB DHB VDDA VSSA"),
        ("XSPP",   "pmos", "BSP GPP VREFP VDDA",     8.0,  0.13, 2),
        ("XSPN",   "nmos", "BSP GPN VREFN VSSA",     6.0,  0.13, 2),
        ("XSNP",   "pmos", "BSN GNP VREFP VDDA",     8.0,  0.13, 2),
        ("XSNN",   "nmos", "BSN GNN VREFN VSSA",     6.0,  0.13, 2),
        ("XSZ",    "nmos", "BSP ZG BSN VSSA",        3.0,  0.13, 2),
        ("XZCB",   "cmim", "ZT ZBB",                 9.0),
        ("XZMCB",  "nmos", "ZBB ZB VSSA VSSA",       1.0,  0.13, 1),
        ("XZMCT",  "pmos", "VDDA ZG ZT ZT",          2.0,  0.13, 1),
        ("XZMTG",  "pmos", "ZG ZX ZT ZT",            2.0,  0.25, 1),
        ("XZMBI",  "nmos", "ZBB ZG VREFP VSSA",      1.0,  0.13, 1),
        ("XZMBS",  "nmos", "ZBB Z VREFP VSSA",       0.3,  0.5,  1),
        ("XZMX1",  "nmos", "ZX Z ZXS VSSA",          1.0,  0.13, 1),
        ("XZMX1S", "nmos", "ZXS Z ZBB VSSA",         1.0,  0.13, 1),
        ("XZMX2",  "pmos", "ZX Z VDDA VDDA",         0.3,  0.13, 1),
        ("XZMDC",  "nmos", "ZG VDDA ZD VSSA",        1.0,  0.13, 1),
        ("XZMDN",  "nmos", "ZD ZB VSSA VSSA",        1.0,  0.13, 1),
    ]),

    "bootswitch": ("VDDA VSSA IN OUTA OUTB ON ONB", {"wsw": 6.0, "wcb": 11.0}, [
        ("XSA",    "nmos", "OUTA G IN VSSA",         "wsw", 0.13, 2),
        ("XSB",    "nmos", "OUTB G IN VSSA",         "wsw", 0.13, 2),
        ("XCB",    "cmim", "BT BB",                  "wcb"),
        ("XMCB",   "nmos", "BB ONB VSSA VSSA",       1.0,  0.13, 1),
        ("XMCT",   "pmos", "VDDA G BT BT",           3.0,  0.13, 1),
        ("XMTG",   "pmos", "G X BT BT",              3.0,  0.25, 1),
        ("XMBI",   "nmos", "BB G IN VSSA",           2.0,  0.13, 1),
        ("XMBS",   "nmos", "BB ON IN VSSA",          0.3,  0.5,  1),
        ("XMX1",   "nmos", "X ON XS VSSA",           2.0,  0.13, 1),
        ("XMX1S",  "nmos", "XS ON BB VSSA",          2.0,  0.13, 1),
        ("XMX2",   "pmos", "X ON VDDA VDDA",         0.3,  0.13, 1),
        ("XMDC",   "nmos", "G VDDA D VSSA",          1.0,  0.13, 1),
        ("XMDN",   "nmos", "D ONB VSSA VSSA",        0.5,  0.13, 1),
    ]),

    "opamp": ("VDDA VSSA INP INN OUTP OUTN VCM PHS PHSB PHA PHAB PRESET PRESETB PDB VCMI VCN VCP VBP", {}, [
        ("XCORE",  "opamp_core", "VDDA VSSA INP INN OUTP OUTN LG PRESET PDB VCMI VCN VCP VBP"),
        ("XCMFB",  "opamp_cmfb", "VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB"),
    ]),

    # The input pair is drawn finger by finger in the order of PAIR_ORDER.
    "opamp_core": ("VDDA VSSA INP INN DP DN LG PRESET PDB VCMI VCN VCP VBP", {}, [
        ("XM1",    "nmos", "SN INP TAIL VSSA",       24.5, 0.4,  7),
        ("XM2",    "nmos", "SP INN TAIL VSSA",       24.5, 0.4,  7),
        ("XSW",    "nmos", "TAIL PDB VSSA VSSA",     14.0, 0.13, 4),
        ("XC1",    "nmos", "DN GN1 SN VSSA",         10.5, 0.5,  7),
        ("XC2",    "nmos", "DP GN2 SP VSSA",         10.5, 0.5,  7),
        ("XC3",    "pmos", "DN GP1 LN VDDA",         84.0, 0.5,  21),
        ("XC4",    "pmos", "DP GP2 LP VDDA",         84.0, 0.5,  21),
        ("XL1",    "pmos", "LN LG VDDA VDDA",        56.0, 0.6,  14),
        ("XL2",    "pmos", "LP LG VDDA VDDA",        56.0, 0.6,  14),
        ("XLU",    "pmos", "LG PDB VDDA VDDA",       0.5,  0.13, 1),
        ("XRN1",   "nmos", "VDDA VCN RN VSSA",       0.63, 1.0,  1),
        ("XRN0",   "nmos", "RN VCMI TAIL VSSA",      0.88, 0.4,  1),
        ("XRP1",   "pmos", "RP VBP VDDA VDDA",       2.0,  0.6,  1),
        ("XRP2",   "pmos", "VSSA VCP RP VDDA",       1.0,  0.3,  1),
        ("XBN1",   "pmos", "GN1 SN BTN1 VDDA",       0.5,  0.3,  1),
        ("XBN2",   "pmos", "MN1 RN BTN1 VDDA",       0.5,  0.3,  1),
        ("XBN3",   "nmos", "GN1 MN1 VSSA VSSA",      2.0,  1.0,  1),
        ("XBN4",   "nmos", "MN1 MN1 VSSA VSSA",      2.0,  1.0,  1),
        ("XBN5",   "pmos", "BTN1 VBP VDDA VDDA",     4.0,  0.6,  1),
        ("XBN6",   "pmos", "GN2 SP BTN2 VDDA",       0.5,  0.3,  1),
        ("XBN7",   "pmos", "MN2 RN BTN2 VDDA",       0.5,  0.3,  1),
        ("XBN8",   "nmos", "GN2 MN2 VSSA VSSA",      2.0,  1.0,  1),
        ("XBN9",   "nmos", "MN2 MN2 VSSA VSSA",      2.0,  1.0,  1),
        ("XBN10",  "pmos", "BTN2 VBP VDDA VDDA",     4.0,  0.6,  1),
        ("XBP1",   "nmos", "GP1 LN BTP1 VSSA",       0.5,  0.13, 1),
        ("XBP2",   "nmos", "MP1 RP BTP1 VSSA",       0.5,  0.13, 1),
        ("XBP3",   "pmos", "GP1 MP1 VDDA VDDA",      2.0,  1.0,  1),
        ("XBP4",   "pmos", "MP1 MP1 VDDA VDDA",      2.0,  1.0,  1),
        ("XBP5",   "nmos", "BTP1 VCMI TAIL VSSA",    1.75, 0.4,  1),
        ("XBP6",   "nmos", "GP2 LP BTP2 VSSA",       0.5,  0.13, 1),
        ("XBP7",   "nmos", "MP2 RP BTP2 VSSA",       0.5,  0.13, 1),
        ("XBP8",   "pmos", "GP2 MP2 VDDA VDDA",      2.0,  1.0,  1),
        ("XBP9",   "pmos", "MP2 MP2 VDDA VDDA",      2.0,  1.0,  1),
        ("XBP10",  "nmos", "BTP2 VCMI TAIL VSSA",    1.75, 0.4,  1),
        ("XIP",    "nmos", "INP PRESET VCMI VSSA",   0.5,  0.13, 1),
        ("XIN",    "nmos", "INN PRESET VCMI VSSA",   0.5,  0.13, 1),
    ]),

    "opamp_cmfb": ("VDDA VSSA OUTP OUTN LG VCM VBP PHA PHAB PRESET PRESETB", {}, [
        ("XCCP",   "cmim", "OUTP LG",                4.1),
        ("XCCN",   "cmim", "OUTN LG",                4.1),
        ("XCRP",   "cmim", "RTP RBP",                4.1),
        ("XCRN",   "cmim", "RTN RBN",                4.1),
        ("XR1N",   "nmos", "RTP PHAB VCM VSSA",      0.5,  0.13, 1),
        ("XR1P",   "pmos", "RTP PHA VCM VDDA",       1.0,  0.13, 1),
        ("XR2N",   "nmos", "RBP PHAB VBP VSSA",      0.5,  0.13, 1),
        ("XR2P",   "pmos", "RBP PHA VBP VDDA",       1.0,  0.13, 1),
        ("XR3N",   "nmos", "RTN PHAB VCM VSSA",      0.5,  0.13, 1),
        ("XR3P",   "pmos", "RTN PHA VCM VDDA",       1.0,  0.13, 1),
        ("XR4N",   "nmos", "RBN PHAB VBP VSSA",      0.5,  0.13, 1),
        ("XR4P",   "pmos", "RBN PHA VBP VDDA",       1.0,  0.13, 1),
        ("XS1N",   "nmos", "RTP PHA OUTP VSSA",      0.5,  0.13, 1),
        ("XS1P",   "pmos", "RTP PHAB OUTP VDDA",     1.0,  0.13, 1),
        ("XS2N",   "nmos", "RBP PHA LG VSSA",        0.5,  0.13, 1),
        ("XS2P",   "pmos", "RBP PHAB LG VDDA",       1.0,  0.13, 1),
        ("XS3N",   "nmos", "RTN PHA OUTN VSSA",      0.5,  0.13, 1),
        ("XS3P",   "pmos", "RTN PHAB OUTN VDDA",     1.0,  0.13, 1),
        ("XS4N",   "nmos", "RBN PHA LG VSSA",        0.5,  0.13, 1),
        ("XS4P",   "pmos", "RBN PHAB LG VDDA",       1.0,  0.13, 1),
        ("XP1N",   "nmos", "OUTP PRESET VCM VSSA",   2.0,  0.13, 1),
        ("XP1P",   "pmos", "OUTP PRESETB VCM VDDA",  4.0,  0.13, 1),
        ("XP2N",   "nmos", "OUTN PRESET VCM VSSA",   2.0,  0.13, 1),
        ("XP2P",   "pmos", "OUTN PRESETB VCM VDDA",  4.0,  0.13, 1),
        ("XP3N",   "nmos", "LG PRESET VBP VSSA",     1.0,  0.13, 1),
        ("XP3P",   "pmos", "LG PRESETB VBP VDDA",    2.0,  0.13, 1),
    ]),

    "bias": ("VDDA VSSA IIN PD PDB VCMI VCN VCP VBP", {}, [
        ("XPA1",   "pmos", "SA VBP VDDA VDDA",       16.0, 0.6,  4),
        ("XPA2",   "pmos", "VBP VCP SA VDDA",        8.0,  0.3,  2),
        ("XRA",    "rppd", "VBP VCP",                0.5,  41.0),
        ("XRB",    "rppd", "VCP IIN",                1.0,  1.0),
        ("XPB1",   "pmos", "SB VBP VDDA VDDA",       16.0, 0.6,  4),
        ("XPB2",   "pmos", "VCMI VCP SB VDDA",       8.0,  0.3,  2),
        ("XNB2",   "nmos", "VCMI VCN DB VSSA",       5.0,  1.0,  2),
        ("XNB1",   "nmos", "DB VCMI TB VSSA",        7.0,  0.4,  2),
        ("XNB0",   "nmos", "TB PDB VSSA VSSA",       4.0,  0.13, 2),
        ("XCDM",   "cmim", "VCMI VSSA",              16.3),
        ("XCKM",   "cmim", "VCMI PDB",               7.3),
        ("XPC1",   "pmos", "SC VBP VDDA VDDA",       16.0, 0.6,  4),
        ("XPC2",   "pmos", "VCN VCP SC VDDA",        8.0,  0.3,  2),
        ("XNC1",   "nmos", "VCN VCN RC VSSA",        5.0,  1.0,  2),
        ("XRC",    "rppd", "RC TC",                  0.5,  36.0),
        ("XNC0",   "nmos", "TC PDB VSSA VSSA",       2.0,  0.13, 1),
        ("XKBP",   "cmim", "VBP PD",                 11.3),
        ("XKCP",   "cmim", "VCP PD",                 7.3),
        ("XKCN",   "cmim", "VCN PDB",                9.3),
        ("XSBP",   "pmos", "VBP PDB VDDA VDDA",      2.0,  0.13, 1),
        ("XSCN",   "nmos", "VCN PD VSSA VSSA",       1.0,  0.13, 1),
        ("XSCM",   "nmos", "VCMI PD VSSA VSSA",      1.0,  0.13, 1),
    ]),

    # Both pairs are drawn finger by finger in the order of PAIR_ORDER.
    "comparator": ("VDDA VSSA INP INN REFP REFN CLK PD OUT", {}, [
        ("Xtail_in",  "nmos", "sin CLK VSSA VSSA",   2.0,  0.13, 2),
        ("Xtail_ref", "nmos", "sref CLK VSSA VSSA",  2.0,  0.13, 2),
        ("Xin_p",     "nmos", "dl INP sin VSSA",     6.0,  0.3,  4),
        ("Xin_n",     "nmos", "dr INN sin VSSA",     6.0,  0.3,  4),
        ("Xref_n",    "nmos", "dl REFN sref VSSA",   6.0,  0.3,  4),
        ("Xref_p",    "nmos", "dr REFP sref VSSA",   6.0,  0.3,  4),
        ("Xlat_nl",   "nmos", "ol or dl VSSA",       2.0,  0.13, 1),
        ("Xlat_nr",   "nmos", "or ol dr VSSA",       2.0,  0.13, 1),
        ("Xlat_pl",   "pmos", "ol or VDDA VDDA",     2.0,  0.25, 1),
        ("Xlat_pr",   "pmos", "or ol VDDA VDDA",     2.0,  0.25, 1),
        ("Xrst_ol",   "pmos", "ol CLK VDDA VDDA",    0.5,  0.25, 1),
        ("Xrst_or",   "pmos", "or CLK VDDA VDDA",    0.5,  0.25, 1),
        ("Xrst_dl",   "pmos", "dl CLK VDDA VDDA",    0.5,  0.25, 1),
        ("Xrst_dr",   "pmos", "dr CLK VDDA VDDA",    0.5,  0.25, 1),
        ("Xbuf_ln",   "nmos", "sl ol VSSA VSSA",     0.74, 0.13, 1),
        ("Xbuf_lp",   "pmos", "sl ol VDDA VDDA",     0.6,  0.25, 1),
        ("Xbuf_rn",   "nmos", "sr or VSSA VSSA",     0.74, 0.13, 1),
        ("Xbuf_rp",   "pmos", "sr or VDDA VDDA",     0.6,  0.25, 1),
        ("Xsr_q",     "nor3_1", "OUT PD OUTB sr VDDA VSSA"),
        ("Xsr_qb",    "nor2_1", "OUTB sl OUT VDDA VSSA"),
    ]),

    # Standard cells of the kit, drawn from their transistor netlists
    "inv_1": ("Y A VDD VSS", {}, [
        ("XN0", "nmos", "Y A VSS VSS",     0.74, 0.13, 1),
        ("XP0", "pmos", "Y A VDD VDD",     1.12, 0.13, 1),
    ]),
    "nand2_1": ("Y A B VDD VSS", {}, [
        ("XP1", "pmos", "Y B VDD VDD",     1.12, 0.13, 1),
        ("XP0", "pmos", "Y A VDD VDD",     1.12, 0.13, 1),
        ("XN1", "nmos", "net1 B VSS VSS",  0.74, 0.13, 1),
        ("XN0", "nmos", "Y A net1 VSS",    0.74, 0.13, 1),
    ]),
    "nand3_1": ("Y A B C VDD VSS", {}, [
        ("XP0", "pmos", "Y A VDD VDD",     1.12, 0.13, 1),
        ("XP1", "pmos", "Y B VDD VDD",     1.12, 0.13, 1),
        ("XP2", "pmos", "Y C VDD VDD",     1.12, 0.13, 1),
        ("XN1", "nmos", "net2 B net3 VSS", 0.74, 0.13, 1),
        ("XN2", "nmos", "net3 C VSS VSS",  0.74, 0.13, 1),
        ("XN0", "nmos", "Y A net2 VSS",    0.74, 0.13, 1),
    ]),
    "nor2_1": ("Y A B VDD VSS", {}, [
        ("XN0", "nmos", "Y A VSS VSS",     0.74, 0.13, 1),
        ("XN1", "nmos", "Y B VSS VSS",     0.74, 0.13, 1),
        ("XP0", "pmos", "net1 A VDD VDD",  1.12, 0.13, 1),
        ("XP1", "pmos", "Y B net1 VDD",    1.12, 0.13, 1),
    ]),
    "nor3_1": ("Y A B C VDD VSS", {}, [
        ("XP2", "pmos", "Y C net2 VDD",    1.12, 0.13, 1),
        ("XP1", "pmos", "net2 B net3 VDD", 1.12, 0.13, 1),
        ("XP0", "pmos", "net3 A VDD VDD",  1.12, 0.13, 1),
        ("XN0", "nmos", "Y A VSS VSS",     0.77, 0.13, 1),
        ("XN1", "nmos", "Y B VSS VSS",     0.77, 0.13, 1),
        ("XN2", "nmos", "Y C VSS VSS",     0.77, 0.13, 1),
    ]),
}

# Matched pairs, drawn one finger a unit in this order (A is the first)
PAIR_ORDER = {
    ("opamp_core", "XM1", "XM2"):     "ABBAABBAABBAAB",   # centroids 1/7 finger pitch apart
    ("comparator", "Xin_p", "Xin_n"): "ABBAABBA",
    ("comparator", "Xref_n", "Xref_p"): "ABBAABBA",
}


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------

class Device:
    def __init__(self, path, kind, nets, sizes):
        self.path, self.kind, self.nets, self.sizes = path, kind, nets, sizes


def flatten(block, prefix, nets, given):
    ports, defaults, rows = BLOCKS[block]
    scope = dict(defaults)
    scope.update(given)
    mapping = dict(zip(ports.split(), nets))

    def net(name):
        return mapping.get(name, prefix + name)

    devices = []
    for entry in rows:
        name, kind, wiring = entry[:3]
        local = [net(n) for n in wiring.split()]
        if kind in BLOCKS:
            devices += flatten(kind, prefix + name + "/", local, entry[3] if len(entry) > 3 else {})
        else:
            sizes = [scope[s] if isinstance(s, str) else s for s in entry[3:]]
            devices.append(Device(prefix + name, kind, local, sizes))
    for (owner, first, second), order in PAIR_ORDER.items():
        if owner != block:
            continue
        pair = {d.path[len(prefix):]: d for d in devices if d.path in (prefix + first, prefix + second)}
        a, b = pair[first], pair[second]
        fingers = []
        for index, letter in enumerate(order):
            device = a if letter == "A" else b
            w, l, ng = device.sizes
            fingers.append(Device(f"{device.path}.{index}", device.kind, device.nets, [w / ng, l, 1]))
        at = devices.index(a)
        devices = [d for d in devices if d is not a and d is not b]
        devices[at:at] = fingers
    return devices


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rows stack up from the array, each with its channel above it. A net in
# several rows rises from one channel to the next on a Metal4 riser, placed
# over one of its own drops where it can be, so that tracks stay short. The
# first row holds every device on SUMP and SUMN (top-plate switches, op-amp
# input pair and preset switches), so that the summing nodes rise from the
# array straight into its channel. Their tracks have a VSSA shield either
# side, because a few fF from a clock to a summing node would move the residue
# by millivolts.
#
# No other riser comes within SUMMING_SPACE of a summing-node drop. With the
# plain riser spacing, the Cf bottom-plate riser ran 0.8 um beside the SUMN
# drop, put 0.8 fF more on Cf than on Cs and cost 0.25 % of gain.
#
# Each comparator starts a row of its own, so that both input pairs sit
# whole in one row, and the halves of every pair in PAIRS take neighbouring
# tracks between shields. Routed by first use, the comparators' P and N
# nodes saw up to 6 fF of unequal coupling and more than 50 mV of offset.

PLACEMENT = [                                   # first match wins
    ("array",           ["Xmdac/XARRAY"]),
    ("summing",         ["Xmdac/XTP?", "Xamp/XCORE/XIP", "Xamp/XCORE/XIN", "Xamp/XCORE/XM?.*"]),
    ("op-amp",          ["Xamp/XCORE/*"]),
    ("cmfb",            ["Xamp/XCMFB/*", "Xmdac/XSO?"]),
    ("flip p",          ["Xmdac/XBFP/*"]),
    ("flip n",          ["Xmdac/XBFN/*"]),
    ("input",           ["Xmdac/XBIP/*", "Xmdac/XBIN/*"]),
    ("dac",             ["Xmdac/*"]),
    ("comparator high", ["Xcmph/*"]),
    ("comparator low",  ["Xcmpl/*"]),
    ("bias",            ["Xbias/*"]),
]
# Each flip switch has a row of its own, its bootstrap capacitor in the row
# above. Its boosted gate G starts each amplification at 0 V, so wiring on G
# costs gate drive. The devices on G sit together, after the top-plate
# devices, so that the G track is short and the top plate rises straight to
# the capacitor.
ORDER = {group: ["XMCT", "XMTG", "XSA", "XSB", "XMBI", "XMDC", "XMDN", "XMX2", "XMX1", "XMX1S", "XMBS",
                 "XMCB", "XCB"] for group in ("flip p", "flip n")}

SHIELD        = "VSSA"
SUMMING       = {"SUMP", "SUMN"}
PAIRS         = [("INP", "INN"), ("TAPH", "TAPL")] + [
    (f"{comparator}/{left}", f"{comparator}/{right}")
    for comparator in ("Xcmph", "Xcmpl")
    for left, right in (("dl", "dr"), ("ol", "or"), ("sl", "sr"))]
ROW_LENGTH    = 130.0
ROW_SPACE     = 2.0
RISER_SPACE   = 0.55       # Metal4 centre to centre, with via pads
SUMMING_SPACE = 3.0


def unit_width(device):
    if device.kind in ("nmos", "pmos"):
        w, l, ng = device.sizes
        return ng * (l + 0.38) + 0.3 + 3.9
    if device.kind == "cmim":
        return device.sizes[0] + 4.3
    return device.sizes[1] + 2.3


def plan_rows(devices):
    """Rows of every placement group, MOS first, then capacitors and resistors."""
    groups = {name: [] for name, _ in PLACEMENT}
    for device in devices:
        name = next((name for name, patterns in PLACEMENT
                     if any(fnmatch.fnmatchcase(device.path, p) for p in patterns)), None)
        if name is None:
            raise SystemExit(f"stage.py: {device.path} has no placement")
        groups[name].append(device)
    rows = []
    for name, _ in PLACEMENT:
        members = groups[name]
        if name in ORDER:
            members.sort(key=lambda device: ORDER[name].index(device.path.rsplit("/", 1)[1]))
        if name == "array":
            rows.append(members)
            continue
        for batch in ([d for d in members if d.kind in ("nmos", "pmos")],
                      [d for d in members if d.kind in ("cmim", "rppd")]):
            length = ROW_LENGTH
            for device in batch:
                width = unit_width(device) + 0.8
                if length + width > ROW_LENGTH:
                    rows.append([])
                    length = 0.0
                rows[-1].append(device)
                length += width
    return rows


def draw_row(canvas, pcells, plan, y, array_cell, array_ports):
    row = Row(canvas, pcells, 0.0, y)
    for device in plan:
        if device.kind in ("nmos", "pmos"):
            w, l, ng = device.sizes
            drain, gate, source, bulk = device.nets
            row.mos(device.kind[0], w, l, ng, drain, gate, source, bulk)
        elif device.kind == "cmim":
            row.add(cap(canvas, pcells, row.cursor + 2.7, y, device.sizes[0], *device.nets))
        elif device.kind == "rppd":
            width, length = device.sizes
            row.add(rppd(canvas, pcells, row.cursor + 0.75, y, width, length, *device.nets))
        else:
            (left, bottom), (right, top) = array_cell.bounding_box()
            dx, dy = -left, y - bottom
            canvas.cell.add(gdstk.Reference(array_cell, (dx, dy)))
            mapping = dict(zip(BLOCKS["mdac"][2][0][2].split(), device.nets))
            drops = [Drop(mapping[net], px + dx, py + dy, metal=4) for net, (px, py) in array_ports.items()]
            row.add(Unit(drops, 0.0, right + dx, y, top + dy))
    return row


def place_risers(rows, tracks, taken):
    """One Metal4 riser between each pair of rows that share a net. Returns
    the risers as (net, x, lower y, upper y) and each row's extra track ends."""
    def free(x, y0, y1):
        return all(abs(x - ox) >= space or y1 + 0.5 < oy0 or y0 - 0.5 > oy1 for ox, oy0, oy1, space in taken)

    present = {}
    for index, row_tracks in enumerate(tracks):
        for net in row_tracks:
            present.setdefault(net, []).append(index)
    risers, reach = [], [dict() for _ in rows]
    for net in sorted(present):
        for lower, upper in zip(present[net], present[net][1:]):
            y0, y1 = tracks[lower][net][0], tracks[upper][net][0]
            own = sorted({d.x for i in (upper, lower) for d in rows[i].drops() if d.net == net})
            middle = (own[0] + own[-1]) / 2 if own else (rows[upper].left + rows[upper].right) / 2
            scan = [snap(middle + sign * step * 0.25) for step in range(0, 2000) for sign in (1, -1)]
            x = next(x for x in sorted(own, key=lambda v: abs(v - middle)) + scan
                     if x > 0.5 and free(x, y0, y1))
            taken.append((x, y0, y1, RISER_SPACE))
            risers.append((net, x, y0, y1))
            reach[lower].setdefault(net, []).append(x)
            reach[upper].setdefault(net, []).append(x)
    return risers, reach


def draw_stage(pcells, array_cell, array_ports):
    canvas = Canvas("stage")
    ports = BLOCKS["stage"][0].split()
    devices = flatten("stage", "", ports, {})

    # kit PCells in one batch
    wanted = []
    for device in devices:
        if device.kind in ("nmos", "pmos"):
            w, l, ng = device.sizes
            wanted.append((device.kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": f"{ng}"}))
        elif device.kind == "cmim":
            wanted.append(("cmim", {"w": f"{device.sizes[0]:g}u", "l": f"{device.sizes[0]:g}u"}))
        elif device.kind == "rppd":
            wanted.append(("rppd", {"w": f"{device.sizes[0]:g}u", "l": f"{device.sizes[1]:g}u", "b": "0"}))
    pcells.make(wanted)

    # rows; the summing nodes leave the array upward into the first row
    rows, y = [], 0.0
    for plan in plan_rows(devices):
        rows.append(draw_row(canvas, pcells, plan, y, array_cell, array_ports))
        if len(rows) == 2:
            array_unit = rows[0].units[0]
            rows[1].through = [d for d in array_unit.drops if d.net in SUMMING]
            array_unit.drops = [d for d in array_unit.drops if d.net not in SUMMING]
        y = rows[-1].top + rows[-1].channel_height(SHIELD, SUMMING, PAIRS) + ROW_SPACE + 0.8
    tracks = [row.tracks(SHIELD, SUMMING, PAIRS) for row in rows]

    # Metal4 already drawn: array risers, capacitor via stacks, shield joints
    taken = []
    for index, row in enumerate(rows):
        for drop in row.drops():
            if drop.metal == 4:
                space = SUMMING_SPACE if drop.net in SUMMING else RISER_SPACE
                taken.append((drop.x, drop.y, tracks[index][drop.net][0], space))
        taken += [(x, y - 0.3, y + 0.3, RISER_SPACE) for unit in row.units for x, y in unit.pads]
        shields = tracks[index].get(SHIELD, [])
        if len(shields) > 1:
            taken.append((row.left, shields[0], shields[-1], RISER_SPACE))

    # risers and channels
    risers, reach = place_risers(rows, tracks, taken)
    for row, extra in zip(rows, reach):
        row.channel(SHIELD, SUMMING, extra, PAIRS)
    for net, x, y0, y1 in risers:
        canvas.wire(M4, x, y0, x, y1)
        canvas.via(3, x, y0)
        canvas.via(3, x, y1)

    # ports on their first track
    for net in ports:
        index = next((i for i, t in enumerate(tracks) if net in t), None)
        if index is None:
            raise SystemExit(f"stage.py: port {net} has no connection")
        x = min(d.x for d in rows[index].drops() if d.net == net) if net != SHIELD else rows[index].left
        canvas.label(M3, net, x, tracks[index][net][0])
    first_tap = next(d for row in rows[1:] for unit in row.units for d in unit.drops if d.net == SHIELD)
    canvas.substrate_label(SHIELD, first_tap.x, first_tap.y)
    return canvas


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(out, exist_ok=True)
    pcells = PCells(os.path.join(out, "pcells"))
    pcells.make([("cmim", {"w": f"{UNIT_SIDE:g}u", "l": f"{UNIT_SIDE:g}u"})])

    array, ports = draw_array(pcells)
    array_alone = array.cell.copy("mdac_array")
    for net, (x, y) in ports.items():
        label = Canvas("labels")
        label.label(M4, net, x, y)
        for item in label.cell.polygons + label.cell.labels:
            array_alone.add(item)
    library = gdstk.Library()
    library.add(array_alone)
    library.write_gds(os.path.join(out, "mdac_array.gds"))

    stage = draw_stage(pcells, array.cell, ports)
    library = gdstk.Library()
    library.add(stage.cell, *stage.cell.dependencies(True))
    library.write_gds(os.path.join(out, "stage.gds"))


if __name__ == "__main__":
    main()
