# ----------------------------------------------------------------------------
# schgen.py    writer for labelled-pin xschem schematics
# ----------------------------------------------------------------------------

import os

PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
PIN_ORDER = {"nfet": "DGSB", "pfet": "SGDB"}


class Sheet:
    def __init__(self, name, description, script):
        self.name = name
        self.script = script
        self.description = description
        self.lines = []
        self.label_count = 0
        self.port_count = 0

    def port(self, kind, net):
        self.port_count += 1
        y = -380 + 30 * (self.port_count - 1)
        self.lines.append(
            f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{self.port_count} lab={net}}}")

    def _label(self, x, y, net, left):
        self.label_count += 1
        flip = 0 if left else 1
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, body, size=0.3):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, model, name, x, y, W, L, nf, D, G, S, B, note=""):
        kind = "nfet" if model.startswith("nfet") else "pfet"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X}}")
        nets = {"D": D, "G": G, "S": S, "B": B}
        for pin in PIN_ORDER[kind]:
            dx, dy = PIN_OFFSETS[kind][pin]
            self._label(x + dx, y + dy, nets[pin], left=(pin == "G"))
        if note:
            self.text(x + 60, y - 20, note, 0.2)

    def write(self, path=None):
        path = path or os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{self.name}.sch")
        rule = "-" * 64
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                f"T {{{rule}\n{self.name}.sch    {self.description}\n{rule}}} -400 -500 0 0 0.4 0.4 {{}}",
                f"T {{Typed out by cells/{self.script}. Edit the script, not this file.}} -400 -420 0 0 0.25 0.25 {{}}"]
        with open(path, "w") as handle:
            handle.write("\n".join(head + self.lines) + "\n")


def add_res(sheet, model, name, x, y, L, P, M, B, note=""):
    sheet.lines.append(
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
        f"{{name={name} L={L} model={model} spiceprefix=X mult=1}}")
    sheet._label(x, y - 30, P, left=False)
    sheet._label(x, y + 30, M, left=False)
    sheet._label(x - 20, y, B, left=True)
    if note:
        sheet.text(x + 60, y - 20, note, 0.2)


Sheet.res = add_res


def add_cap(sheet, name, x, y, W, L, top, bottom, note=""):
    sheet.lines.append(
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
        f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    sheet._label(x, y - 30, top, left=False)
    sheet._label(x, y + 30, bottom, left=False)
    if note:
        sheet.text(x + 60, y - 20, note, 0.2)


Sheet.cap = add_cap


def add_wire(sheet, name, x, y, net, femto, bottom="vss"):
    sheet.lines.append(
        f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={femto}f}}")
    sheet._label(x, y - 30, net, left=False)
    sheet._label(x, y + 30, bottom, left=False)


Sheet.wire = add_wire
