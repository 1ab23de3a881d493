"""xschem sheets drawn from connection lists"""

import os
import pathlib
import re
import shutil
from typing import NamedTuple

from cerise_shift import codegen
from cerise_shift.channel import INPUTS, PERIOD, SELECTS, VCM, WARM_UP, Word, codes_schedule, complement, order_schedule

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_SYMBOLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
GENERATED = "Drawn by python3 -m cerise_shift.schematic from cerise_shift/schematic.py; edit that file, not this one."

# grid of the sheet
COLUMN = 260
ROW = 120


def xschem_library():
    """xschem's own symbol library, found beside the program"""
    program = shutil.which("xschem")
    if program is None:
        raise RuntimeError("xschem is not on the path")
    return pathlib.Path(program).resolve().parents[1] / "share/xschem/xschem_library"


def symbol_pins(symbol):
    """Pin names and positions of a symbol, in the order that the netlist uses"""
    if symbol.startswith("xschem/"):
        path = ROOT / symbol
    elif symbol.startswith("devices/"):
        path = xschem_library() / symbol
    else:
        path = KIT_SYMBOLS / symbol
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            left, top, right, bottom = map(float, match.groups()[:4])
            pins.append((match.group(5), (left + right) / 2, (top + bottom) / 2))
    if not pins:
        raise ValueError(f"{symbol} has no pins")
    return pins


def number(value):
    return f"{value:g}"


class Sheet:
    """One schematic: instances joined by net labels at their pins"""

    def __init__(self, title, note=""):
        self.lines = list(HEADER)
        self.lines.append(f"T {{{title}}} -400 -500 0 0 0.5 0.5 {{}}")
        self.lines.append(f"T {{{GENERATED}}} -400 -460 0 0 0.25 0.25 {{}}")
        if note:
            self.lines.append(f"T {{{note}}} -400 -430 0 0 0.3 0.3 {{}}")
        self.labels = 0
        self.ports = 0
        self.slot = 0

    def label(self, x, y, net):
        self.labels += 1
        flip = "0 1" if x >= 0 else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {number(x)} {number(y)} {flip} {{name=l{self.labels} lab={net}}}")

    def place(self, symbol, name, nets, properties=""):
        """Place a symbol in the next free slot of the grid and label each of its pins"""
        x = (self.slot % 8) * COLUMN
        y = (self.slot // 8) * ROW * 2
        self.slot += 1
        pins = symbol_pins(symbol)
        missing = [pin for pin, _, _ in pins if pin not in nets]
        extra = [pin for pin in nets if pin not in [pin for pin, _, _ in pins]]
        if missing or extra:
            raise ValueError(f"{name}: pins {missing} unconnected, {extra} not on {symbol}")
        text = f"name={name}" + (f" {properties}" if properties else "")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")
        for pin, pin_x, pin_y in pins:
            self.label(x + pin_x, y + pin_y, nets[pin])

    def mos(self, kind, name, drain, gate, source, w_um, l_um, fingers=1, body=None):
        """An sg13_hv device with its body on the rail of its kind"""
        body = body or ("VSS" if kind == "nmos" else "VDDH")
        properties = (f"l={number(l_um)}u w={number(w_um)}u ng={fingers} m=1 model=sg13_hv_{kind} spiceprefix=X")
        self.place(f"sg13g2_pr/sg13_hv_{kind}.sym", name, {"D": drain, "G": gate, "S": source, "B": body}, properties)

    def inverter(self, name, output, input_, w_n_um, w_p_um, l_n_um=0.45, l_p_um=0.40):
        self.mos("nmos", f"{name}N", output, input_, "VSS", w_n_um, l_n_um, _fingers(w_n_um))
        self.mos("pmos", f"{name}P", output, input_, "VDDH", w_p_um, l_p_um, _fingers(w_p_um))

    def port(self, net, direction):
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        self.lines.append(f"C {{devices/{symbol}.sym}} -600 {self.ports * 20} 0 0 {{name=p{self.ports + 1} lab={net}}}")
        self.ports += 1

    def code(self, name, value, y=-380):
        self.lines.append(f'C {{devices/code_shown.sym}} -400 {y} 0 0 {{name={name} only_toplevel=true\nvalue="{value}"}}')

    def write(self, path):
        pathlib.Path(path).write_text("\n".join(self.lines) + "\n")


def _fingers(w_um):
    """Fingers of about 4 um at most, so that a wide device stays compact"""
    return max(1, -(-int(round(w_um * 1000)) // 4000))


def symbol(path, pins_left, pins_right, pins_top=(), pins_bottom=(), order=None):
    """A box symbol with pins on its sides, in the netlist order given (by default left, right, top, bottom)"""
    height = 20 * max(len(pins_left), len(pins_right), 2) + 20
    width = max(120, 20 * max(len(pins_top), len(pins_bottom)) + 40)
    half_w, half_h = width // 2, height // 2
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 -{half_w} -{half_h} {half_w} -{half_h} {{}}", f"L 4 {half_w} -{half_h} {half_w} {half_h} {{}}",
             f"L 4 {half_w} {half_h} -{half_w} {half_h} {{}}", f"L 4 -{half_w} {half_h} -{half_w} -{half_h} {{}}"]
    boxes, texts = [], []

    def add(name, direction, x, y, tx, ty, flip):
        boxes.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}")
        texts.append(f"T {{{name}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}")

    for k, (name, direction) in enumerate(pins_left):
        y = -half_h + 20 + 20 * k
        lines.append(f"L 4 -{half_w + 20} {y} -{half_w} {y} {{}}")
        add(name, direction, -half_w - 20, y, -half_w + 5, y - 6, 0)
    for k, (name, direction) in enumerate(pins_right):
        y = -half_h + 20 + 20 * k
        lines.append(f"L 4 {half_w} {y} {half_w + 20} {y} {{}}")
        add(name, direction, half_w + 20, y, half_w - 5, y - 6, 1)
    for k, (name, direction) in enumerate(pins_top):
        x = -half_w + 20 + 20 * k
        lines.append(f"L 4 {x} -{half_h + 20} {x} -{half_h} {{}}")
        add(name, direction, x, -half_h - 20, x + 2, -half_h + 4, 0)
    for k, (name, direction) in enumerate(pins_bottom):
        x = -half_w + 20 + 20 * k
        lines.append(f"L 4 {x} {half_h} {x} {half_h + 20} {{}}")
        add(name, direction, x, half_h + 20, x + 2, half_h - 16, 0)

    # order the pin boxes as the caller listed them, which sets the netlist order
    order = order or [name for name, _ in (*pins_left, *pins_right, *pins_top, *pins_bottom)]
    boxes.sort(key=lambda line: order.index(re.search(r"name=(\w+)", line).group(1)))
    texts += ["T {@symname} -40 -10 0 0 0.25 0.25 {}", f"T {{@name}} {half_w + 2} -{half_h + 15} 0 0 0.2 0.2 {{}}"]
    pathlib.Path(path).write_text("\n".join(lines + boxes + texts) + "\n")


# select drivers: SELB = nand(P1BD, X, Y) drives the PMOS gates, SEL = nor(P1BDB, XB, YB) the NMOS gates
SELECT_PORTS = [("P1BD", "in"), ("P1BDB", "in"), ("X", "in"), ("Y", "in"), ("XB", "in"), ("YB", "in"),
                ("SEL", "out"), ("SELB", "out"), ("VDDH", "inout"), ("VSS", "inout")]

# widths in um: NAND NMOS and PMOS, NOR NMOS and PMOS, for the 16 and 8 groups (l) and the others (s)
SELECT_SIZES = {"select_l": (4.0, 12.0, 4.0, 6.0), "select_s": (1.0, 3.0, 1.0, 2.0)}


def select_sheet(name):
    nand_n, nand_p, nor_n, nor_p = SELECT_SIZES[name]
    sheet = Sheet(f"Select driver {name}: SEL and its complement SELB, on while P1BD is high and X and Y are high")
    for port, direction in SELECT_PORTS:
        sheet.port(port, direction)

    # three-input NAND to SELB, series NMOS from the output down
    for k, (gate, below) in enumerate((("P1BD", "NA1"), ("X", "NA2"), ("Y", "VSS"))):
        above = "SELB" if k == 0 else f"NA{k}"
        sheet.mos("nmos", f"MNA{k + 1}", above, gate, below, nand_n, 0.45, _fingers(nand_n))
        sheet.mos("pmos", f"MPA{k + 1}", "SELB", gate, "VDDH", nand_p, 0.40, _fingers(nand_p))

    # three-input NOR to SEL, series PMOS from the supply down
    for k, (gate, below) in enumerate((("P1BDB", "NO1"), ("XB", "NO2"), ("YB", "SEL"))):
        above = "VDDH" if k == 0 else f"NO{k}"
        sheet.mos("pmos", f"MPO{k + 1}", below, gate, above, nor_p, 0.40, _fingers(nor_p))
        sheet.mos("nmos", f"MNO{k + 1}", "SEL", gate, "VSS", nor_n, 0.45, _fingers(nor_n))
    return sheet


# channel ports, in netlist order
CHANNEL_PORTS = ([("AP", "in"), ("AN", "in"), ("BP", "in"), ("BN", "in"), ("OP", "out"), ("ON", "out"),
                  ("CLK", "in")] + [(f"T{bit}", "in") for bit in range(5, -1, -1)]
                 + [(f"R{bit}", "in") for bit in range(5, -1, -1)]
                 + [("VCM", "inout"), ("VCMT", "inout"), ("VDDL", "inout"), ("VDDH", "inout"), ("VSS", "inout")])

# groups by code bit, with their array port and gate cell
GROUPS = {5: ("B16", 16), 4: ("B8", 8), 3: ("B4", 4), 2: ("B2", 2), 1: ("B1A", 1), 0: ("B1B", 1)}

# source of each select on the P side and the N side, and its decode: X, Y of the NAND from TQ/TQB and RQ/RQB
SOURCES = {
    "OD": ("AP", "AN", "TQB", "RQB"),
    "OC": ("AN", "AP", "TQB", "RQ"),
    "XD": ("BP", "BN", "TQ", "RQB"),
    "XC": ("BN", "BP", "TQ", "RQ"),
}
COMPLEMENT = {"TQ": "TQB", "TQB": "TQ", "RQ": "RQB", "RQB": "RQ"}

# switch widths in um
TOP_SWITCH = (20.0, 8)
HOLD_PER_UNIT = 1.0

# widths in um of the hold logic: P1B buffer, P2 delay (with its length), HOLD NAND and HOLD driver, NMOS first
HOLD_SIZES = {"buffer": (8.0, 16.0), "delay": (0.5, 1.0, 1.0), "nand": (4.0, 16.0), "driver": (24.0, 16.0)}


# P2 delay, HOLD gate and P1B buffer of the channel
HOLD_PORTS = [("P1B", "in"), ("P2", "in"), ("P1BD", "out"), ("P1BDB", "out"), ("HOLD", "out"), ("VDDH", "inout"),
              ("VSS", "inout")]


def hold_logic_sheet():
    sheet = Sheet("hold_logic: P1B buffer for the selects, and HOLD = P2 and a delayed copy of P2",
                  "HOLD rises only after the delayed copy of P2, so that every select is off before a hold switch closes.")
    for port, direction in HOLD_PORTS:
        sheet.port(port, direction)

    # buffer P1B for the 24 selects
    buffer_n, buffer_p = HOLD_SIZES["buffer"]
    sheet.inverter("MB1", "P1BDB", "P1B", buffer_n, buffer_p)
    sheet.inverter("MB2", "P1BD", "P1BDB", buffer_n, buffer_p)

    # hold gate behind two long-channel inverters
    delay_n, delay_p, delay_l = HOLD_SIZES["delay"]
    sheet.inverter("MH1", "P2B", "P2", delay_n, delay_p, delay_l, delay_l)
    sheet.inverter("MH2", "P2D", "P2B", delay_n, delay_p, delay_l, delay_l)
    nand_n, nand_p = HOLD_SIZES["nand"]
    sheet.mos("nmos", "MH3N", "HOLDB", "P2", "HN", nand_n, 0.45, _fingers(nand_n))
    sheet.mos("nmos", "MH4N", "HN", "P2D", "VSS", nand_n, 0.45, _fingers(nand_n))
    sheet.mos("pmos", "MH3P", "HOLDB", "P2", "VDDH", nand_p, 0.40, _fingers(nand_p))
    sheet.mos("pmos", "MH4P", "HOLDB", "P2D", "VDDH", nand_p, 0.40, _fingers(nand_p))
    sheet.inverter("MH5", "HOLD", "HOLDB", *HOLD_SIZES["driver"])
    return sheet


TOP_SWITCH_PORTS = [("TOP", "inout"), ("P1T", "in"), ("VCMT", "inout"), ("VSS", "inout")]


def top_switch_sheet():
    sheet = Sheet("top_switch: the top-plate switch of one side, from the top plate to VCMT while P1T is high")
    for port, direction in TOP_SWITCH_PORTS:
        sheet.port(port, direction)
    width, fingers = TOP_SWITCH
    sheet.mos("nmos", "MT", "TOP", "P1T", "VCMT", width, 0.45, fingers)
    return sheet


# group slice: the four selects, eight transmission gates and two hold switches of one group
SLICE_PORTS = ([("P1BD", "in"), ("P1BDB", "in"), ("TQ", "in"), ("TQB", "in"), ("RQ", "in"), ("RQB", "in"),
                ("AP", "in"), ("AN", "in"), ("BP", "in"), ("BN", "in"), ("HOLD", "in"), ("VCM", "inout"),
                ("PB", "inout"), ("NB", "inout")]
               + [(f"{kind}_{source}", "out") for source in ("OD", "OC", "XD", "XC") for kind in ("SEL", "SELB")]
               + [("VDDH", "inout"), ("VSS", "inout")])
SLICE_UNITS = (16, 8, 4, 2, 1)


def slice_sheet(units):
    sheet = Sheet(f"slice_{units}: the selects, transmission gates and hold switches of a {units}-unit group",
                  "Each select drives the P-side and the N-side gate of its source; SEL and SELB of each select are ports, "
                  "so that the channel can probe them.")
    for port, direction in SLICE_PORTS:
        sheet.port(port, direction)
    cell = "select_l" if units >= 8 else "select_s"
    for source, (p_input, n_input, x, y) in SOURCES.items():
        select, complement = f"SEL_{source}", f"SELB_{source}"
        sheet.place(f"xschem/{cell}.sym", f"XS{source}",
                    {"P1BD": "P1BD", "P1BDB": "P1BDB", "X": x, "Y": y, "XB": COMPLEMENT[x], "YB": COMPLEMENT[y],
                     "SEL": select, "SELB": complement, "VDDH": "VDDH", "VSS": "VSS"})
        for side, source_net in (("P", p_input), ("N", n_input)):
            sheet.place(f"xschem/tgate_{units}u.sym", f"XG{side}{source}",
                        {"A": source_net, "B": f"{side}B", "EN": select, "ENB": complement, "VDDH": "VDDH", "VSS": "VSS"})
    for side in ("P", "N"):
        sheet.mos("nmos", f"MH{side}", f"{side}B", "HOLD", "VCM", HOLD_PER_UNIT * units, 0.45,
                  _fingers(HOLD_PER_UNIT * units))
    return sheet


def channel_sheet():
    sheet = Sheet("iq_channel: one channel of the I/Q phase-shifting sampler",
                  "OP is the N-side top plate and ON the P-side one, so OP - ON follows AP - AN at the 0 degree code.")
    for port, direction in CHANNEL_PORTS:
        sheet.port(port, direction)

    # unit arrays, P side to ON and N side to OP
    for side, top in (("P", "ON"), ("N", "OP")):
        nets = {"TOP": top, "BD": "VCM", "VSS": "VSS"}
        nets |= {port: f"{side}B{bit}" for bit, (port, _) in GROUPS.items()}
        sheet.place("xschem/mim_array.sym", f"XA{side}", nets)

    # top-plate switches to VCMT
    for side, top in (("P", "ON"), ("N", "OP")):
        sheet.place("xschem/top_switch.sym", f"XT{side}", {"TOP": top, "P1T": "P1T", "VCMT": "VCMT", "VSS": "VSS"})

    # clock path, hold logic and the code shifters
    sheet.place("xschem/clock_path.sym", "XCLK",
                {"CLK": "CLK", "P1T": "P1T", "P1B": "P1B", "P2": "P2", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"})
    sheet.place("xschem/hold_logic.sym", "XHOLD",
                {"P1B": "P1B", "P2": "P2", "P1BD": "P1BD", "P1BDB": "P1BDB", "HOLD": "HOLD", "VDDH": "VDDH",
                 "VSS": "VSS"})
    for word in ("T", "R"):
        for bit in range(5, -1, -1):
            sheet.place("xschem/ls_code.sym", f"XL{word}{bit}",
                        {"D": f"{word}{bit}", "Q": f"{word}Q{bit}", "QB": f"{word}QB{bit}",
                         "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"})

    # group slices, the selects of each brought out for the benches
    for bit, (port, units) in GROUPS.items():
        nets = {"P1BD": "P1BD", "P1BDB": "P1BDB", "TQ": f"TQ{bit}", "TQB": f"TQB{bit}", "RQ": f"RQ{bit}",
                "RQB": f"RQB{bit}", "AP": "AP", "AN": "AN", "BP": "BP", "BN": "BN", "HOLD": "HOLD", "VCM": "VCM",
                "PB": f"PB{bit}", "NB": f"NB{bit}", "VDDH": "VDDH", "VSS": "VSS"}
        for source in SOURCES:
            nets |= {f"SEL_{source}": f"SEL{bit}_{source}", f"SELB_{source}": f"SELB{bit}_{source}"}
        sheet.place(f"xschem/slice_{units}.sym", f"XS{bit}", nets)
    return sheet


CHANNEL_SYMBOL = {
    "left": ["AP", "AN", "BP", "BN", "CLK"] + [f"T{bit}" for bit in range(5, -1, -1)]
            + [f"R{bit}" for bit in range(5, -1, -1)],
    "right": ["OP", "ON", "VCM", "VCMT"],
    "top": ["VDDL", "VDDH"],
    "bottom": ["VSS"],
}


def write_all(root=ROOT):
    """Write every drawn schematic and symbol under xschem/"""
    folder = pathlib.Path(root) / "xschem"
    for name in SELECT_SIZES:
        select_sheet(name).write(folder / f"{name}.sch")
        directions = dict(SELECT_PORTS)
        symbol(folder / f"{name}.sym", [(pin, directions[pin]) for pin in ("P1BD", "P1BDB", "X", "Y", "XB", "YB")],
               [("SEL", "out"), ("SELB", "out")], [("VDDH", "inout")], [("VSS", "inout")])
        print(f"wrote xschem/{name}.sch and .sym")

    # cells of the channel
    hold_logic_sheet().write(folder / "hold_logic.sch")
    symbol(folder / "hold_logic.sym", HOLD_PORTS[:2], HOLD_PORTS[2:5], [HOLD_PORTS[5]], [HOLD_PORTS[6]])
    print("wrote xschem/hold_logic.sch and .sym")
    top_switch_sheet().write(folder / "top_switch.sch")
    symbol(folder / "top_switch.sym", TOP_SWITCH_PORTS[1:3], TOP_SWITCH_PORTS[:1], (), [TOP_SWITCH_PORTS[3]],
           order=[port for port, _ in TOP_SWITCH_PORTS])
    print("wrote xschem/top_switch.sch and .sym")
    for units in SLICE_UNITS:
        slice_sheet(units).write(folder / f"slice_{units}.sch")
        symbol(folder / f"slice_{units}.sym", SLICE_PORTS[:14], SLICE_PORTS[14:22], [SLICE_PORTS[22]],
               [SLICE_PORTS[23]])
        print(f"wrote xschem/slice_{units}.sch and .sym")

    channel_sheet().write(folder / "iq_channel.sch")
    directions = dict(CHANNEL_PORTS)
    sides = {side: [(pin, directions[pin]) for pin in pins] for side, pins in CHANNEL_SYMBOL.items()}
    symbol(folder / "iq_channel.sym", sides["left"], sides["right"], sides["top"], sides["bottom"],
           order=[port for port, _ in CHANNEL_PORTS])
    print("wrote xschem/iq_channel.sch and .sym")


# testbenches of the channel

CHANNEL_NETS = {port: port.lower() for port, _ in CHANNEL_PORTS}
SWITCH_AT = 12e-9
EDGE = 0.1e-9


# Every source ramps from 0 V to its first level over the first ns. Started from zero (uic) with the levels applied
# at once, Magic's full netlist of the channel stopped at 1 to 2 ps with "Timestep too small".
RAMP = 1e-9


def ramp(level):
    """PWL text that rises from 0 V to a level over RAMP and stays there"""
    return f"PWL(0 0 {RAMP * 1e9:g}n {level})"


def pwl(values, first_switch=SWITCH_AT):
    """PWL text that holds values[k] through cycle k and changes during the hold of the cycle before"""
    points = ["0 0"] if values[0] in ("0", "0.0") else ["0 0", f"{RAMP * 1e9:g}n {values[0]}"]
    for k in range(1, len(values)):
        if values[k] == values[k - 1]:
            continue
        at = (k - 1) * PERIOD + first_switch
        points += [f"{at * 1e9:g}n {values[k - 1]}", f"{(at + EDGE) * 1e9:g}n {values[k]}"]
    return "PWL(" + " ".join(points) + ")"


def bench_sheet(title, note, words, inputs, control, supplies=None):
    """The channel under test with its supplies, CLK, code and input sources, and 10 fF on each output

    inputs is one dict of AP, AN, BP and BN levels a cycle, or one dict of tones about the common mode for the
    whole run; ripples may add a tone to vddl or vddh.
    """
    ripples = supplies or {}
    sheet = Sheet(title, note)
    sheet.place("xschem/iq_channel.sym", "Xdut", CHANNEL_NETS)

    def source(name, net, value, minus="0"):
        sheet.place("devices/vsource.sym", name, {"p": net, "m": minus}, f'value="{value}"')

    # supplies and references, a ripple riding on its supply's ramp
    for supply, level in (("vddl", "\\{vdd\\}"), ("vddh", "\\{vddh\\}")):
        name = f"V{supply[1:]}"
        if supply in ripples:
            source(f"{name}_ripple", supply, ripples[supply], f"{supply}_dc")
            source(name, f"{supply}_dc", ramp(level))
        else:
            source(name, supply, ramp(level))
    source("Vvss", "vss", "0")
    source("Vvcm", "vcm", ramp(1.65))
    source("Vvcmt", "vcmt", ramp(1.0))
    source("Vclk", "clk", "PULSE(0 \\{vdd\\} 10n 50p 50p 9.95n 20n)")

    # inputs and code bits, one value a cycle, or tones riding on the ramp of the common mode
    for net in ("ap", "an", "bp", "bn"):
        if isinstance(inputs, dict):
            source(f"V{net}", net, inputs[net], f"{net}_cm")
            source(f"V{net}_cm", f"{net}_cm", ramp(f"{VCM:g}"))
        else:
            source(f"V{net}", net, pwl([f"{level[net]:g}" for level in inputs]))
    for word in ("t", "r"):
        for bit in range(5, -1, -1):
            position = 5 - bit
            levels = ["\\{vdd\\}" if getattr(entry, word)[position] == "1" else "0" for entry in words]
            source(f"V{word}{bit}", f"{word}{bit}", pwl(levels))

    # comparator stand-in on each output
    for net in ("op", "on"):
        sheet.place("devices/capa.sym", f"C{net}", {"p": net, "m": "vss"}, "value=10f")

    sheet.code("MODELS", "\n.lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"
               ".param vdd=1.2 vddh=3.3\n", y=-700)
    sheet.code("CONTROL", control, y=-620)
    return sheet


class Settings(NamedTuple):
    """Simulator options and .tran step of a channel testbench"""

    options: str
    step_ns: float


# Each setting was proved against reltol 1e-4 with the Sparse solver by a second simulation at tt and one
# extreme corner. The ripple testbench keeps both, because its spur lies on the numerical floor of the run.
# The codes testbench went back to reltol 1e-4, because at 3e-4 one plate read 0.042 % of memory at ff_cold
# where 1e-4 reads 0.005 %, too near the 0.05 % of its memory row.
SETTINGS = {
    "codes": Settings("reltol=1e-4 klu", 0.2),
    "order": Settings("reltol=2e-4 klu", 0.1),
    "sfdr": Settings("reltol=3e-4 klu", 0.2),
    "ripple": Settings("reltol=1e-3 klu", 0.2),
    "ripple_hv": Settings("reltol=1e-3 klu", 0.2),
}

CONTROL = """
* Start from zero (uic): the operating point of the 13 level-shifter latches fails to
* converge at some corners, and the first 10 ns of tracking settle every node.
.option {options}
.tran {step:g}n {stop:g}n uic
.save {vectors}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} {vectors}
rusage time traniter tranpoints
.endc
"""

# vectors that the codes, SFDR and ripple figures read
HELD_VECTORS = "v(clk) v(op) v(on)"


def control(bench, stop_ns, data, vectors=HELD_VECTORS):
    """The .option, .tran, .save and .control lines of a channel testbench"""
    settings = SETTINGS[bench]
    return CONTROL.format(options=settings.options, step=settings.step_ns, stop=stop_ns, data=data, vectors=vectors)


# codes run directly against superposition, in both roles
DIRECT_PHASES = (0.0, 45.0, 135.0, 270.0)


def direct_words():
    """(t, r) of each direct code, I role then Q role for each phase"""
    words = []
    for phase in DIRECT_PHASES:
        entry = codegen.code(phase)
        words += [Word(entry.t, entry.r_i), Word(entry.t, entry.r_q)]
    return words


def codes_bench():
    schedule = codes_schedule()
    stop = len(schedule) * PERIOD * 1e9 + 2
    return bench_sheet("Channel codes testbench",
                       "A warm-up and an offset cycle with both inputs at the common mode, an own-input and an "
                       "other-input cycle of each of the 19 configurations, and a full-scale own-input and a "
                       "common-mode cycle of the base configuration for the memory, with codes and inputs changed "
                       "during hold.",
                       schedule, [INPUTS[cycle.input] for cycle in schedule],
                       control("codes", stop, "codes.txt"))


def codes_direct_bench():
    # warm up on the first code at the common mode
    words = [direct_words()[0]] * WARM_UP + [word for word in direct_words() for _ in range(3)]
    inputs = [INPUTS["offset"]] * WARM_UP + [INPUTS[kind] for _ in direct_words()
                                             for kind in ("offset", "own", "other")]
    stop = len(words) * PERIOD * 1e9 + 2
    return bench_sheet("Channel codes run directly",
                       "A warm-up cycle at the common mode, then offset, own-input and other-input cycles of the "
                       "0, 45, 135 and 270 degree codes in the I and then the Q role, against which the "
                       "superposition of the codes testbench is checked.",
                       words, inputs, control("codes", stop, "codes_direct.txt"))


def order_bench():
    words = order_schedule()
    gates = " ".join(f"v(xdut.{gate})" for select in SELECTS for gate in (select, complement(select)))
    vectors = f"v(clk) v(vddh) v(xdut.p1t) v(xdut.hold) {gates}"
    stop = len(words) * PERIOD * 1e9
    return bench_sheet("Channel plate order testbench",
                       "A warm-up cycle, then the 0, 90, 180 and 270 degree codes, which turn on each of the "
                       "24 selects once, with the own input at full scale.",
                       words, [INPUTS["own"]] * len(words), control("order", stop, "order.txt", vectors))


SAMPLE_RATE = 1 / PERIOD
# ripple of 100 mV on one supply, 3/32 of the sample rate
RIPPLE = "SIN(0 0.1 {frequency:.10g})"


def quadrature_inputs(tone_hz):
    """Q role: the own input is VQ = sin, the other input VI = cos, each 0.5 V a side about the common mode"""
    def sine(phase_deg):
        return f"SIN(0 0.5 {tone_hz:.10g} 0 0 {phase_deg:g})"

    return {"ap": sine(0), "an": sine(180), "bp": sine(90), "bn": sine(270)}


def tone_bench(bench, title, note, phase_deg, tone_bin, samples, supplies=None):
    entry = codegen.code(phase_deg)
    word = Word(entry.t, entry.r_q)
    tone = tone_bin / samples * SAMPLE_RATE
    stop = (samples + 1) * PERIOD * 1e9 + 2
    return bench_sheet(title, note, [word], quadrature_inputs(tone), control(bench, stop, f"{bench}.txt"), supplies)


def sfdr_bench():
    return tone_bench("sfdr", "Channel SFDR testbench",
                      "The Q role at the 135 degree code, quadrature tones at 29/64 of the sample rate, a warm-up "
                      "cycle and 64 samples.", 135.0, 29, 64)


def ripple_bench(supply):
    note = (f"The Q role at the 0 degree code, tones at 15/32 of the sample rate and 100 mV of ripple at 3/32 "
            f"on {supply.upper()}, a warm-up cycle and 32 samples.")
    ripple = RIPPLE.format(frequency=3 / 32 * SAMPLE_RATE)
    bench = "ripple" if supply == "vddl" else "ripple_hv"
    return tone_bench(bench, f"Channel {supply.upper()} ripple testbench", note, 0.0, 15, 32, {supply: ripple})


BENCHES = {"iq_codes": codes_bench, "iq_codes_direct": codes_direct_bench, "iq_order": order_bench,
           "iq_sfdr": sfdr_bench, "iq_ripple": lambda: ripple_bench("vddl"),
           "iq_ripple_hv": lambda: ripple_bench("vddh")}


def write_benches(root=ROOT):
    for name, make in BENCHES.items():
        make().write(pathlib.Path(root) / "benches" / f"{name}.sch")
        print(f"wrote benches/{name}.sch")


if __name__ == "__main__":
    write_all()
    write_benches()
