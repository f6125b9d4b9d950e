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
        keys.setdefault("kind", "nfet_01v8")
        self.mos(name, drain=drain, gate=gate, source=source, **keys)

    def pmos(self, name, drain, gate, source, **keys):
        keys.setdefault("kind", "pfet_01v8")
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
                  body=self.ground, w=w, l=l, note=note)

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

    def inv(self, name, a, y, wn=0.42, wp=0.42, l=0.15, p_kind="pfet_01v8",
            n_kind="nfet_01v8", note=""):
        self.pmos(f"{name}P", y, a, self.supply, kind=p_kind, w=wp, l=l, note=note)
        self.nmos(f"{name}N", y, a, self.ground, kind=n_kind, w=wn, l=l)

    def nand(self, name, inputs, y, wn=0.63, wp=0.42, note=""):
        node = self.ground
        for index, a in enumerate(reversed(inputs), 1):
            drain = y if index == len(inputs) else f"{name.lower()}_n{index}"
            self.nmos(f"{name}N{index}", drain, a, node, w=wn)
            node = drain
        for index, a in enumerate(inputs, 1):
            self.pmos(f"{name}P{index}", y, a, self.supply, w=wp,
                      note=note if index == 1 else "")

    def nor(self, name, inputs, y, wn=0.42, wp=1.26, note=""):
        node = self.supply
        for index, a in enumerate(inputs, 1):
            drain = y if index == len(inputs) else f"{name.lower()}_p{index}"
            self.pmos(f"{name}P{index}", drain, a, node, w=wp,
                      note=note if index == 1 else "")
            node = drain
        for index, a in enumerate(inputs, 1):
            self.nmos(f"{name}N{index}", y, a, self.ground, w=wn)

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

def delay_cell(sheet, tag, start_b, out, r_length, cap_w, cap_l, note):
    ramp, sense = f"ramp_{tag}", f"rampb_{tag}"
    feed = f"feed_{tag}"
    sheet.pmos(f"MW{tag.upper()}", feed, start_b, "VSTOR", w=0.84,
               note="cuts the resistor current between ramps")
    sheet.resistor(f"R{tag.upper()}", feed, ramp, l=r_length, note=note)
    sheet.mos_cap(f"C{tag.upper()}", ramp, cap_w, cap_l,
                  note="accumulation cap, tracks no MIM corner")
    sheet.nmos(f"MD{tag.upper()}", ramp, start_b, "VSS", w=1,
               note="empties the ramp within the dead time")
    sheet.inv(f"MT{tag.upper()}", ramp, sense, l=1, p_kind="pfet_01v8_lvt",
              note="long L limits crossover current on the slow ramp")
    sheet.inv(f"MB{tag.upper()}", sense, out)
    for net in (ramp, sense, out, feed):
        sheet.wire(net)


def latch(sheet, index, set_net, reset_net):
    q, qb = f"q{index}", f"qb{index}"
    sheet.nor(f"MNQ{index}", ["rst", reset_net, qb], q, note=f"latch {index}, reset dominant")
    sheet.nor(f"MNQB{index}", [set_net, q], qb, wp=0.84)
    sheet.wire(q)
    sheet.wire(qb)


def handover(sheet, index, source, target, stages, length):
    net = source
    for stage in range(1, stages + 1):
        out = target if stage == stages else f"r{index}_{stage}"
        sheet.inv(f"MR{index}{stage}", net, out, l=length, p_kind="pfet_01v8_lvt"
                  if length >= 0.35 else "pfet_01v8",
                  note="make-before-break overlap" if stage == 1 else "")
        sheet.wire(out)
        net = out


PARAMETERS = {
    "d1_length":   1000,
    "d1_cap":      (6.0, 2.4),
    "d2_length":   500,
    "d2_cap":      (3.0, 1.5),
    "t95_length":  1000,
    "t95_cap":     (10.0, 7.8),
    "tcm_length":  1000,
    "tcm_cap":     (22.0, 20.0),
    "hand_stages": 4,
    "hand_length": 0.35,
}


def controller(parameters=PARAMETERS):
    p = parameters
    sheet = Sheet("controller", "four-latch asynchronous phase controller")
    sheet.pins(["RSTN", "RUN", "CM", "CA", "CB"],
               ["ID1", "ID2", "ID3", "ID4", "VSTOR", "VSS"],
               ["P1", "P2", "P3"])
    sheet.text("The delays are RC cells of res_high_po and accumulation capacitors. "
               "The bias currents spread 0.64 to 1.44 uA over the corners,\n"
               "which no current-starved cell can fit into the 100 to 150 ns window, "
               "so ID1 to ID4 carry only a wire load and draw no current.")
    for index in range(1, 5):
        sheet.wire(f"ID{index}", "5f")

    sheet.section("inputs")
    sheet.inv("MIRST", "RSTN", "rst")
    sheet.inv("MIRUN", "RUN", "runb")
    sheet.wire("rst")
    sheet.wire("runb")

    sheet.section("delay cells and timeouts")
    sheet.nor("MNT13", ["q1", "q3"], "tb13", wp=0.84, note="ramps run in S1 and S3")
    sheet.nor("MNT24", ["q2", "q4"], "tb24", wp=0.84, note="ramp runs in S2 and S4")
    sheet.wire("tb13")
    sheet.wire("tb24")
    delay_cell(sheet, "d1", "tb13", "d1", p["d1_length"], *p["d1_cap"],
               "S1 and S3 minimum")
    delay_cell(sheet, "d2", "tb24", "d2", p["d2_length"], *p["d2_cap"],
               "share phase")
    delay_cell(sheet, "t95", "tb13", "t95", p["t95_length"], *p["t95_cap"],
               "95 % check timeout")
    delay_cell(sheet, "tcm", "tb13", "tcm", p["tcm_length"], *p["tcm_cap"],
               "fractional wait timeout")

    sheet.section("exit conditions")
    sheet.nor("MNOKA", ["CA", "t95", "runb"], "okab", note="CA ignored while RUN is low")
    sheet.nor("MNOKB", ["CB", "t95", "runb"], "okbb")
    sheet.nor("MNOKM", ["CM", "tcm"], "okmb", wp=0.84, note="CM low holds S1 and S3")
    for net in ("okab", "okbb", "okmb"):
        sheet.wire(net)

    sheet.section("set terms")
    sheet.nand("MNA1", ["q1", "RSTN", "d1"], "a1")
    sheet.nor("MNS2", ["a1", "okab", "okmb"], "s2")
    sheet.nand("MNA3", ["q3", "RSTN", "d1"], "a3")
    sheet.nor("MNS4", ["a3", "okbb", "okmb"], "s4")
    sheet.nand("MNA2", ["q2", "RSTN", "d2"], "s3b")
    sheet.inv("MIS3", "s3b", "s3")
    sheet.nand("MNC4", ["q4", "d2"], "c4", wn=0.42)
    sheet.nor("MNE", ["q2", "q3", "q4"], "idle", note="no state held, start at S1")
    sheet.inv("MIE", "idle", "idleb")
    sheet.nand("MNF", ["c4", "idleb"], "f1", wn=0.42)
    sheet.inv("MIF", "f1", "f1b")
    sheet.nor("MNS1", ["rst", "f1b"], "s1", wp=0.84)
    for net in ("a1", "a3", "s2", "s3b", "s3", "s4", "c4", "idle", "idleb", "f1",
                "f1b", "s1"):
        sheet.wire(net)

    sheet.section("latches")
    for index in range(1, 5):
        latch(sheet, index, f"s{index}", f"r{index}")

    sheet.section("handover, next latch clears the last")
    for index, source in ((1, "q2"), (2, "q3"), (3, "q4"), (4, "q1")):
        handover(sheet, index, source, f"r{index}", p["hand_stages"], p["hand_length"])

    sheet.section("phase decode")
    sheet.nor("MNP1", ["qb1", "q2", "q4"], "p1i", note="P1 only once S4 and S2 are clear")
    sheet.nor("MNP2", ["q1", "q3", "tb24"], "p2i")
    sheet.nor("MNP3", ["qb3", "q2", "q4"], "p3i")

    sheet.section("output buffers")
    for phase in (1, 2, 3):
        sheet.inv(f"MIP{phase}A", f"p{phase}i", f"p{phase}b", wn=0.84, wp=1.68)
        sheet.inv(f"MIP{phase}B", f"p{phase}b", f"P{phase}", wn=2.4, wp=5,
                  note="drives about 0.3 pF of route and inputs")
        sheet.wire(f"p{phase}i")
        sheet.wire(f"p{phase}b")
        sheet.wire(f"P{phase}", "20f")

    return sheet.write()


if __name__ == "__main__":
    print(controller())
