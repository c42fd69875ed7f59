# -----------------------------------------------------------------------------
# detector_cells.py   device tables of the phase detector cells
# -----------------------------------------------------------------------------

# A cell is (name, title, ports, groups). A group is (title, devices) with an
# optional note, and a device is (name, type, drain, gate, source, bulk, W, L,
# nf, note).

N, P = "n", "p"


# -----------------------------------------------------------------------------
# Phase sampler
# -----------------------------------------------------------------------------

S = dict(tail=(2.0, 0.15), pair=(12.0, 0.5, 2), crossn=(2.0, 0.5), crossp=(1.0, 0.3),
         preo=(0.5, 0.15), prex=(0.5, 0.15), nandn=(0.84, 0.15), nandp=(0.42, 0.15))

def sampler():
    t, pr, cn, cp, po, px, nn, npp = (S[k] for k in
                                      ("tail", "pair", "crossn", "crossp", "preo", "prex", "nandn", "nandp"))
    groups = [
        ("tail and input pair", [
            ("Mtail", N, "tail", "clk", "VSS", "VSS", t[0], t[1], 1, "W 2: 0.6 ns decision at 10 mV"),
            ("Minp", N, "xn", "inp", "tail", "VSS", pr[0], pr[1], pr[2], "WL 6 um2: offset sigma near 2 mV"),
            ("Minn", N, "xp", "inn", "tail", "VSS", pr[0], pr[1], pr[2], "same as Minp, equal input C"),
        ]),
        ("cross-coupled pair", [
            ("Mcn1", N, "outn", "outp", "xn", "VSS", cn[0], cn[1], 1, "L 0.5: its offset referred down 5x"),
            ("Mcn2", N, "outp", "outn", "xp", "VSS", cn[0], cn[1], 1, "same as Mcn1"),
            ("Mcp1", P, "outn", "outp", "VDD", "VDD", cp[0], cp[1], 1, "L 0.3 for matching, weak offset weight"),
            ("Mcp2", P, "outp", "outn", "VDD", "VDD", cp[0], cp[1], 1, "same as Mcp1"),
        ]),
        ("precharge", [
            ("Mpo1", P, "outn", "clk", "VDD", "VDD", po[0], po[1], 1, "small: resets outn well within clk low"),
            ("Mpo2", P, "outp", "clk", "VDD", "VDD", po[0], po[1], 1, "same as Mpo1"),
            ("Mpx1", P, "xn", "clk", "VDD", "VDD", px[0], px[1], 1, "small: clears xn, no memory of last decision"),
            ("Mpx2", P, "xp", "clk", "VDD", "VDD", px[0], px[1], 1, "same as Mpx1"),
        ]),
        ("NAND latch", [
            ("Mlp1", P, "q", "outn", "VDD", "VDD", npp[0], npp[1], 1, "minimum: drives only q load"),
            ("Mlp2", P, "q", "qb", "VDD", "VDD", npp[0], npp[1], 1, "minimum: holds q"),
            ("Mln1", N, "q", "qb", "sq", "VSS", nn[0], nn[1], 1, "W 0.84: series pair as fast as pull-up"),
            ("Mln2", N, "sq", "outn", "VSS", "VSS", nn[0], nn[1], 1, "outn on the grounded device, no hysteresis"),
            ("Mlp3", P, "qb", "outp", "VDD", "VDD", npp[0], npp[1], 1, "same as Mlp1"),
            ("Mlp4", P, "qb", "q", "VDD", "VDD", npp[0], npp[1], 1, "same as Mlp2"),
            ("Mln3", N, "qb", "q", "sqb", "VSS", nn[0], nn[1], 1, "same as Mln1"),
            ("Mln4", N, "sqb", "outp", "VSS", "VSS", nn[0], nn[1], 1, "same as Mln2, outp grounded side"),
        ]),
    ]
    ports = [("clk", "in"), ("inp", "in"), ("inn", "in"), ("q", "out"), ("VDD", "io"), ("VSS", "io")]
    return ("phase_sampler", "StrongARM phase sampler and NAND latch", ports, groups)


# -----------------------------------------------------------------------------
# Retiming flop
# -----------------------------------------------------------------------------

F = dict(p1=(1.0, 0.15), n1=(0.5, 0.15), p3=(0.84, 0.15), n2=(1.0, 0.15),
         p4=(1.0, 0.15), n4=(0.42, 0.15), oip=(2.0, 0.15), oin=(1.0, 0.15))

def flop_devices(prefix, d, clk, q, note=True):
    f = F
    def m(name, kind, dd, g, s, b, size, why):
        return (prefix + name, kind, dd, g, s, b, size[0], size[1], 1, why if note else "")
    return [
        m("Mp1", P, "top", d, "VDD", "VDD", f["p1"], "W 1: series PMOS sets fall setup"),
        m("Mp2", P, "first", clk, "top", "VDD", f["p1"], "W 1: same as Mp1"),
        m("Mn1", N, "first", d, "VSS", "VSS", f["n1"], "W 0.5: single NMOS, half the stack"),
        m("Mp3", P, "second", clk, "VDD", "VDD", f["p3"], "precharges second in clk low"),
        m("Mn2", N, "second", "first", "mid", "VSS", f["n2"], "W 1: second falls before qb dips"),
        m("Mn3", N, "mid", clk, "VSS", "VSS", f["n2"], "W 1: second falls before qb dips"),
        m("Mp4", P, "qb", "second", "VDD", "VDD", f["p4"], "W 1: qb rise within tcq"),
        m("Mn5", N, "qb", "second", "low", "VSS", f["n4"], "W 0.42: limits qb dip at clk rise"),
        m("Mn4", N, "low", clk, "VSS", "VSS", f["n4"], "W 0.42: limits qb dip at clk rise"),
        m("Mp6", P, q, "qb", "VDD", "VDD", f["oip"], "W 2/1: drives five register clocks"),
        m("Mn6", N, q, "qb", "VSS", "VSS", f["oin"], "W 2/1: drives five register clocks"),
    ]

def flop():
    ports = [("d", "in"), ("clk", "in"), ("q", "out"), ("VDD", "io"), ("VSS", "io")]
    devs = flop_devices("", "d", "clk", "q")
    groups = [("first stage", devs[0:3]), ("second stage", devs[3:6]),
              ("third stage", devs[6:9]), ("output inverter", devs[9:11])]
    return ("retime_flop", "TSPC positive-edge D flop", ports, groups)


# -----------------------------------------------------------------------------
# Edge counter
# -----------------------------------------------------------------------------

C = dict(p1=(1.0, 0.15), n1=(0.5, 0.15), p3=(0.84, 0.15), n2=(1.0, 0.15),
         p4=(1.0, 0.15), n4=(0.42, 0.15), oip=(1.0, 0.15), oin=(0.5, 0.15),
         gp=(0.84, 0.15), gn=(0.84, 0.15), tp=(0.84, 0.15), tn=(0.84, 0.15))

def counter_flop(bit, d):
    c = C
    def m(name, kind, dd, g, s, b, size, why):
        return ("M%d%s" % (bit, name), kind, dd, g, s, b, size[0], size[1], 1, why)
    n = lambda s: "%s%d" % (s, bit)
    q = "q%d" % bit
    return [
        m("p1", P, n("top"), d, "VDD", "VDD", c["p1"], "W 1: series PMOS sets fall setup"),
        m("p2", P, n("first"), "clk", n("top"), "VDD", c["p1"], "W 1: same as input pull-up"),
        m("n1", N, n("first"), d, "VSS", "VSS", c["n1"], "W 0.5: single NMOS, half the stack"),
        m("p3", P, n("second"), "clk", "VDD", "VDD", c["p3"], "precharges second in clk low"),
        m("n2", N, n("second"), n("first"), n("mid"), "VSS", c["n2"], "W 1: second falls before qb dips"),
        m("n3", N, n("mid"), "clk", "VSS", "VSS", c["n2"], "W 1: second falls before qb dips"),
        m("p4", P, n("qb"), n("second"), "VDD", "VDD", c["p4"], "W 1: qb rise within tcq"),
        m("n5", N, n("qb"), n("second"), n("low"), "VSS", c["n4"], "W 0.42: limits qb dip at clk rise"),
        m("n4", N, n("low"), "clk", "VSS", "VSS", c["n4"], "W 0.42: limits qb dip at clk rise"),
        m("p6", P, q, n("qb"), "VDD", "VDD", c["oip"], "W 1/0.5: logic and one flop load"),
        m("n6", N, q, n("qb"), "VSS", "VSS", c["oin"], "W 1/0.5: logic and one flop load"),
    ]

def inverter(name, a, y, why):
    return [("M%sp" % name, P, y, a, "VDD", "VDD", C["gp"][0], C["gp"][1], 1, "W 0.84: " + why),
            ("M%sn" % name, N, y, a, "VSS", "VSS", C["gn"][0] / 2, C["gn"][1], 1, "W 0.42: " + why)]

def nand2(name, a, b, y, why):
    return [("M%spa" % name, P, y, a, "VDD", "VDD", C["gp"][0], C["gp"][1], 1, "W 0.84: " + why),
            ("M%spb" % name, P, y, b, "VDD", "VDD", C["gp"][0], C["gp"][1], 1, "W 0.84: " + why),
            ("M%sna" % name, N, y, a, "s" + name, "VSS", C["gn"][0], C["gn"][1], 1, "W 0.84: series pair, " + why),
            ("M%snb" % name, N, "s" + name, b, "VSS", "VSS", C["gn"][0], C["gn"][1], 1, "W 0.84: series pair, " + why)]

def nor2(name, a, b, y, why):
    return [("M%spa" % name, P, "s" + name, a, "VDD", "VDD", C["gp"][0] * 2, C["gp"][1], 1, "W 1.68: series pair, " + why),
            ("M%spb" % name, P, y, b, "s" + name, "VDD", C["gp"][0] * 2, C["gp"][1], 1, "W 1.68: series pair, " + why),
            ("M%sna" % name, N, y, a, "VSS", "VSS", C["gn"][0] / 2, C["gn"][1], 1, "W 0.42: " + why),
            ("M%snb" % name, N, y, b, "VSS", "VSS", C["gn"][0] / 2, C["gn"][1], 1, "W 0.42: " + why)]

def xor_tg(name, sel, selb, a, ab, y, why):
    # y follows a while sel is low and ab while sel is high. Both a and ab
    # must be driven nodes.
    return [("M%sn0" % name, N, y, selb, a, "VSS", C["tn"][0], C["tn"][1], 1, why),
            ("M%sp0" % name, P, y, sel, a, "VDD", C["tp"][0], C["tp"][1], 1, why),
            ("M%sn1" % name, N, y, sel, ab, "VSS", C["tn"][0], C["tn"][1], 1, why),
            ("M%sp1" % name, P, y, selb, ab, "VDD", C["tp"][0], C["tp"][1], 1, why)]

def counter():
    ports = [("clk", "in")] + [("q%d" % k, "out") for k in range(5)] + [("VDD", "io"), ("VSS", "io")]
    groups = []
    for bit in range(5):
        d = "qb0" if bit == 0 else "d%d" % bit
        groups.append(("bit %d flop" % bit, counter_flop(bit, d)))
    logic = []
    logic += inverter("i0", "q0", "nq0", "driven copy of qb0")
    logic += xor_tg("x1", "q1", "qb1", "q0", "nq0", "d1", "W 0.84: d1 settles by 0.3 UI")
    logic += nand2("c1", "q0", "q1", "nc1", "carry path has slack")
    logic += inverter("i1", "nc1", "c1", "carry path has slack")
    logic += xor_tg("x2", "q2", "qb2", "c1", "nc1", "d2", "W 0.84: same as bit 1 pass gates")
    groups.append(("increment, bits 1 and 2", logic,
                   "Pass gates carry driven nodes only. qb floats while clk is low,\nso it is used as a gate control and never passed."))
    logic = []
    logic += nand2("c2", "c1", "q2", "nc2", "carry path has slack")
    logic += inverter("i2", "nc2", "c2", "carry path has slack")
    logic += xor_tg("x3", "q3", "qb3", "c2", "nc2", "d3", "W 0.84: same as bit 1 pass gates")
    logic += nand2("h", "q2", "q3", "nh", "carry path has slack")
    logic += nor2("c3", "nc1", "nh", "c3", "carry path has slack")
    logic += inverter("i3", "c3", "nc3", "carry path has slack")
    logic += xor_tg("x4", "q4", "qb4", "c3", "nc3", "d4", "W 0.84: same as bit 1 pass gates")
    groups.append(("increment, bits 3 and 4", logic))
    return ("edge_counter", "five-bit synchronous TSPC edge counter", ports, groups)


CELLS = [sampler(), flop(), counter()]
