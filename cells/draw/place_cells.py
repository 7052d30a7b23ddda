"""Places the leaf-cell schematics of cells/ on the 10-unit grid. Run from the repository: python3 cells/draw/place_cells.py cells"""

import sys

from schlib import Sch

OUT = sys.argv[1] if len(sys.argv) > 1 else "cells"


def ldo_bias():
    s = Sch()
    # ports
    s.port("iopin", "p1", "vin", 1, 40, -400, flip=1)
    s.port("iopin", "p2", "vss", 2, 40, 40, flip=1)
    s.port("opin", "p3", "nbias", 3, 800, -240)
    s.port("opin", "p4", "start", 4, 40, -230, flip=1)

    # start-up
    ma = s.mos("pmos", "MA", 100, -300, "0.5u", "50u", 1)
    mb = s.mos("nmos", "MB", 100, -140, "100u", "2u", 10)
    ms = s.mos("nmos", "MS", 260, -200, "1u", "1u", 1)
    md = s.mos("nmos", "MD", 260, -80, "1u", "1u", 1)
    s.wire(ma["S"], (120, -400))
    s.wire(ma["D"], mb["D"])
    s.wire(mb["S"], (120, 40))
    s.wire(ms["S"], md["D"])
    s.wire(md["G"], (240, -110), (280, -110))
    s.wlabel("l20", "nsd", 280, -140)
    s.wire(md["S"], (280, 40))
    s.wire(ma["G"], (60, -300))
    s.label("l1", "vss", 60, -300)
    s.wire(mb["G"], (60, -140))
    s.label("l2", "nbias", 60, -140)
    s.wire((40, -230), (120, -230))
    s.wire((120, -200), ms["G"])
    s.wire(ms["D"], (280, -240), (500, -240))
    s.wlabel("l3", "pbias", 400, -240)

    # beta multiplier
    m4 = s.mos("pmos", "M4", 520, -300, "10u", "4u", 1, flip=1)
    m2 = s.mos("nmos", "M2", 520, -140, "200u", "2u", 20, flip=1)
    m3 = s.mos("pmos", "M3", 640, -300, "10u", "4u", 1)
    m1 = s.mos("nmos", "M1", 640, -140, "50u", "2u", 5)
    rb = s.rppd("RB", 500, -40, "1u", "72u")
    s.wire(m4["S"], (500, -400))
    s.wire(m3["S"], (660, -400))
    s.wire(m4["D"], m2["D"])
    s.wire(m3["D"], m1["D"])
    s.wire(m4["G"], m3["G"])
    s.wire(m2["G"], m1["G"])
    s.wire((580, -300), (580, -220), (500, -220))
    s.wire((580, -140), (580, -200), (660, -200))
    s.wire(m2["S"], rb["P"])
    s.wlabel("l4", "nsrc", 500, -90)
    s.wire(rb["M"], (500, 40))
    s.wire(m1["S"], (660, 40))
    s.wire((660, -240), (800, -240))
    s.sub("l5", 860, -100)

    # bulks
    s.bulks(6, right=((ma, "vin"), (mb, "vss"), (ms, "vss"), (md, "vss"), (m3, "vin"), (m1, "vss")),
            left=((m4, "vin"), (m2, "vss")))

    # rails
    s.wire((40, -400), (660, -400))
    s.wire((40, 40), (660, 40))

    # notes
    s.text("weak pull-up, about 1 uA", 140, -380, 0.25)
    s.text("beats MA at every corner", 0, -60, 0.25)
    s.text("pulls pbias low\nwhile start is high", 300, -340, 0.25)
    s.text("lifts the injection threshold\nabove that of the C_f switch", 300, -20, 0.25)
    s.text("K = 4", 400, -100, 0.25)
    s.text("unit device at the\npair's current density", 690, -100, 0.25)
    s.text("about 18.8 kOhm,\n2.5 uA a branch", 520, 60, 0.25)
    s.text("long L to match the branches", 500, -440, 0.25)
    s.write("%s/ldo_bias.sch" % OUT)


def ldo_erramp():
    s = Sch()
    # ports
    s.port("iopin", "p1", "vin", 1, 80, -400, flip=1)
    s.port("iopin", "p2", "vss", 2, 80, 40, flip=1)
    s.port("ipin", "p3", "nbias", 3, 160, -40)
    s.port("ipin", "p4", "vref", 4, 560, -160, flip=1)
    s.port("ipin", "p5", "fb", 5, 80, -160)
    s.port("opin", "p6", "gate", 6, 560, -240)

    # mirror load
    mp1 = s.mos("pmos", "MP1", 240, -320, "8u", "4u", 1, flip=1)
    mp2 = s.mos("pmos", "MP2", 400, -320, "8u", "4u", 1)
    s.wire(mp1["S"], (220, -400))
    s.wire(mp2["S"], (420, -400))
    s.wire(mp1["G"], mp2["G"])
    s.wire((320, -320), (320, -260), (220, -260))
    s.wlabel("l1", "d1", 220, -220)

    # input pair
    mfb = s.mos("nmos", "MFB", 200, -160, "100u", "2u", 10)
    mref = s.mos("nmos", "MREF", 440, -160, "100u", "2u", 10, flip=1)
    s.wire(mp1["D"], mfb["D"])
    s.wire(mp2["D"], mref["D"])
    s.wire((80, -160), mfb["G"])
    s.wire(mref["G"], (560, -160))
    s.wire((420, -240), (560, -240))
    s.wire(mfb["S"], (220, -100), (420, -100), mref["S"])

    # tail
    mt = s.mos("nmos", "MT", 300, -40, "200u", "2u", 20)
    s.wire((320, -100), mt["D"])
    s.wlabel("l2", "tail", 280, -100)
    s.wire((160, -40), mt["G"])
    s.wire(mt["S"], (320, 40))

    # bulks
    s.bulks(3, right=((mp2, "vin"), (mfb, "vss"), (mt, "vss")), left=((mp1, "vin"), (mref, "vss")))

    # rails
    s.wire((80, -400), (420, -400))
    s.wire((80, 40), (320, 40))

    # notes
    s.text("strong inversion for low offset", 440, -380, 0.25)
    s.text("input pair, 5 uA a side", 60, -120, 0.25)
    s.text("four unit devices, 10 uA", 380, 0, 0.25)
    s.write("%s/ldo_erramp.sch" % OUT)


def ldo_comp():
    s = Sch()
    s.port("iopin", "p1", "gate", 1, 80, -160, flip=1)
    s.port("iopin", "p2", "vout", 2, 80, 100, flip=1)

    # Rz, two divider units in parallel
    rz1 = s.rppd("RZ1", 200, -100, "2u", "43.5u")
    rz2 = s.rppd("RZ2", 340, -100, "2u", "43.5u")
    s.wire((80, -160), (200, -160), rz1["P"])
    s.wire((200, -160), (340, -160), rz2["P"])
    s.wire(rz1["M"], (200, -40), (340, -40), rz2["M"])
    s.wlabel("l1", "mid", 300, -40)
    s.sub("l2", 120, -90)

    # Cc
    cc = s.cmim("CC", 200, 40, "70u", "70u")
    s.wire((200, -40), cc["c0"])
    s.wire(cc["c1"], (200, 100), (80, 100))

    s.text("about 2.9 kOhm, stays above\n1/gm2 at every resistor corner", 200, -240, 0.25)
    s.text("Cc, about 7.4 pF", 290, 40, 0.25)
    s.write("%s/ldo_comp.sch" % OUT)


def ldo_reffilt():
    s = Sch()
    s.port("ipin", "p1", "vref_in", 1, 60, -320)
    s.port("opin", "p2", "vref", 2, 640, -200)
    s.port("ipin", "p3", "start", 3, 640, -120, flip=1)
    s.port("iopin", "p4", "vss", 4, 60, 0, flip=1)

    # RC filter
    rf = s.rppd("RF", 160, -260, "0.5u", "480u")
    cf = s.cmim("CF", 300, -120, "115u", "115u")
    s.wire((60, -320), (160, -320), rf["P"])
    s.wire(rf["M"], (160, -200), (640, -200))
    s.wire((300, -200), cf["c0"])
    s.wire(cf["c1"], (300, 0))
    s.sub("l1", 100, -210)

    # reset switch
    msw = s.mos("nmos", "MSW", 540, -120, "1u", "0.6u", 1, flip=1)
    s.wire(msw["D"], (520, -200))
    s.wire(msw["G"], (640, -120))
    s.wire(msw["S"], (520, 0))
    s.bulks(2, left=((msw, "vss"),))

    s.wire((60, 0), (520, 0))

    s.text("about 250 kOhm", 20, -290, 0.25)
    s.text("about 20 pF, tau near 5 us", 310, -70, 0.25)
    s.text("Holds C_f at zero while start is high.\nL of 0.6 um or more keeps leakage low.", 400, -300, 0.25)
    s.write("%s/ldo_reffilt.sch" % OUT)


def ldo_pass():
    s = Sch()
    s.port("iopin", "p1", "vin", 1, 80, -180, flip=1)
    s.port("ipin", "p2", "gate", 2, 80, -100)
    s.port("opin", "p3", "vout", 3, 360, -20)

    mp = s.mos("pmos", "MP", 200, -100, "800u", "0.4u", 80)
    s.wire((80, -180), (220, -180), mp["S"])
    s.wire((220, -180), (280, -180), (280, -100), mp["B"])
    s.wire((80, -100), mp["G"])
    s.wire(mp["D"], (220, -20), (360, -20))

    s.text("Shortest hv L for the most gm2\nat the 100 uA bleed", 80, 20, 0.25)
    s.write("%s/ldo_pass.sch" % OUT)


def ldo_divider():
    s = Sch()
    s.port("iopin", "p1", "vout", 1, 100, -300, flip=1)
    s.port("opin", "p2", "fb", 2, 500, -160)
    s.port("iopin", "p3", "vss", 3, 100, 100, flip=1)

    # string of three equal units
    r1 = s.rppd("R1", 300, -220, "2u", "43.5u")
    r2 = s.rppd("R2", 300, -100, "2u", "43.5u")
    r3 = s.rppd("R3", 300, 20, "2u", "43.5u")
    s.wire((100, -300), (300, -300), r1["P"])
    s.wire(r1["M"], r2["P"])
    s.wire((300, -160), (500, -160))
    s.wire(r2["M"], r3["P"])
    s.wlabel("l1", "mid", 300, -40)
    s.wire(r3["M"], (300, 100))

    # end dummies
    rd1 = s.rppd("RD1", 160, 20, "2u", "43.5u")
    rd2 = s.rppd("RD2", 480, 20, "2u", "43.5u")
    s.wire(rd1["P"], (160, -30), (120, -30), (120, 100))
    s.wire(rd1["M"], (160, 100))
    s.wire(rd2["P"], (480, -30), (440, -30), (440, 100))
    s.wire(rd2["M"], (480, 100))
    s.sub("l2", 160, -120)

    s.wire((100, 100), (480, 100))

    s.text("three equal units, about 105 uA at 1.8 V", 100, -360, 0.25)
    s.text("dummy", 120, 120, 0.25)
    s.text("dummy", 440, 120, 0.25)
    s.write("%s/ldo_divider.sch" % OUT)


def ldo_cout():
    s = Sch()
    s.port("iopin", "p1", "vout", 1, 40, -160, flip=1)
    s.port("iopin", "p2", "vss", 2, 40, 160, flip=1)

    # two rows of eight
    pitch = 120
    last = 120 + 7 * pitch
    for row, (top, bottom) in enumerate(((-160, -40), (40, 160))):
        for column in range(8):
            x = 120 + column * pitch
            c = s.cmim("C%d" % (row * 8 + column + 1), x, (top + bottom) // 2, "64.5u", "64.5u")
            s.wire((x, top), c["c0"])
            s.wire(c["c1"], (x, bottom))
    s.wire((40, -160), (last, -160))
    s.wire((80, -160), (80, 40), (last, 40))
    s.wire((120, -40), (last, -40), (last + 40, -40), (last + 40, 160), (40, 160))

    s.text("16 x 6.25 pF, 100 pF in all", 40, -220, 0.25)
    s.write("%s/ldo_cout.sch" % OUT)


CELLS = [ldo_bias, ldo_erramp, ldo_comp, ldo_reffilt, ldo_pass, ldo_divider, ldo_cout]

if __name__ == "__main__":
    for c in CELLS:
        c()
