import sys

TEMPLATE = ("mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = {"m": 0, "l": 0, "c": 0}

def label(x, y, net, flip=0):
    count["l"] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} lab={net}}}")

def mos(kind, w, l, x, y, d, g, s, nf=1, model=None):
    count["m"] += 1
    if model is None:
        model = "nfet_01v8" if kind == "n" else "pfet_01v8_hvt"
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{count['m']} L={l} W={w} nf={nf} {TEMPLATE} model={model} spiceprefix=X}}")
    body = "vss" if kind == "n" else "vdd"
    top, bottom = (d, s) if kind == "n" else (s, d)
    label(x + 20, y - 30, top, 1)
    label(x - 20, y, g)
    label(x + 20, y + 30, bottom, 1)
    label(x + 20, y, body, 1)

def text(s, x, y, size=0.2):
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

def cwire(net, value, x, y):
    count["c"] += 1
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
    label(x, y - 30, net)
    label(x, y + 30, "vss")

# logic sizes
N = dict(w=0.42, l=0.15)
P = dict(w=0.84, l=0.35)

class Place:
    def __init__(self):
        self.x = 0
        self.y = 0
    def row(self, y, title=None):
        self.x = 0
        self.y = y
        if title:
            text(title, -200, y - 200, 0.4)
    def take(self, width=300):
        x = self.x
        self.x += width
        return x, self.y

place = Place()

def inv(a, y, n=N, p=P, why="logic size, hvt L 0.35 PMOS for leakage"):
    x0, y0 = place.take(250)
    mos("p", p["w"], p["l"], x0, y0 - 60, y, a, "vdd", nf=p.get("nf", 1))
    mos("n", n["w"], n["l"], x0, y0 + 60, y, a, "vss")
    if why:
        text(why, x0 - 20, y0 + 110)

def nor2(a, b, y, why="NOR, series PMOS 1.5 times wider"):
    x0, y0 = place.take(400)
    mid = f"{y}_stack"
    mos("p", 1.26, 0.35, x0, y0 - 160, mid, a, "vdd")
    mos("p", 1.26, 0.35, x0, y0 - 60, y, b, mid)
    mos("n", N["w"], N["l"], x0, y0 + 60, y, a, "vss")
    mos("n", N["w"], N["l"], x0 + 150, y0 + 60, y, b, "vss")
    if why:
        text(why, x0 - 20, y0 + 110)

def nand2(a, b, y, why="NAND, series NMOS twice as wide"):
    x0, y0 = place.take(400)
    mid = f"{y}_stack"
    mos("p", P["w"], P["l"], x0, y0 - 60, y, a, "vdd")
    mos("p", P["w"], P["l"], x0 + 150, y0 - 60, y, b, "vdd")
    mos("n", 0.84, 0.15, x0, y0 + 60, y, a, mid)
    mos("n", 0.84, 0.15, x0, y0 + 160, mid, b, "vss")
    if why:
        text(why, x0 - 20, y0 + 210)

def nand3(a, b, c, y, why="NAND, series NMOS three times as wide"):
    x0, y0 = place.take(550)
    mid1, mid2 = f"{y}_stack_upper", f"{y}_stack_lower"
    mos("p", P["w"], P["l"], x0, y0 - 60, y, a, "vdd")
    mos("p", P["w"], P["l"], x0 + 150, y0 - 60, y, b, "vdd")
    mos("p", P["w"], P["l"], x0 + 300, y0 - 60, y, c, "vdd")
    mos("n", 1.26, 0.15, x0, y0 + 60, y, a, mid1)
    mos("n", 1.26, 0.15, x0, y0 + 160, mid1, b, mid2)
    mos("n", 1.26, 0.15, x0, y0 + 260, mid2, c, "vss")
    if why:
        text(why, x0 - 20, y0 + 310)

SLOW_N = dict(w=0.42, l=4)
SLOW_P = dict(w=0.84, l=2)

def slow(a, y, length=4, why=None):
    if why is None:
        why = f"slow stage, L {length:g} and a 9 um2 gate load"
    x0, y0 = place.take(350)
    mos("p", SLOW_P["w"], length / 2, x0, y0 - 60, y, a, "vdd")
    mos("n", SLOW_N["w"], length, x0, y0 + 60, y, a, "vss")
    mos("n", 3, 3, x0 + 150, y0 + 60, "vss", y, "vss")
    if why:
        text(why, x0 - 20, y0 + 110)

def delay(a, y, stem, length=4, invert=False, why=None):
    slow(a, f"{stem}_slow1", length, why)
    slow(f"{stem}_slow1", f"{stem}_slow2", length)
    if invert:
        inv(f"{stem}_slow2", y, why="restores the edge")
    else:
        inv(f"{stem}_slow2", f"{stem}_sharp", why="restores the edge")
        inv(f"{stem}_sharp", y)

PRE_N = dict(w=0.84, l=0.15)
PRE_P = dict(w=2.52, l=0.35)
DRIVE_N = dict(w=1, l=0.15)
DRIVE_P = dict(w=8, l=0.35, nf=2)

def driver(source, out, why="output driver, PMOS 8 times NMOS for equal edges"):
    inv(source, out, DRIVE_N, DRIVE_P, why)

def pins():
    names = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "clk_en"), ("ipin", "follow"),
             ("ipin", "hold"), ("ipin", "hold_main"), ("ipin", "clear"), ("ipin", "ties"), ("ipin", "bias_en")]
    outs = ["p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p2e", "p2e_b", "fol", "fol_b", "hv", "hv_b",
            "hm", "hm_b", "tie", "tie_b", "on", "on_b", "hl", "hl_b"]
    names += [("opin", o) for o in outs]
    for i, (kind, name) in enumerate(names):
        lines.append(f"C {{devices/{kind}.sym}} -800 {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")

pins()

text("Generated by scripts/make_clkgen.py. Edit the script, not this file.", -300, -200, 0.3)

place.row(0, "CLOCK AND ENABLE INPUTS")
inv("clk", "clk_b", dict(w=0.42, l=0.5), dict(w=0.84, l=0.5), "L 0.5 limits the crowbar current of the 5 ns clock edges")
inv("clk_b", "clk_buf", why="logic size, hvt PMOS for leakage")
delay("clk_en", "clk_en_d", "clk_en_hold", length=2, why="holds clk_en back until clk_buf has risen")
inv("clk_en_d", "clk_en_b")
nor2("clk_buf", "clk_en_b", "latch_set", "phase 2 request, glitch-free because clk_en only moves while clk is high")
nor2("clk_buf", "clk_en_d", "latch_reset")
nor2("latch_reset", "latch_b", "latch", "latch of clk_en, transparent while clk is low")
nor2("latch_set", "latch", "latch_b")

for phase, other, request in (("p1", "p2", ("clk_buf", "latch")), ("p2", "p1", ("latch_set",))):
    place.row({"p1": 900, "p2": 1800}[phase], f"PHASE {phase[1]}")
    start_b = f"{phase}_start_b"
    if phase == "p1":
        nand3(request[0], request[1], f"{other}_clear", start_b, "phase 1 waits for phase 2 to clear")
    else:
        nand2(request[0], f"{other}_clear", start_b, "phase 2 waits for phase 1 to clear")
    inv(start_b, f"{phase}e_int", PRE_N, PRE_P, "stronger, so the complement keeps up with its phase")
    delay(f"{phase}e_int", f"{phase}e_late", f"{phase}e_hold", length=2, why="L 2 slow stages keep the phase on past its early phase")
    nor2(f"{phase}e_int", f"{phase}e_late", f"{phase}_int_b")
    inv(f"{phase}_int_b", f"{phase}_int", PRE_N, PRE_P, "stronger, so the complement keeps up")
    driver(start_b, f"{phase}e", "output driver for 200 fF of wire and the switch gates, PMOS 8 times NMOS for equal edges")
    driver(f"{phase}e_int", f"{phase}e_b")
    driver(f"{phase}_int_b", phase)
    driver(f"{phase}_int", f"{phase}_b")
    delay(phase, f"{phase}_clear", f"{phase}_gap", length=4, invert=True, why="L 4 slow stages set the non-overlap gap")

place.row(2700, "STATIC CONTROLS")
for control, out in (("follow", "fol"), ("bias_en", "on")):
    inv(control, f"{control}_b")
    inv(f"{control}_b", f"{control}_buf", PRE_N, PRE_P, "stronger, so the complement keeps up")
    driver(f"{control}_b", out)
    driver(f"{control}_buf", f"{out}_b")

place.row(3150, "TIES AFTER THE OTAS ARE OFF")
delay("on", "on_delayed1", "on_gap1", length=4, why="two gaps, so the OTAs are off before a tie closes")
delay("on_delayed1", "on_delayed", "on_gap2", length=4)
nor2("on", "on_delayed", "on_settled", "1 once on has been low for two gaps")
nand2("ties", "on_settled", "tie_int_b", "a tie never closes on a live OTA, nor on the edge that drops bias_en")
inv("tie_int_b", "tie_int", PRE_N, PRE_P, "stronger, so the complement keeps up")
driver("tie_int_b", "tie")
driver("tie_int", "tie_b")

place.row(3600, "HOLD BREAK BEFORE MAKE")
delay("fol", "fol_delayed", "fol_gap", length=4, why="same slow stages as the phase gap")
nor2("fol", "fol_delayed", "fol_settled", "1 once fol has been low for the gap")
delay("clear", "clear_delayed1", "clear_gap1", length=4, why="two gaps, so clear outlasts fol_settled")
delay("clear_delayed1", "clear_delayed", "clear_gap2", length=4)
nor2("clear", "clear_delayed", "clear_hold_b")
inv("clear_hold_b", "clear_hold")
nor2("clear_hold", "fol_settled", "hv_block")
nor2("hold", "hv_block", "hv_int")
inv("hv_int", "hv_int_b", PRE_N, PRE_P, "stronger, so the complement keeps up")
nor2("hv_int_b", "hold_main", "hm_int")
inv("hm_int", "hm_int_b", PRE_N, PRE_P, "stronger, so the complement keeps up")

place.row(4050, "LIMITER AFTER THE VIRTUAL-GROUND SWITCH")
delay("hv_int", "hl_int", "hl_gap", length=4, why="the limiter opens a gap after the virtual-ground switch, so the charge that its gates take from the plate moves the floating pair together, and closes a gap after it")
inv("hl_int", "hl_int_b", PRE_N, PRE_P, "stronger, so the complement keeps up")

place.row(4500, "HOLD DRIVERS")
driver("hv_int_b", "hv")
driver("hv_int", "hv_b")
driver("hm_int_b", "hm")
driver("hm_int", "hm_b")
driver("hl_int_b", "hl")
driver("hl_int", "hl_b")

place.row(5200, "WIRE ESTIMATES")
for net, value in (("clk_buf", "5f"), ("latch_set", "3f"), ("p1_int_b", "3f"), ("p2_int_b", "3f"),
                   ("p1_start_b", "3f"), ("p2_start_b", "3f"), ("hv_int_b", "3f"), ("hv_int", "3f")):
    x, y = place.take(150)
    cwire(net, value, x, y)

sys.stdout.write("\n".join(lines) + "\n")
