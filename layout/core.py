#!/usr/bin/env python3
"""Drawn core of pearl-wake wurx: cells `lna` and `mixer`, drawn with plain
klayout.db shapes on the kit's GDS layers (sky130A; layers as in
libs.tech/magic/sky130A.tech, rules of libs.tech/klayout/drc/sky130A_mr.drc).
Writes build/gds/lna.gds and build/gds/mixer.gds.  Run: $PYTHON_EXE layout/core.py
Devices as in cells/lna.spice and cells/mixer.spice; ports labelled on metal in
the top cell, named as on the .subckt lines."""
import os
import klayout.db as db

# ---- bias array counts (cells/lna.spice): units of 16/2 (two 8 um fingers) at Iu
N_FIXED = 22            # fixed leg F: I_M3 = Iu*(F + 2*code)
N_BITS = [2, 4, 8, 16]  # TRIM0..TRIM3 legs
ROWS = 3                # rows of the common-centroid array
M3_NF, M4_NF = 9, 4     # M3 36/0.15 and M4 16/0.15 in 4 um fingers

# ---- kit layers (GDS layer, datatype)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), rpm=(86, 20), polyres=(66, 13),
         li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44),
         m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), bnd=(235, 4))
PIN = dict(li=(67, 16), m1=(68, 16), m2=(69, 16), m3=(70, 16), m4=(71, 16))
METALS = ['li', 'm1', 'm2', 'm3', 'm4']
# cut between METALS[i] and METALS[i+1]: (layer, size, space, margin = the larger
# enclosure of the two metals, so that one margin serves every side)
CUTS = [('mcon', 0.17, 0.19, 0.06), ('via', 0.15, 0.17, 0.085),
        ('via2', 0.20, 0.20, 0.085), ('via3', 0.20, 0.20, 0.09)]
SD = 0.34               # source/drain strip between gates: licon 0.17 + 0.085 to each gate
G = 0.005               # manufacturing grid


def snap(v):
    return round(v / G) * G


class Cell:
    def __init__(self, ly, name):
        self.ly, self.c = ly, ly.create_cell(name)

    def box(self, lay, x1, y1, x2, y2):
        self.c.shapes(self.ly.layer(*L[lay])).insert(db.DBox(
            snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, lay, x1, y1, x2, y2, size, space, margin):
        """an array of square cuts, centred in the box less margin"""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        nx = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
        x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
        y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(lay, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """metal lo to metal hi through every cut between, all in one box"""
        a, b = METALS.index(lo), METALS.index(hi)
        for k in range(a, b + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(a, b):
            self.cuts(*((CUTS[k][0], x1, y1, x2, y2) + CUTS[k][1:]))

    def wire(self, lay, pts, w):
        """Manhattan path of width w through the points"""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            self.box(lay, min(xa, xb) - w / 2, min(ya, yb) - w / 2,
                     max(xa, xb) + w / 2, max(ya, yb) + w / 2)

    def pin(self, lay, name, x1, y1, x2, y2):
        """port: metal, its pin shape and the label, in the top cell"""
        self.box(lay, x1, y1, x2, y2)
        self.c.shapes(self.ly.layer(*PIN[lay])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.c.shapes(self.ly.layer(*PIN[lay])).insert(db.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))

    # ---- devices
    def mos(self, x, y, w, l, nf, p, bars='b', sds=None, dummy=False):
        """nf gate fingers of w x l on one diffusion, lower left corner at (x, y),
        vertical fingers.  Each S/D strip gets licons, li and met1 over the
        diffusion.  bars: 't'/'b' (or both: gate contacts on both ends, for low
        gate resistance) joins the gates with a poly+li+met1 bar above or below;
        or a list of (first, last, side) for fingers with separate gates.
        dummy: the end fingers are dummies, gate tied to the outer strip and
        that strip to the next one (a shorted device).
        Returns strip centres 'x', gate edges 'g', and the met1 bars 'bars'."""
        sds = sds or [SD] * (nf + 1)
        W = sum(sds) + nf * l
        self.box('diff', x, y, x + W, y + w)
        e = 0.125                                   # implant enclosure of diffusion
        self.box('psdm' if p else 'nsdm', x - e, y - e, x + W + e, y + w + e)
        xs, gx, cx = [], [], x
        for i, s in enumerate(sds):
            xc = cx + s / 2
            xs.append(xc)                           # licons 0.10 in from the diffusion ends
            self.cuts('licon', xc - 0.085, y + 0.10, xc + 0.085, y + w - 0.10, 0.17, 0.17, 0)
            self.box('li', xc - 0.085, y + 0.02, xc + 0.085, y + w - 0.02)
            self.box('m1', xc - 0.13, y + 0.02, xc + 0.13, y + w - 0.02)
            self.cuts('mcon', xc - 0.085, y + 0.08, xc + 0.085, y + w - 0.08, 0.17, 0.19, 0)
            cx += s
            if i < nf:
                gx.append(cx)
                cx += l
        a, b = (1, nf - 2) if dummy else (0, nf - 1)
        groups = [(a, b, s) for s in bars] if isinstance(bars, str) else list(bars)
        if dummy:
            groups += [(0, 0, 'tb'.replace(groups[0][2], '')), (nf - 1, nf - 1, 'tb'.replace(groups[-1][2], ''))]
        out = {'x': xs, 'g': gx, 'W': W, 'bars': []}
        ends = {'t': [], 'b': []}
        for i0, i1, side in groups:                 # bar 0.13 past the diffusion, licons 0.25 off (>= 0.19)
            ya = y + w + 0.13 if side == 't' else y - 0.51
            near = [(j0, j1) for j0, j1, sj in groups if sj == side]
            xa = gx[i0] - (0 if any(j1 == i0 - 1 for j0, j1 in near) else 0.1)   # bars that meet keep 0.34 of poly space
            xb = gx[i1] + l + (0 if any(j0 == i1 + 1 for j0, j1 in near) else 0.1)
            self.box('poly', xa, ya, xb, ya + 0.38)
            yc = ya + 0.12 if side == 't' else ya + 0.09
            # npc 0.10 above and below the licon row (licon.15), 0.18 or more past its ends
            self.box('npc', xa - (0.1 if xa < gx[i0] else 0.2), yc - 0.1, xb + (0.1 if xb > gx[i1] + l else 0.2), yc + 0.27)
            self.cuts('licon', xa, yc, xb, yc + 0.17, 0.17, 0.17, 0.08)
            yl = ya + 0.04 if side == 't' else ya
            self.box('li', xa, yl, xb, yl + 0.34)
            self.cuts('mcon', xa, yl + 0.085, xb, yl + 0.255, 0.17, 0.19, 0.06)
            self.box('m1', xa, yl, xb, yl + 0.34)
            out['bars'].append((xa, yl, xb, yl + 0.34))
            out[side] = out['bars'][-1]
            for g in range(i0, i1 + 1):
                ends[side].append(g)
        for g in range(nf):                         # fingers, with 0.13 end caps or down to their bar
            y0 = y - (0.14 if g in ends['b'] else 0.13)
            y1 = y + w + (0.14 if g in ends['t'] else 0.13)
            self.box('poly', gx[g], y0, gx[g] + l, y1)
        if dummy:                                   # short each dummy: gate to outer strip to next strip
            for k, (gs, so, si) in enumerate(((0, 0, 1), (nf - 1, nf, nf - 1))):
                bx = out['bars'][-2 + k]
                self.box('li', xs[so] - 0.085, min(bx[1], y + w - 0.1), xs[so] + 0.085, max(bx[3], y + 0.1))
                self.box('m1', min(xs[so], xs[si]) - 0.13, y + w / 2 - 0.2, max(xs[so], xs[si]) + 0.13, y + w / 2 + 0.2)
        return out

    def tap(self, x1, y1, x2, y2, n):
        """substrate (p) or well (n) tie: tap, implant, licons, li, mcon, met1"""
        self.box('tap', x1, y1, x2, y2)
        self.box('nsdm' if n else 'psdm', x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts('licon', x1, y1, x2, y2, 0.17, 0.17, 0.12)
        self.box('li', x1, y1, x2, y2)
        self.cuts('mcon', x1, y1, x2, y2, 0.17, 0.19, 0.12)
        self.box('m1', x1, y1, x2, y2)

    def res(self, x, y, w, l):
        """res_high_po of width w (0.35 or 1.41) and body length l, vertical,
        lower left of its poly at (x, y); slot contacts 0.19 x 2.0 at both
        ends as the kit draws them.  Returns the two met1 end boxes."""
        h = l + 2 * 2.08                            # poly: body plus a contact head each end
        self.box('poly', x, y, x + w, y + h)
        self.box('polyres', x, y + 2.08, x + w, y + 2.08 + l)
        self.box('rpm', x - 0.46, y - 0.2, x + w + 0.46, y + h + 0.2)
        self.box('psdm', x - 0.11, y - 0.11, x + w + 0.11, y + h + 0.11)
        self.box('npc', x - 0.095, y - 0.095, x + w + 0.095, y + h + 0.095)
        ends = []
        for yb in (y + 0.08, y + 2.08 + l):         # slot licons touch the body
            ncol = 1 if w < 1 else 2
            for k in range(ncol):
                xc = x + w / 2 if ncol == 1 else x + w / 2 + (k - 0.5) * 0.71
                self.box('licon', xc - 0.095, yb, xc + 0.095, yb + 2.0)
            ylo, yhi = (y, y + 2.16) if yb < y + 1 else (y + l + 2.0, y + h)
            self.box('li', x, ylo, x + w, yhi)
            m = 0.05                                # met1 0.05 in from the head edges
            self.cuts('mcon', x + m, ylo + 0.05, x + w - m, yhi - 0.05, 0.17, 0.19, 0.03)
            self.box('m1', x + m, ylo + 0.025, x + w - m, yhi - 0.025)
            ends.append((x + m, ylo + 0.025, x + w - m, yhi - 0.025))
        return ends

    def mim(self, x, y, w, l, bot='r'):
        """cap_mim_m3_1 w x l: capm on met3 (bottom plate, 0.2 around, and a
        met3 tongue on side bot for its wire), via3 every 1 um into the met4
        top plate.  Returns the met4 and met3 boxes."""
        self.box('capm', x, y, x + w, y + l)
        self.box('m3', x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        self.box('m4', x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        self.cuts('via3', x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.8, 0)
        return (x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195), (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    b = cell.c.dbbox()
    cell.box('bnd', b.left, b.bottom, b.right, b.top)
    cell.ly.write(path)


# =========================================================================
# mixer: Cc (RF, RFM), MP (IFP LOP RFM), MN (IFN LON RFM), SB (BT ENB VDD),
# R1 (BT RFM) 300.5 um and R2 (RFM VSS) 49.3 um of res_high_po_0p35; the
# fast-settle copy (fast_copy): SFE, R1FA, R1FB, R2F, MFM, RIN, RIP
# =========================================================================
def mixer():
    ly = db.Layout()
    ly.dbu = 0.001
    c = Cell(ly, 'mixer')
    # The two switches share one diffusion, RFM in the middle: IFP | LOP | RFM |
    # LON | IFN, mirrored about the axis x = 0: both see the same RFM strip,
    # gate heads and wiring, so their charge injection and Ron match.
    sw = c.mos(-1.0 - 0.15 - SD, 0, 4, 0.15, 2, False, bars='', sds=[SD, 2.0, SD])
    xp, xm, xn = sw['x']
    for g, name, s in ((sw['g'][0], 'LOP', -1), (sw['g'][1], 'LON', 1)):
        gc = g + 0.075                      # gate head: poly neck, pad, licon, li, met1, up to met2
        c.box('poly', g, 4, g + 0.15, 4.3)
        c.box('poly', gc - 0.2, 4.3, gc + 0.2, 4.7)
        c.box('npc', gc - 0.3, 4.2, gc + 0.3, 4.8)
        c.box('licon', gc - 0.085, 4.415, gc + 0.085, 4.585)
        c.stack(gc - 0.2, 4.33, gc + 0.2, 4.67, 'li', 'm1')
        c.box('m1', gc - 0.2, 4.33, gc + 0.2, 6.0)
        c.stack(gc - 0.2, 5.5, gc + 0.2, 6.0, 'm1', 'm2')
        c.pin('m2', name, min(gc, gc + s * 6), 5.5, max(gc, gc + s * 6), 6.0)
    for x, name, s in ((xp, 'IFP', -1), (xn, 'IFN', 1)):   # IF outputs sideways on met2
        c.stack(x - 0.13, 1.2, x + 0.13, 2.8, 'm1', 'm2')
        c.pin('m2', name, min(x, x + s * 6), 1.5, max(x, x + s * 6), 2.5)
    for s in (-1, 1):                       # substrate ties beside the pair, mirrored too
        c.tap(s * 3.0 - 0.4, 0, s * 3.0 + 0.4, 4, False)
        c.box('m1', s * 3.0 - 0.4, -2.5, s * 3.0 + 0.4, 4)
    c.box('m1', -9.5, -2.5, 3.4, -1.7)      # VSS rail
    c.pin('m1', 'VSS', -9.5, -2.5, -8.5, -1.7)
    # Cc 22.21 x 22.21 below the pair, centred on the axis; RFM (its bottom
    # plate, met3) meets the middle strip on the axis
    cw = 22.21
    yc = -4.5 - cw
    c.mim(-cw / 2, yc, cw, cw)
    c.box('m1', xm - 0.3, -1.3, xm + 0.3, 3.98)
    c.stack(xm - 0.3, -1.3, xm + 0.3, -0.7, 'm1', 'm2')
    c.box('m2', xm - 0.3, -4.2, xm + 0.3, -0.7)
    c.stack(xm - 0.3, -4.3, xm + 0.3, -3.7, 'm2', 'm3')
    c.pin('m4', 'RF', -3.0, yc - 4.0, 3.0, yc + 0.195)
    # bias divider, cut in power-down: VDD - SB - BT - R1 - RFM - R2 - VSS.
    # Straight strips in series (no bends, so l is the kit's): R1 in 10, R2 in 2
    n1, n2 = 10, 2
    x0 = cw / 2 + 2.5
    ends = [c.res(x0 + i * 1.0, yc, 0.35, 300.5 / n1 if i < n1 else 49.3 / n2) for i in range(n1 + n2)]
    for i in list(range(n1 - 1)) + [n1]:    # jumpers: R1 alternately top and bottom, R2 at its top
        a, b = ends[i][i % 2 == 0 or i == n1], ends[i + 1][i % 2 == 0 or i == n1]
        c.box('m1', a[0], a[3] - 0.6, b[2], a[3]) if i % 2 == 0 or i == n1 else c.box('m1', a[0], a[1], b[2], a[1] + 0.6)
    a, b = ends[n1 - 1][0], ends[n1][0]     # RFM: R1's last and R2's first bottom ends
    c.box('m1', a[0], a[3] - 0.6, b[2], a[3])
    c.stack(a[0], a[3] - 0.6, b[2], a[3], 'm1', 'm2')
    xr = (a[0] + b[2]) / 2
    c.wire('m2', [(xr, a[3] - 0.3), (xr, -1.0), (xm, -1.0)], 0.6)
    e = ends[n1 + 1][0]                     # R2's far end: VSS, on met2 under Cc to the rail
    c.stack(e[0] - 0.05, e[1], e[2] + 0.05, e[1] + 0.6, "m1", "m2")
    xe = (e[0] + e[2]) / 2
    c.wire('m2', [(xe, e[1] + 0.3), (xe, yc - 2.5), (-9.0, yc - 2.5), (-9.0, -2.1)], 0.5)
    c.stack(-9.3, -2.5, -8.7, -1.7, 'm1', 'm2')
    # SB (BT ENB VDD VDD) right of the divider in its own nwell; BT on met3
    xs, ys = x0 + (n1 + n2) * 1.0 + 2.0, yc - 1.0
    pm = c.mos(xs, ys, 1, 0.15, 1, True, bars='t')
    c.box('nwell', xs - 0.6, ys - 0.6, xs + 3.6, ys + 2.0)
    c.tap(xs + 1.8, ys, xs + 3.0, ys + 1, True)
    bt, vd = pm['x']
    b = ends[0][0]
    c.stack(b[0] - 0.1, b[1], b[2] + 0.1, b[1] + 0.6, 'm1', 'm3')
    c.wire('m3', [((b[0] + b[2]) / 2, b[1] + 0.3), ((b[0] + b[2]) / 2, ys - 1.5), (bt, ys - 1.5)], 0.5)
    c.box('m1', bt - 0.13, ys - 1.8, bt + 0.13, ys + 0.98)
    c.stack(bt - 0.25, ys - 1.8, bt + 0.25, ys - 1.2, 'm1', 'm3')
    c.box('m1', vd - 0.13, ys + 0.3, xs + 3.0, ys + 0.7)
    c.pin('m1', 'VDD', xs + 1.8, ys + 0.2, xs + 3.0, ys + 1.0)
    g = pm['t']
    c.box('m1', g[0], g[1], g[2], g[3] + 1.0)
    c.pin('m1', 'ENB', g[0] - 0.8, g[3] + 0.4, g[2], g[3] + 1.0)
    c.pin('m1', 'ENI', -9.5, 6.5, -8.5, 7.3)   # ENI: a port of the fixed list, unused inside
    fast_copy(c, xs, ys, pm, ends, n1, yc)
    return c


def fast_copy(c, xs, ys, pm, ends, n1, yc):
    """The fast-settle copy of the bias divider (review E3): SFE (FT ENB VDD)
    beside SB in its nwell, RIP (RDB READY VDD) there too; RIN (RDB READY VSS)
    and MFM (FM RDB RFM) to the right with a substrate tie; R1FA, R1FB (30.05 um,
    the main R1's segment) and R2F above SFE. Nets: met2/met3 on pads."""
    def pad(x, y, lo, hi, h=0.25, w=0.25):
        c.stack(x - w, y - h, x + w, y + h, lo, hi)

    def thin(x, y, lo='m1', hi='m2'):              # on a 0.26 um m1 strip
        c.stack(x - 0.13, y - 0.3, x + 0.13, y + 0.3, lo, hi)
    # PMOS row in SB's nwell
    xf, xr = xs + 4.0, xs + 6.4
    sfe = c.mos(xf, ys, 8, 0.35, 1, True, bars='b')
    rip = c.mos(xr, ys, 1, 0.35, 1, True, bars='b')
    c.box('nwell', xs - 0.6, ys - 0.6, xr + 1.7, ys + 8.5)
    s0, s1 = sfe['x']
    r0, r1 = rip['x']
    c.box('m1', xs + 3.0, ys + 0.3, s0 + 0.13, ys + 0.7)          # VDD to SFE's source
    thin(s0, ys + 4.0)                                           # VDD to RIP's source on met2
    thin(r0, ys + 0.5)
    c.wire('m2', [(s0, ys + 4.0), (r0, ys + 4.0), (r0, ys + 0.5)], 0.26)
    # ENB: from SB's gate pin over met2 to SFE's gate bar
    g = pm['t']
    pad(g[2] - 0.3, g[3] + 0.7, 'm1', 'm2')
    bc = (sfe['b'][0] + sfe['b'][2]) / 2
    c.box('m1', bc - 0.15, ys - 1.25, bc + 0.15, sfe['b'][1] + 0.1)
    pad(bc, ys - 1.0, 'm1', 'm2')
    c.wire('m2', [(g[2] - 0.3, g[3] + 0.7), (xf - 0.4, g[3] + 0.7), (xf - 0.4, ys - 1.0), (bc, ys - 1.0)], 0.3)
    # NMOS: RIN (gate READY, bar below), MFM (gate RDB, bar above)
    xn, xm = xr + 3.0, xr + 4.8
    rin = c.mos(xn, ys, 0.5, 0.15, 1, False, bars='b')
    mfm = c.mos(xm, ys, 1, 0.15, 1, False, bars='t')
    n0, n1s = rin['x']
    m0, m1s = mfm['x']
    xt = xm + 1.8                                                # substrate tie (VSS)
    c.tap(xt - 0.4, ys + 0.2, xt + 0.4, ys + 1.8, False)
    # READY: both gate bars below, met3, pin
    for bar in (rip['b'], rin['b']):
        xc = (bar[0] + bar[2]) / 2
        c.box('m1', xc - 0.15, ys - 1.75, xc + 0.15, bar[1] + 0.1)
        pad(xc, ys - 1.5, 'm1', 'm3')
    xa = (rip['b'][0] + rip['b'][2]) / 2
    xb = (rin['b'][0] + rin['b'][2]) / 2
    c.wire('m3', [(xa, ys - 1.5), (xb, ys - 1.5), (xb, ys - 3.2)], 0.4)
    c.pin('m3', 'READY', xb - 0.25, ys - 3.5, xb + 0.25, ys - 2.9)
    # RDB: RIP's and RIN's drains up to met3 at ys + 2, MFM's gate bar up to it
    for x, top in ((r1, ys + 0.98), (n1s, ys + 0.48)):
        c.box('m1', x - 0.13, top - 0.1, x + 0.13, ys + 2.25)
        pad(x, ys + 2.0, 'm1', 'm3')
    mc = (mfm['t'][0] + mfm['t'][2]) / 2
    c.box('m1', mc - 0.15, mfm['t'][3] - 0.1, mc + 0.15, ys + 2.25)
    pad(mc, ys + 2.0, 'm1', 'm3')
    c.wire('m3', [(r1, ys + 2.0), (mc, ys + 2.0)], 0.4)
    # MFM's strips down: m0 RFM, m1s FM
    c.box('m1', m0 - 0.13, ys - 1.8, m0 + 0.13, ys + 0.1)
    c.box('m1', m1s - 0.13, ys - 3.1, m1s + 0.13, ys + 0.1)
    thin(m0, ys - 1.5)
    thin(m1s, ys - 2.8)
    # RFM: the main divider's tap (R1's last, R2's first bottom end) up to met3
    a, b = ends[n1 - 1][0], ends[n1][0]
    c.stack(a[0], a[3] - 0.6, b[2], a[3], 'm2', 'm3')
    yr = a[3] - 0.3
    xR = xm + 2.7
    pad(xR, yr, 'm2', 'm3')
    c.wire('m3', [((a[0] + b[2]) / 2, yr), (xR, yr)], 0.4)
    c.wire('m2', [(xR, yr), (xR, ys - 1.5), (m0, ys - 1.5)], 0.3)
    # VSS: RIN's source and the tie on met2; R2F's far end; the main VSS below
    c.box('m1', n0 - 0.13, ys + 0.38, n0 + 0.13, ys + 1.4)
    thin(n0, ys + 1.1)
    pad(xt, ys + 1.1, 'm1', 'm2')
    xv = xr + 2.3
    c.wire('m2', [(xv, ys + 1.1), (xt, ys + 1.1)], 0.3)
    # resistors above SFE: R1FA's bottom end on FT (SFE's drain strip)
    yres = ys + 10.0
    rx0 = s1 - 0.175
    fa = c.res(rx0, yres, 0.35, 30.05)
    fb = c.res(rx0 + 1.0, yres, 0.35, 30.05)
    f2 = c.res(rx0 + 2.0, yres, 0.35, 9.31)
    c.box('m1', s1 - 0.13, ys + 7.9, s1 + 0.13, yres + 1.0)       # FT
    t1, t2 = fa[1], fb[1]
    c.box('m1', t1[0], t1[3] - 0.6, t2[2], t1[3])               # FA: tops of R1FA, R1FB
    u1, u2 = fb[0], f2[0]
    c.box('m1', u1[0], u1[3] - 0.6, u2[2], u1[3])               # FM: bottoms of R1FB, R2F
    xfm, yfm = (u1[0] + u2[2]) / 2, u1[3] - 0.3
    pad(xfm, yfm, 'm1', 'm3', h=0.25, w=0.3)
    xF = xm + 3.7
    pad(xF, yfm, 'm2', 'm3')
    c.wire('m3', [(xfm, yfm), (xF, yfm)], 0.4)
    c.wire('m2', [(xF, yfm), (xF, ys - 2.8), (m1s, ys - 2.8)], 0.3)
    v2 = f2[1]                                                  # R2F's far end: VSS
    c.box('m1', v2[0], v2[1], xv + 0.13, v2[1] + 0.6)
    thin(xv, v2[1] + 0.3)
    c.wire('m2', [(xv, v2[1] + 0.3), (xv, ys + 1.1)], 0.26)
    # the tie to the main VSS: its met2 below Cc, down and across, met1 up to the tie
    e = ends[n1 + 1][0]
    xe = (e[0] + e[2]) / 2
    c.wire('m2', [(xe, yc - 2.5), (xe, ys - 4.5), (xt, ys - 4.5)], 0.5)
    pad(xt, ys - 4.5, 'm1', 'm2')
    c.box('m1', xt - 0.15, ys - 4.75, xt + 0.15, ys + 0.3)


# =========================================================================
# lna: the PMOS bias array, the NMOS row (M3/M4, M1, M2, switches), the
# resistors and the MIM caps; names as in cells/lna.spice
# =========================================================================
PX = 5.8                                            # unit pitch in the array


def legs():
    """(name, units, drain, switch gate, source node) of every leg"""
    out = [('D', 1, 'IBN', 'ENB', 'SD'), ('V', 1, 'G2', 'ENB', 'SV'), ('F', N_FIXED, 'NB', 'ENB', 'SF')]
    src = ['S0', 'S1', 'S2B', 'S3']
    return out + [('B%d' % k, n, 'NB', 'TB%d' % k, src[k]) for k, n in enumerate(N_BITS)]


def centroid():
    """Common-centroid, interdigitated assignment on an odd number of columns
    (ROWS is odd too), so the array has a centre place: the diode (D, one
    unit, the mirror's input) sits on it, so its centroid is the centre; every
    other leg takes pairs of units that mirror through the centre (so each
    centroid is the centre), except the one-unit G2 leg (V), which only sets a
    bias voltage: it takes the pair nearest the centre, its mirror place a
    dummy; the other pairs go, in raster order, to the leg furthest behind its
    share."""
    lg = legs()
    n = sum(u for _, u, *_ in lg)
    cols = -(-n // ROWS)
    cols += 1 - cols % 2
    assert ROWS % 2 == 1, 'the diode needs a centre place: ROWS must be odd'
    grid = [[None] * cols for _ in range(ROWS)]
    mirror = lambda r, c: (ROWS - 1 - r, cols - 1 - c)
    pairs = [((r, c), mirror(r, c)) for r in range(ROWS) for c in range(cols) if (r, c) < mirror(r, c)]
    cr, cc = (ROWS - 1) // 2, (cols - 1) // 2
    grid[cr][cc] = 'D'
    near = min(pairs, key=lambda p: (abs(p[0][0] - cr) + abs(p[0][1] - cc), p[0][1]))
    pairs.remove(near)
    grid[near[0][0]][near[0][1]] = 'V'
    left = {name: u // 2 for name, u, *_ in lg if name not in 'DV'}
    for p, q in pairs:
        todo = [k for k in left if left[k] > 0]
        if not todo:
            break                                   # spare places stay dummies
        k = max(todo, key=lambda k: (left[k] / dict((a, b) for a, b, *_ in lg)[k], dict((a, b) for a, b, *_ in lg)[k]))
        left[k] -= 1
        grid[p[0]][p[1]] = grid[q[0]][q[1]] = k
    assert not any(left.values()), 'the array has too few places'
    return grid


def lna():
    ly = db.Layout()
    ly.dbu = 0.001
    c = Cell(ly, 'lna')
    info = {name: (dr, gate, src) for name, u, dr, gate, src in legs()}
    grid = centroid()
    cols = len(grid[0])
    # ---- PMOS array. Column x: tap | dummy | half | tap | half | dummy | tap
    xcol, x = [], 0.0
    taps = [x]
    x += 2.0
    dum = [x]
    x += PX
    off = (2 * cols) % 3                            # tie gaps k and cols - k both taken: a symmetric set
    for k in range(cols):
        if k % 3 == off and k > 0:                  # well ties every 3 columns (LU.3: < 15 um), symmetric
            taps.append(x + 0.2)
            x += 2.0
        xcol.append(x)
        x += PX
    dum.append(x)
    x += PX
    taps.append(x + 0.2)
    WA = x + 1.5
    trunks = {}                                     # net -> list of (y0, y1) bus rows, for the trunks at x < 0
    yrow = 0.0
    rows = []
    for r in range(ROWS):
        names = [grid[r][k] for k in range(cols)]
        used = [n for n in names if n]
        drains = sorted({info[n][0] for n in used}, key=['NB', 'IBN', 'G2'].index)
        srcs = sorted({info[n][2] for n in used})
        gates = sorted({info[n][1] for n in used})
        yd = yrow + 0.9                             # mirror diffusion, 8 um fingers
        bus = {'IBN_g': yd - 0.55}
        yb = yd + 8.5
        for n in drains + srcs + ['VDD']:
            bus[n] = yb
            yb += 0.8
        ysw = yb + 0.4                              # switch diffusion, 2 um fingers
        yb = ysw + 3.1
        for n in gates:
            bus[n] = yb
            yb += 0.8
        ytop = yb + 0.2
        rows.append((yrow, ytop, bus))
        for n, yy in bus.items():                   # buses on met2, the length of the row
            h = 0.42
            c.box('m2', -17.0, yy, WA - 0.5, yy + h)
            trunks.setdefault(n.replace('_g', ''), []).append(yy)
        for k, n in enumerate(names + [None, None]):
            ux = xcol[k] if k < cols else dum[k - cols]
            m = c.mos(ux, yd, 8, 2, 2, True, bars='b')
            xs = m['x']
            if n is None:                           # dummy: every terminal on VDD
                for xx in xs:
                    c.box('m1', xx - 0.13, yd - 0.3, xx + 0.13, yd + 0.1)
                c.box('m1', xs[0] - 0.13, yd, xs[0] + 0.13, bus['VDD'] + 0.42)
                c.stack(xs[0] - 0.18, bus['VDD'], xs[0] + 0.18, bus['VDD'] + 0.42, 'm1', 'm2')
                continue
            dr, gt, sr = info[n]
            c.stack(ux + 1.5, yd - 0.51, ux + 3.5, yd - 0.17, 'm1', 'm2')        # gate: IBN
            c.box('m1', xs[1] - 0.13, yd + 7.9, xs[1] + 0.13, bus[dr] + 0.42)     # drain up to its bus
            c.stack(xs[1] - 0.18, bus[dr], xs[1] + 0.18, bus[dr] + 0.42, 'm1', 'm2')
            for xx in (xs[0], xs[2]):                                           # sources up to the leg's node
                c.box('m1', xx - 0.13, yd + 7.9, xx + 0.13, bus[sr] + 0.42)
                c.stack(xx - 0.18, bus[sr], xx + 0.18, bus[sr] + 0.42, 'm1', 'm2')
            sw = c.mos(ux + 1.85, ysw, 2, 0.3, 2, True, bars='t')                 # the unit's source switch, L = 0.3 (E6)
            v0, sn, v1 = sw['x']
            for xx in (v0, v1):
                c.box('m1', xx - 0.13, bus['VDD'], xx + 0.13, ysw + 0.1)
                c.stack(xx - 0.18, bus['VDD'], xx + 0.18, bus['VDD'] + 0.42, 'm1', 'm2')
            c.box('m1', sn - 0.13, bus[sr], sn + 0.13, ysw + 0.1)
            c.stack(sn - 0.18, bus[sr], sn + 0.18, bus[sr] + 0.42, 'm1', 'm2')
            gb = sw['t']
            c.box('m1', sn - 0.18, gb[1], sn + 0.18, bus[gt] + 0.42)
            c.stack(sn - 0.18, bus[gt], sn + 0.18, bus[gt] + 0.42, 'm1', 'm2')
        yrow = ytop
    HA = yrow
    c.box('nwell', -0.5, -0.6, WA, HA + 0.4)
    for tx in taps:                                 # well ties: full-height columns, on the VDD buses
        c.tap(tx, 0.0, tx + 0.9, HA - 0.2, True)
        for y0, y1, bus in rows:
            c.stack(tx, bus['VDD'], tx + 0.9, bus['VDD'] + 0.42, 'm1', 'm2')
    tx = {n: -16.5 + i * 1.0 for i, n in enumerate(TRUNK_NETS)}
    # ---- left of the trunks: the four TRIM inverters and MPPD (IBN ENI VDD),
    # each with its output on met2 across a row's mirror zone, where no bus runs
    xn, xp, xvss, xvdd = -29.0, -22.0, -31.0, -19.0
    slots = [(r, dy) for dy in (1.5, 5.0) for r in range(ROWS)]
    ys_left = []
    for k, (r, dy) in enumerate(slots[:5]):
        yk = rows[r][0] + 0.9 + dy
        ys_left.append(yk)
        pm = c.mos(xp, yk, 1.0 if k == 4 else 0.84, 0.15, 1, True, bars='t')   # MPPD 1/0.15, inverters 0.84/0.15
        c.tap(xp + 1.7, yk, xp + 2.5, yk + 0.84, True)                       # well tie
        c.box('m1', pm['x'][1] - 0.13, yk - 0.7, pm['x'][1] + 0.13, yk + 0.1)   # source: VDD, below
        c.box('m1', pm['x'][1] - 0.13, yk - 0.7, xvdd + 0.3, yk - 0.3)          # the output's met2
        c.box('m1', xp + 1.7, yk - 0.7, xp + 2.5, yk + 0.84)
        c.stack(xvdd - 0.3, yk - 0.8, xvdd + 0.3, yk - 0.2, 'm1', 'm3')
        out = 'IBN' if k == 4 else 'TB%d' % k
        c.stack(pm['x'][0] - 0.18, yk + 0.21, pm['x'][0] + 0.18, yk + 0.63, 'm1', 'm2')
        c.box('m2', pm['x'][0] - 0.18, yk + 0.21, tx[out], yk + 0.63)
        trunks.setdefault(out, []).append(yk + 0.21)
        g = pm['t']
        name = 'ENI' if k == 4 else 'TRIM%d' % k
        if k < 4:                                   # the inverter's NMOS, drains joined on met2
            nm = c.mos(xn, yk + 0.42, 0.42, 0.15, 1, False, bars='t')
            c.tap(xn - 1.4, yk + 0.42, xn - 0.6, yk + 0.84, False)
            c.box('m1', xvss - 0.3, yk + 0.44, nm['x'][0] + 0.13, yk + 0.82)    # source: VSS
            c.stack(xvss - 0.3, yk + 0.25, xvss + 0.3, yk + 0.85, "m1", "m3")
            c.stack(nm['x'][1] - 0.18, yk + 0.21, nm['x'][1] + 0.18, yk + 0.84, 'm1', 'm2')
            c.box('m2', nm['x'][1] - 0.18, yk + 0.21, pm['x'][0], yk + 0.63)
            c.box('m1', nm['t'][0], nm['t'][1], g[2], nm['t'][3])
        c.box('m1', xvss - 2.5, g[1], g[2], g[3])
        c.pin('m1', name, xvss - 2.5, g[1], xvss - 1.5, g[3])
    c.box('nwell', xp - 0.6, min(ys_left) - 0.6, xvdd + 0.6, max(ys_left) + 2.0)
    c.box('m3', xvdd - 0.3, min(ys_left) - 0.8, xvdd + 0.3, max(ys_left) + 0.8)
    yvd = ys_left[1] + 2.0                          # VDD column to the VDD trunk, in a mirror zone
    c.stack(xvdd - 0.3, yvd, xvdd + 0.3, yvd + 0.5, 'm2', 'm3')
    c.box('m2', xvdd - 0.3, yvd, tx['VDD'], yvd + 0.42)
    trunks['VDD'].append(yvd)
    # ---- trunks: met3 columns left of the array join each net's buses (via2)
    for n, ys in trunks.items():
        x0 = tx[n]
        for yy in ys:
            c.stack(x0 - 0.25, yy - 0.04, x0 + 0.25, yy + 0.46, 'm2', 'm3')
        c.box('m3', x0 - 0.25, min(ys) - 0.04, x0 + 0.25, max(ys) + 0.46)
    # ---- NMOS row above the array; a substrate tie rail (VSS) between
    for n in ('IBN', 'ENB', 'VDD'):
        c.pin('m3', n, tx[n] - 0.25, min(trunks[n]), tx[n] + 0.25, min(trunks[n]) + 0.5)
    yV = HA + 2.5
    c.box('m3', xvss - 0.3, min(ys_left), xvss + 0.3, yV + 0.9)            # VSS column of the inverters
    c.stack(xvss - 0.3, yV, xvss + 0.3, yV + 0.9, 'm2', 'm3')
    c.tap(-17.5, yV, 78.0, yV + 0.9, False)
    c.stack(-17.5, yV, 78.0, yV + 0.9, 'm1', 'm2')
    yN = HA + 6.0
    rG2, rNB, rENB = yN + 6.0, yN + 7.0, yN + 8.0    # channel rails on met2, fed by the trunks
    for n, yy in (('G2', rG2), ('NB', rNB), ('ENB', rENB)):
        c.box('m3', tx[n] - 0.25, max(trunks[n]), tx[n] + 0.25, yy + 0.5)
        c.stack(tx[n] - 0.25, yy, tx[n] + 0.25, yy + 0.5, 'm2', 'm3')
        c.box('m2', tx[n] - 0.25, yy, 76.0, yy + 0.5)
    # switches: MNPD (NB ENB VSS), MGPD (G2 ENB VSS), M5 (G2 G2 R5T), gate bars on top
    sm = {}
    for name, x0 in (('MNPD', 2.0), ('MGPD', 5.0), ('M5', 8.0)):
        m = c.mos(x0, yN, 1, 0.15, 1, False, bars='t')
        sm[name] = m
        d, s_ = m['x']
        g = m['t']
        gnet = {'MNPD': rENB, 'MGPD': rENB, 'M5': rG2}[name]
        c.box('m1', g[0], g[1], g[0] + 0.36, gnet + 0.5)
        c.stack(g[0], gnet, g[0] + 0.36, gnet + 0.5, 'm1', 'm2')
        if name == 'M5':                            # diode: drain to its gate bar; source down to R5 via met3
            c.box('m1', d - 0.13, yN + 0.9, d + 0.13, g[3])
            c.box('m1', s_ - 0.13, yN - 1.5, s_ + 0.13, yN + 0.98)
            c.stack(s_ - 0.25, yN - 1.6, s_ + 0.35, yN - 1.0, 'm1', 'm3')
            continue
        c.box('m1', s_ - 0.13, yV + 0.45, s_ + 0.13, yN + 0.98)             # source down to VSS
        c.box('m1', d - 0.13, yN - 1.2, d + 0.13, yN + 0.98)                # drain down, then met3 up
        c.stack(d - 0.35, yN - 1.7, d + 0.15, yN - 1.1, 'm1', 'm3')
        dnet = rNB if name == 'MNPD' else rG2
        c.box('m3', d - 0.35, yN - 1.7, d + 0.15, dnet + 0.5)
        c.stack(d - 0.35, dnet, d + 0.15, dnet + 0.5, 'm2', 'm3')
    # M3 (Y NB VSS) and M4 (NB G2 Y) on one diffusion sharing Y, dummies at
    # both ends; both gate bars on top (NB, G2)
    assert M3_NF % 2 == 1, 'M3 must end on a Y strip, which M4 shares'
    x34 = 14.0
    nf = M3_NF + M4_NF + 2
    m = c.mos(x34, yN, 4, 0.15, nf, False, bars=[(1, M3_NF, 't'), (M3_NF + 1, M3_NF + M4_NF, 't')], dummy=True)
    xs = m['x']
    b3, b4 = m['bars'][0], m['bars'][1]
    c.box('m1', b3[0], b3[1], b3[0] + 0.36, rNB + 0.5)
    c.stack(b3[0], rNB, b3[0] + 0.36, rNB + 0.5, 'm1', 'm2')
    c.box('m1', b4[2] - 0.36, b4[1], b4[2], rG2 + 0.5)
    c.stack(b4[2] - 0.36, rG2, b4[2], rG2 + 0.5, 'm1', 'm2')
    bY, bS, bN = yN + 0.3, yN + 1.6, yN + 2.9        # buses over the fingers: Y, VSS, NB
    for i in range(1, nf):
        net = ('VSS' if i % 2 else 'Y') if i <= M3_NF + 1 else ('Y' if (i - M3_NF - 1) % 2 == 0 else 'NB')
        yy = {'Y': bY, 'VSS': bS, 'NB': bN}[net]
        c.stack(xs[i] - 0.13, yy, xs[i] + 0.13, yy + 0.8, 'm1', 'm2')
    xe = x34 + m['W']
    c.box('m2', xs[1] - 0.13, bY, xs[nf - 1] + 0.13, bY + 0.8)
    c.box('m2', x34 - 1.0, bS, xs[M3_NF] + 0.13, bS + 0.8)
    c.box('m2', xs[M3_NF + 1] - 0.13, bN, xe + 1.2, bN + 0.8)
    c.box('m2', x34 - 1.0, yV, x34 - 0.2, bS + 0.8)                          # VSS down to the rail
    c.stack(xe + 0.4, bN, xe + 1.2, bN + 0.8, 'm2', 'm3')                   # NB up to its rail
    c.box('m3', xe + 0.4, bN, xe + 1.2, rNB + 0.5)
    c.stack(xe + 0.4, rNB, xe + 1.2, rNB + 0.5, 'm2', 'm3')
    # M1: 37 fingers, gate bars at both ends joined on the left (G1);
    # buses over the fingers: SRC below, D1 above, out to the right
    x1 = 30.0
    m1 = c.mos(x1, yN, 4, 0.15, 37, False, bars='bt')
    xs1 = m1['x']
    c.box('m1', x1 - 0.9, m1['b'][1], m1['b'][0] + 0.1, m1['b'][3])
    c.box('m1', x1 - 0.9, m1['t'][1], m1['t'][0] + 0.1, m1['t'][3])
    c.box('m1', x1 - 0.9, m1['b'][1], x1 - 0.4, m1['t'][3])
    for i, xx in enumerate(xs1):
        yy = yN + 0.4 if i % 2 == 0 else yN + 2.4
        c.stack(xx - 0.13, yy, xx + 0.13, yy + 1.2, 'm1', 'm2')
    x1e = x1 + m1['W']
    c.box('m2', xs1[0] - 0.13, yN + 0.4, x1e + 3.5, yN + 1.6)              # SRC
    c.box('m2', xs1[1] - 0.13, yN + 2.4, x1e + 2.0, yN + 3.6)              # D1
    c.pin('m2', 'D1', x1e + 1.0, yN + 2.4, x1e + 2.0, yN + 3.6)
    c.stack(x1e + 2.7, yN + 0.4, x1e + 3.5, yN + 1.6, 'm2', 'm3')
    xsrc = x1e + 3.1
    # M2: 15 fingers, gate bar on top (G2); S2 and OUT buses
    x2 = x1e + 7.0
    m2 = c.mos(x2, yN, 4, 0.15, 15, False, bars='t')
    xs2 = m2['x']
    g = m2['t']
    c.box('m1', g[0], g[1], g[0] + 0.36, rG2 + 0.5)
    c.stack(g[0], rG2, g[0] + 0.36, rG2 + 0.5, 'm1', 'm2')
    for i, xx in enumerate(xs2):
        yy = yN + 0.4 if i % 2 == 0 else yN + 2.4
        c.stack(xx - 0.13, yy, xx + 0.13, yy + 1.2, 'm1', 'm2')
    x2e = x2 + m2['W']
    c.box('m2', x2 - 1.5, yN + 0.4, xs2[-1] + 0.13, yN + 1.6)               # S2
    c.pin('m2', 'S2', x2 - 1.5, yN + 0.4, x2 - 0.5, yN + 1.6)
    c.box('m2', xs2[1] - 0.13, yN + 2.4, x2e + 2.0, yN + 3.6)              # OUT
    c.stack(x2e + 1.2, yN + 2.4, x2e + 2.0, yN + 3.6, 'm2', 'm3')
    xout = x2e + 1.6
    # ---- resistors in the channel above the rails
    yR = yN + 9.5
    rb = c.res(26.0, yR, 0.35, 14.1)                # RB: NB (bottom) to G1 (top)
    c.box('m1', rb[0][0], rNB, rb[0][2], rb[0][3])
    c.stack(rb[0][0] - 0.05, rNB, rb[0][2] + 0.05, rNB + 0.5, 'm1', 'm2')
    r5 = [c.res(9.0 + i, yR, 0.35, 20.0) for i in range(2)]                 # R5: 40 in two strips
    c.box('m1', r5[0][1][0], r5[0][1][3] - 0.6, r5[1][1][2], r5[0][1][3])
    c.stack(r5[0][0][0] - 0.05, r5[0][0][1], r5[0][0][2] + 0.05, r5[0][0][1] + 0.6, 'm1', 'm3')
    s5 = sm['M5']['x'][1]
    c.wire('m3', [(s5 + 0.05, yN - 1.3), (s5 + 0.05, yN - 2.2), (7.0, yN - 2.2), (7.0, yR + 0.3), (r5[0][0][0] + 0.125, yR + 0.3)], 0.5)
    c.box('m1', r5[1][0][0], yV + 0.4, r5[1][0][2], r5[1][0][3])           # R5's far end down to VSS
    # RC: CTB's return to VSSRF, five res_high_po_5p73 of l = 0.5 side by side
    # right of M2 (about 21 ohm; l = 0.6, since Magic takes 0.08 um of each end
    # of the body as contact: l = 0.5 reads under its 0.35 um minimum); bottom
    # ends VSSRF, top ends CTB
    rc = [c.res(69.0 + 6.4 * k, yR, 5.73, 0.6) for k in range(5)]
    # ---- MIM caps in a row above the channel
    yC = yR + 30.0
    cnb_t, cnb_b = c.mim(-50.0, yC, 22.21, 22.21)
    cg2_t, cg2_b = c.mim(-25.0, yC, 22.21, 22.21)
    cb_t, cb_b = c.mim(0.0, yC, 57.3, 57.3)
    cd_t, cd_b = c.mim(59.5, yC, 13.67, 13.67)
    ct_t, ct_b = c.mim(76.0, yC, 14.67, 14.67)      # CTA: OUT to VSSRF
    ctb_t, ctb_b = c.mim(93.0, yC, 14.67, 14.67)    # CTB: OUT to CTB (RC to VSSRF)
    xr = ctb_b[2]                                   # the cell's right edge
    # G1: CB's bottom plate down (met3) to M1's gate strap, RB's top, and Cd's top plate
    xg = x1 - 0.65
    c.box('m3', xg - 2.25, yN + 1.0, xg + 0.25, yC)                      # G1 feed 2.5 um wide (RF wire, docs/layout.md)
    c.stack(x1 - 0.9, yN + 1.0, x1 - 0.4, yN + 3.0, 'm1', 'm3')
    c.box('m1', rb[1][0], rb[1][1], xg + 0.25, rb[1][1] + 0.6)
    c.stack(xg - 0.25, rb[1][1], xg + 0.25, rb[1][1] + 0.6, 'm1', 'm3')
    yg = yC - 5.0
    c.stack(xg - 0.25, yg, xg + 0.25, yg + 0.5, 'm3', 'm4')
    xcd = cd_t[0] + 1.0
    c.wire('m4', [(xg, yg + 0.25), (xcd, yg + 0.25), (xcd, cd_t[1] + 1.0)], 0.5)
    # SRC: M1's source bus to Cd's bottom plate (met3)
    c.wire('m3', [(xsrc, yN + 1.0), (xsrc, yC - 3.0), (cd_b[2] - 1.0, yC - 3.0), (cd_b[2] - 1.0, yC)], 2.0)   # RF wire, 2 um
    c.pin('m3', 'SRC', xsrc - 0.3, yN + 4.5, xsrc + 0.3, yN + 5.5)
    # OUT: M2's drain bus up (met3, then met4) to CTA's top plate; CTB's top
    # plate joined to CTA's on met4 across the gap between them
    c.box('m3', xout - 1.0, yN + 2.0, xout + 1.0, yR + 3.6)                  # RF wire, 2 um
    c.stack(xout - 1.0, yR + 3.0, xout + 1.0, yR + 3.6, 'm3', 'm4')
    c.wire('m4', [(xout, yR + 3.3), (xout, yC - 2.0), (ct_t[0] + 1.0, yC - 2.0), (ct_t[0] + 1.0, ct_t[1] + 1.0)], 2.0)
    c.box('m4', ct_t[2] - 1.0, ct_t[1] + 5.0, ctb_t[0] + 1.0, ct_t[1] + 9.0)
    c.pin('m3', 'OUT', xout - 0.3, yN + 4.5, xout + 0.3, yN + 5.5)
    # RC: top ends joined on met1, up on met3 to CTB's bottom plate
    t0, t4 = rc[0][1], rc[-1][1]
    c.box('m1', t0[0], t4[3] - 0.6, t4[2], t4[3])
    xcb = rc[-1][1][0] + 2.0
    c.stack(xcb, t4[3] - 0.6, xcb + 1.0, t4[3], 'm1', 'm3')
    c.box('m3', xcb, t4[3] - 0.6, xcb + 1.0, ctb_b[1] + 0.5)
    # RC: bottom ends joined on met1, down to the VSSRF rail at yV
    b0, b4 = rc[0][0], rc[-1][0]
    c.box('m1', b0[0], b0[1], b4[2], b0[1] + 0.6)
    for xv in (79.0, b4[2] - 3.0):                  # right of the tie rail's own met1/met2 stack
        c.box('m1', xv, yV, xv + 1.0, b0[1] + 0.6)
        c.stack(xv, yV, xv + 1.0, yV + 0.9, 'm1', 'm2')
    # bottom plates of CTA, Cnb, Cg2: VSSRF, down to a met2 rail under the caps row
    yS = yC - 7.0
    c.box('m2', -50.0, yS, xr, yS + 0.8)
    for b in (ct_b, cnb_b, cg2_b):
        xb = b[2] - 2.0
        c.box('m3', xb - 0.4, yS, xb + 0.4, b[1] + 0.5)
        c.stack(xb - 0.4, yS, xb + 0.4, yS + 0.8, 'm2', 'm3')
    for xb in (-50.0, xr - 0.8):                    # the rail down to the tie rail at both ends
        c.box('m3', xb, yV, xb + 0.8, yS + 0.8)
        c.stack(xb, yS, xb + 0.8, yS + 0.8, 'm2', 'm3')
        c.stack(xb, yV, xb + 0.8, yV + 0.9, 'm2', 'm3')
    c.box('m2', -50.0, yV, -17.5, yV + 0.9)
    c.box('m2', 78.0, yV, xr, yV + 0.9)
    c.pin('m2', 'VSSRF', -49.0, yV, -48.0, yV + 0.9)                  # the cell's one ground, the LNA's RF ground (E1)
    # top plate of Cnb (NB) down on met4 to its rail
    for t_, yy, n in ((cnb_t, rNB, 'NB'),):
        xt = t_[0] + 2.0
        c.box('m4', xt - 0.3, yy, xt + 0.3, t_[1] + 1.0)
        c.stack(xt - 0.3, yy, xt + 0.3, yy + 0.5, 'm2', 'm4')
        c.box('m2', xt - 0.3, yy, tx[n], yy + 0.5)
    # Cg2's damping (E1): RG2A and RG2B, res_high_po_5p73 of l = 1 side by
    # side in the channel left of the NMOS row; bottom ends G2 (met3 down to
    # the G2 rail), top ends G2C (met4 up to Cg2's top plate)
    rg = [c.res(x_, yR, 5.73, 5.0) for x_ in (-19.0, -12.6)]
    b0, b1 = rg[0][0], rg[1][0]
    c.box('m1', b0[0], b0[1], b1[2], b0[1] + 0.6)
    c.stack(-10.0, b0[1], -9.4, b0[1] + 0.6, 'm1', 'm3')
    c.box('m3', -10.0, rG2, -9.4, b0[1] + 0.6)
    c.stack(-10.0, rG2, -9.4, rG2 + 0.5, 'm2', 'm3')
    t0, t1 = rg[0][1], rg[1][1]
    c.box('m1', t0[0], t1[3] - 0.6, t1[2], t1[3])
    c.stack(-16.6, t0[3] - 0.7, -15.9, t0[3], 'm1', 'm4')
    c.box('m4', -16.6, t0[3] - 0.7, -15.9, cg2_t[1] + 1.0)
    # RFG: CB's top plate
    c.pin('m4', 'RFG', cb_t[0] + 1.0, cb_t[1] + 1.0, cb_t[0] + 3.0, cb_t[1] + 3.0)
    return c, trunks, rows, HA, WA, tx, yV


TRUNK_NETS = ['IBN', 'NB', 'G2', 'VDD', 'ENB', 'TB0', 'TB1', 'TB2', 'TB3', 'SF', 'S0', 'S1', 'S2B', 'S3', 'SD', 'SV']


if __name__ == '__main__':
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
    write(mixer(), 'build/gds/mixer.gds')
    write(lna()[0], 'build/gds/lna.gds')
