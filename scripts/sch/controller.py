#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  controller.py
#  Generator of the phase controller sheet
# ------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ------------------------------------------------------------------------
#  Sheet writer
# ------------------------------------------------------------------------

MOS_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

COLUMN_PITCH = 340
ROW_PITCH    = 120
COLUMNS      = 8


class Sheet:
    def __init__(self, cell, title, supply="VSTOR", ground="VSS"):
        self.cell = cell
        self.title = title
        self.supply = supply
        self.ground = ground
        self.lines = []
        self.label_count = 0
        self.slot = 0
        self.y_base = 0
        self.wire_nets = []

    # ---------------------------------------------------------------- placement

    def section(self, text):
        if self.slot % COLUMNS:
            self.slot += COLUMNS - self.slot % COLUMNS
        y = self.y_base + (self.slot // COLUMNS) * ROW_PITCH
        self.lines.append(f"T {{{text}}} 0 {y} 0 0 0.35 0.35 {{}}")
        self.y_base += 60

    def _place(self):
        x = (self.slot % COLUMNS) * COLUMN_PITCH
        y = self.y_base + 60 + (self.slot // COLUMNS) * ROW_PITCH
        self.slot += 1
        return x, y

    def _label(self, x, y, net, flip):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.label_count} lab={net}}}")

    def _note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x + 40} {y + 35} 0 0 0.2 0.2 {{}}")

    # ---------------------------------------------------------------- devices

    def mos(self, name, kind, drain, gate, source, body=None, w=0.42, l=0.15,
            m=1, note=""):
        model = kind
        body = body or (self.ground if model.startswith("nfet") else self.supply)
        x, y = self._place()
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={l:g}\nW={w:g}\nnf=1\nmult={m}\n{MOS_AREAS}\n"
            f"model={model}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self._label(x + 20, y - 30, top, 1)
        self._label(x + 20, y + 30, bottom, 1)
        self._label(x - 20, y, gate, 0)
        self._label(x + 20, y, body, 1)
        self._note(x, y, note)

    def nmos(self, name, drain, gate, source, **keys):
        keys.setdefault("kind", "nfet_01v8_lvt")
        self.mos(name, drain=drain, gate=gate, source=source, **keys)

    def pmos(self, name, drain, gate, source, **keys):
        keys.setdefault("kind", "pfet_01v8_lvt")
        keys.setdefault("l", 0.5)
        self.mos(name, drain=drain, gate=gate, source=source, **keys)

    def resistor(self, name, top, bottom, w=0.35, l=10, note=""):
        x, y = self._place()
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={w:g}\nL={l:g}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        self._label(x, y - 30, top, 1)
        self._label(x, y + 30, bottom, 1)
        self._label(x - 20, y, self.ground, 0)
        self._note(x, y, note)

    def mos_cap(self, name, plate, w, l, note=""):
        self.pmos(name, drain=self.ground, gate=plate, source=self.ground,
                  body=self.ground, kind="pfet_01v8", w=w, l=l, note=note)

    def wire(self, net, value="2f"):
        self.wire_nets.append((net, value))

    def _wires(self):
        self.section("wire loads")
        for index, (net, value) in enumerate(self.wire_nets, 1):
            x, y = self._place()
            self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 "
                              f"{{name=CW{index} value={value} footprint=1206 "
                              f"device=\"wire load\"}}")
            self._label(x, y - 30, net, 1)
            self._label(x, y + 30, self.ground, 1)
            self._note(x, y, "wire estimate")

    # ---------------------------------------------------------------- gates

    def inv(self, name, a, y, wn=0.42, wp=0.84, ln=0.15, lp=0.5, note="logic"):
        self.pmos(f"{name}P", y, a, self.supply, w=wp, l=lp, note=note)
        self.nmos(f"{name}N", y, a, self.ground, w=wn, l=ln, note=note)

    def nand(self, name, inputs, y, wn=None, wp=0.84, note="logic"):
        wn = wn or 0.42 * (len(inputs) + 1)
        node = self.ground
        for index, a in enumerate(reversed(inputs), 1):
            drain = y if index == len(inputs) else f"{name.lower()}_n{index}"
            self.nmos(f"{name}N{index}", drain, a, node, w=wn,
                      note="stack widened" if index == 1 else "")
            node = drain
        for index, a in enumerate(inputs, 1):
            self.pmos(f"{name}P{index}", y, a, self.supply, w=wp,
                      note=note if index == 1 else "")

    def nor(self, name, inputs, y, wn=0.42, wp=None, note="logic"):
        wp = wp or 0.84 * len(inputs)
        node = self.supply
        for index, a in enumerate(inputs, 1):
            drain = y if index == len(inputs) else f"{name.lower()}_p{index}"
            self.pmos(f"{name}P{index}", drain, a, node, w=wp,
                      note="stack widened" if index == 1 else "")
            node = drain
        for index, a in enumerate(inputs, 1):
            self.nmos(f"{name}N{index}", y, a, self.ground, w=wn,
                      note=note if index == 1 else "")

    # ---------------------------------------------------------------- output

    def pins(self, inputs, inouts, outputs):
        x, y = -560, -300
        for kind, names in (("ipin", inputs), ("iopin", inouts), ("opin", outputs)):
            for net in names:
                self.label_count += 1
                self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 "
                                  f"{{name=p{self.label_count} lab={net}}}")
                y += 40

    def text(self, text, x=-600, y=-560):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def write(self):
        if self.wire_nets:
            self._wires()
        rule = "-" * 64
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
                "S {}", "E {}",
                f"T {{{rule}\n{self.cell}.sch  {self.title}\n{rule}}} "
                f"-600 -460 0 0 0.4 0.4 {{}}"]
        path = os.path.join(ROOT, "xschem", f"{self.cell}.sch")
        with open(path, "w") as handle:
            handle.write("\n".join(head + self.lines) + "\n")
        return path


# ------------------------------------------------------------------------
#  Controller
# ------------------------------------------------------------------------

PARAMETERS = {
    "d1":  (810, 6.0, 3.2),
    "d2":  (500, 3.0, 2.0),
    "t95": (1600, 5.0, 7.8),
    "tcm": (1750, 11.0, 20.0),
}


def delay_cell(sheet, tag, start_b, done_b, size, note):
    length, cap_w, cap_l = size
    ramp, feed = f"ramp_{tag}", f"feed_{tag}"
    upper = tag.upper()
    sheet.pmos(f"MW{upper}", feed, start_b, "VSTOR", w=1,
               note="switch, small beside the resistor")
    sheet.resistor(f"R{upper}", feed, ramp, l=length, note=note)
    sheet.mos_cap(f"C{upper}", ramp, cap_w, cap_l,
                  note="accumulation cap, corners move with R")
    sheet.nmos(f"MD{upper}", ramp, start_b, "VSS", w=max(1, round(cap_w * cap_l / 40, 2)),
               note="empties the ramp within one share phase")
    sheet.pmos(f"MT{upper}P", done_b, ramp, "VSTOR", w=0.5, l=0.35,
               note="P 7 times N, trip near 2/3 VSTOR")
    sheet.nmos(f"MT{upper}N", done_b, ramp, "VSS", w=0.42, l=2,
               note="long N limits crossover current")
    for net in (ramp, feed, done_b):
        sheet.wire(net)


def controller(parameters=PARAMETERS):
    p = parameters
    sheet = Sheet("controller", "phase controller, generated by controller.py")
    sheet.pins(["RSTN", "RUN", "CM", "CA", "CB"],
               ["ID1", "ID2", "ID3", "ID4", "VSTOR", "VSS"],
               ["P1", "P2", "P3"])
    sheet.text("Every delay is an RC cell, a res_high_po starving the charge of an accumulation capacitor. "
               "Cells starved by ID1 to ID4 were tried and\n"
               "miss the 100 to 150 ns window, because the bias current spreads 0.64 to 1.44 uA over the corners, "
               "so the ID pins carry only a wire load.\n"
               "The trip inverters have a strong P and a weak N, so the trip level rises at the fast corner "
               "and offsets the lower RC product there.")
    for index in range(1, 5):
        sheet.wire(f"ID{index}", "5f")

    sheet.section("inputs")
    sheet.inv("MIRST", "RSTN", "rst")
    sheet.inv("MICA", "CA", "cab")
    sheet.inv("MICB", "CB", "cbb")
    sheet.inv("MICM", "CM", "cmb")
    for net in ("rst", "cab", "cbb", "cmb"):
        sheet.wire(net)

    sheet.section("delay cells and timeouts")
    sheet.nor("MNG13", ["q1", "q3"], "g13", note="ramps run in S1 and S3")
    sheet.nor("MNG24", ["q2", "q4"], "g24", note="ramp runs in S2 and S4")
    sheet.wire("g13", "8f")
    sheet.wire("g24")
    delay_cell(sheet, "d1", "g13", "d1b", p["d1"], "S1 and S3 minimum")
    delay_cell(sheet, "d2", "g24", "d2b", p["d2"], "share phase")
    delay_cell(sheet, "t95", "g13", "t95b", p["t95"], "95 % check timeout")
    delay_cell(sheet, "tcm", "g13", "tcmb", p["tcm"], "fractional wait timeout")
    sheet.inv("MID1", "d1b", "d1")
    sheet.inv("MID2", "d2b", "d2")
    sheet.wire("d1")
    sheet.wire("d2")

    sheet.section("exit conditions")
    sheet.nand("MNOKA", ["cab", "t95b", "RUN"], "oka", note="CA ignored while RUN is low")
    sheet.nand("MNOKB", ["cbb", "t95b", "RUN"], "okb")
    sheet.nand("MNOKM", ["cmb", "tcmb"], "okm", note="CM low holds S1 and S3")
    for net in ("oka", "okb", "okm"):
        sheet.wire(net)

    sheet.section("set terms, active low")
    sheet.nand("MNS1", ["q4", "d2", "RSTN"], "sb1")
    sheet.nand("MNS2", ["q1", "d1", "oka", "okm"], "sb2")
    sheet.nand("MNS3", ["q2", "d2"], "sb3")
    sheet.nand("MNS4", ["q3", "d1", "okb", "okm"], "sb4")
    for index in range(1, 5):
        sheet.wire(f"sb{index}")

    sheet.section("latches")
    sheet.text("Reset clears S1 to S3 and holds S4 with P2 gated off, "
               "so release starts S1 at once. The next state clears the last through its qb.",
               x=0, y=sheet.y_base + (sheet.slot // 8) * 120 + 30)
    for index in range(1, 5):
        after = index % 4 + 1
        q, qb = f"q{index}", f"qb{index}"
        if index == 4:
            sheet.nand("MNQ4", ["sb4", "qb4", "RSTN"], q, note="reset sets S4")
            sheet.nand("MNQB4", ["qb1", "q4"], qb)
        else:
            sheet.nand(f"MNQ{index}", [f"sb{index}", qb], q)
            sheet.nand(f"MNQB{index}", [f"qb{after}", q, "RSTN"], qb,
                       note="reset clears" if index == 1 else "logic")
        sheet.wire(q, "4f")
        sheet.wire(qb, "4f")

    sheet.section("phase decode")
    sheet.nand("MNX24", ["qb2", "qb4"], "x24")
    sheet.nor("MNE2", ["d2", "rst"], "e2", note="P2 ends with the share ramp")
    sheet.nand("MNP1", ["q1", "qb2", "qb4"], "p1n")
    sheet.nand("MNP2", ["x24", "e2", "qb1", "qb3"], "p2n")
    sheet.nand("MNP3", ["q3", "qb2", "qb4"], "p3n")
    for net in ("x24", "e2", "p1n", "p2n", "p3n"):
        sheet.wire(net)

    sheet.section("output buffers, slow rise for dead time")
    for phase in (1, 2, 3):
        sheet.inv(f"MIP{phase}A", f"p{phase}n", f"p{phase}a", wn=0.84, wp=0.42, lp=2.0,
                  note="weak long P delays each turn-on")
        sheet.inv(f"MIP{phase}B", f"p{phase}a", f"p{phase}b", wn=0.84, wp=2)
        sheet.inv(f"MIP{phase}C", f"p{phase}b", f"P{phase}", wn=2.4, wp=6,
                  note="drives about 0.3 pF of route and inputs")
        sheet.wire(f"p{phase}a")
        sheet.wire(f"p{phase}b")
        sheet.wire(f"P{phase}", "20f")

    return sheet.write()


if __name__ == "__main__":
    print(controller())
