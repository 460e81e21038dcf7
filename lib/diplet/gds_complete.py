#!/usr/bin/env python3
# ==========================================================================================
# gds_complete.py  adds the resistor layers Magic leaves out of a GDS
# ==========================================================================================

import os
import sys

# ---- the kit's values (um) ---------------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4 and the PCells' techparams (sg13g2_tech.json).
SAL_C = 0.20          # Sal.c: SalBlock (and the PCells' EXTBlock) across the body
SAL_CONT = 0.20       # Rppd.c, Rhi.d: SalBlock space to Cont (the head's first part)
CNT_A = 0.16          # Cnt.a: Cont width
CNT_D = 0.07          # Cnt.d: GatPoly enclosure of Cont
HEAD = SAL_CONT + CNT_A + CNT_D   # GatPoly head past the body's end (PCell: li_salblock + poly_cont_len)
ENC = 0.18            # Rppd.b, Rppd.d, Rhi.c, Rhi.e: pSD, nSD and EXTBlock past the head

# ---- GDS layers (layer, datatype) of the kit's layer map -------------------------------------------
POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
NAME_LAYERS = [(52, 0), (63, 0), (128, 0)]   # HeatRes text (Magic), TEXT (PCells), PolyRes
DEVICES = ("rppd", "rhigh")


class Refused(Exception):
    pass


def refuse(msg):
    raise Refused(msg)


def layer_index(ly, ld):
    return ly.layer(ld[0], ld[1])


def device_names(ly, cell, box):
    """The device names of the texts on BOX in CELL's own shapes."""
    import klayout.db as db
    names = set()
    for ld in NAME_LAYERS:
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            continue
        for s in cell.shapes(li).each(db.Shapes.STexts):
            t = s.text
            if not box.contains(db.Point(t.x, t.y)):
                continue
            words = t.string.split()
            if words and words[0] in DEVICES:
                names.add(words[0])
    return names


def body_shapes(db, body, dev, um):
    """EXTBlock and nSD rectangles of the kit's PCell for one straight body (a db.Box standing
    upright), in database units: (extblock, nsd), each a list of db.Box."""
    sal, head, enc = um(SAL_C), um(HEAD), um(ENC)
    l, b, r, t = body.left, body.bottom, body.right, body.top
    # rppd's head rectangles start at the body's end; rhigh's reach ENC into the body.
    into = enc if dev == "rhigh" else 0
    heads = [db.Box(l - enc, b - head - enc, r + enc, b + into),
             db.Box(l - enc, t - into, r + enc, t + head + enc)]
    ext = [db.Box(l - sal, b, r + sal, t)] + heads
    nsd = []
    if dev == "rhigh":
        nsd = heads + [db.Box(l - enc, b, r + enc, t)]
    return ext, nsd


# The kit's Magic technology writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0), so no deck finds the resistors; this step draws them as the kit's PCells do, over
# each labelled straight body, and refuses any body it cannot place them on.
def complete(src, dst):
    import klayout.db as db
    if os.path.abspath(src) == os.path.abspath(dst):
        refuse("the output %s is the input" % dst)
    if not os.path.isfile(src):
        refuse("no input GDS %s" % src)
    if not os.access(src, os.R_OK):
        refuse("input GDS %s is not readable" % src)
    if os.path.getsize(src) == 0:
        refuse("input GDS %s is empty" % src)
    ly = db.Layout()
    try:
        ly.read(src)
    except Exception as e:
        refuse("input GDS %s is not readable: %s" % (src, str(e).splitlines()[0]))
    if ly.cells() == 0:
        refuse("input GDS %s holds no cell" % src)

    def um(v):
        return int(round(v / ly.dbu))

    li_res = ly.find_layer(*POLYRES)
    report = []
    if li_res is not None:
        li_gp = layer_index(ly, GATPOLY)
        li_ext = layer_index(ly, EXTBLOCK)
        li_nsd = layer_index(ly, NSD)
        for cell in ly.each_cell():
            bodies = db.Region(cell.shapes(li_res))
            if bodies.is_empty():
                continue
            bodies.merge()
            gatpoly = db.Region(cell.shapes(li_gp))
            ext = db.Region()
            nsd = db.Region()
            count = {d: 0 for d in DEVICES}
            for poly in bodies.each():
                box = poly.bbox()
                where = "resistor body at (%g, %g)-(%g, %g) um of cell %s" % (
                    box.left * ly.dbu, box.bottom * ly.dbu, box.right * ly.dbu, box.top * ly.dbu,
                    cell.name)
                if not poly.is_box():
                    refuse("%s is no rectangle (a bent resistor); draw straight segments" % where)
                names = device_names(ly, cell, box)
                if len(names) != 1:
                    refuse("%s carries %s device name; label it rppd or rhigh" % (
                        where, "no" if not names else "more than one (%s)" % ", ".join(sorted(names))))
                dev = names.pop()
                l, b, r, t = box.left, box.bottom, box.right, box.top
                # Probes one unit deep along each side, short of its corners.
                sides = {
                    "bottom": db.Box(l + 1, b - 1, r - 1, b), "top": db.Box(l + 1, t, r - 1, t + 1),
                    "left": db.Box(l - 1, b + 1, l, t - 1), "right": db.Box(r, b + 1, r + 1, t - 1)}
                touch = {k: not gatpoly.interacting(db.Region(v)).is_empty() for k, v in sides.items()}
                upright = touch["bottom"] and touch["top"] and not (touch["left"] or touch["right"])
                lying = touch["left"] and touch["right"] and not (touch["bottom"] or touch["top"])
                if not (upright or lying):
                    refuse("%s has GatPoly heads on %s; a %s needs one at each end, on opposite sides"
                           % (where, ", ".join(k for k in sorted(touch) if touch[k]) or "no side", dev))
                # A lying body is drawn as an upright one turned by 90 degrees and turned back.
                turn = db.Trans(db.Trans.R90) if lying else db.Trans()
                e, n = body_shapes(db, box.transformed(turn.inverted()), dev, um)
                for x in e:
                    ext.insert(x.transformed(turn))
                for x in n:
                    nsd.insert(x.transformed(turn))
                count[dev] += 1
            ext.merge()
            nsd.merge()
            cell.shapes(li_ext).insert(ext)
            if not nsd.is_empty():
                cell.shapes(li_nsd).insert(nsd)
            report.append("%s: %d rppd, %d rhigh" % (cell.name, count["rppd"], count["rhigh"]))

    tmp = dst + ".part"
    try:
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        ly.write(tmp, opt)
        os.replace(tmp, dst)
    except Exception as e:
        if os.path.exists(tmp):
            os.remove(tmp)
        refuse("could not write %s: %s" % (dst, e))
    return report


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: %s RAW.gds OUT.gds\n" % argv[0])
        return 2
    src, dst = argv[1], argv[2]
    try:
        report = complete(src, dst)
    except Refused as e:
        for stale in (dst, dst + ".part"):
            if os.path.abspath(stale) != os.path.abspath(src) and os.path.exists(stale):
                os.remove(stale)
        sys.stderr.write("gds_complete: %s\n" % e)
        return 1
    for line in report:
        print("gds_complete: %s" % line)
    print("gds_complete: wrote %s" % dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
