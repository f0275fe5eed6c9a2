#!/usr/bin/env python3
"""Picture of the drawn core: build/gds/lna.gds and mixer.gds, side by side, to
docs/img/core.png (wells, diffusion, poly, met1 to met4 and the MIM layer;
cuts left out).  Run after `make gds`: python3 layout/plot.py (klayout and matplotlib)"""
import klayout.db as db
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [((64, 20), 'nwell', '#e8e0a0'), ((65, 20), 'diff', '#4caf50'), ((65, 44), 'tap', '#2e7d32'),
          ((66, 20), 'poly', '#d32f2f'), ((68, 20), 'met1', '#1e88e5'), ((69, 20), 'met2', '#8e24aa'),
          ((70, 20), 'met3', '#00897b'), ((89, 44), 'capm', '#ff8f00'), ((71, 20), 'met4', '#6d4c41')]

fig, axes = plt.subplots(1, 2, figsize=(10, 5.2), gridspec_kw={'width_ratios': [3, 1]})
for ax, name in zip(axes, ('lna', 'mixer')):
    ly = db.Layout()
    ly.read('build/gds/%s.gds' % name)
    top = ly.top_cell()
    for (l, d), lname, col in LAYERS:
        reg = db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
        polys = [[(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()] for poly in reg.each()]
        ax.add_collection(PolyCollection(polys, facecolor=col, edgecolor='none', alpha=0.45, label=lname))
    b = top.dbbox()
    ax.set_xlim(b.left - 2, b.right + 2)
    ax.set_ylim(b.bottom - 2, b.top + 2)
    ax.set_aspect('equal')
    ax.set_title('%s (%.0f x %.0f um)' % (name, b.width(), b.height()), fontsize=9)
    ax.tick_params(labelsize=7)
axes[1].legend(loc='upper center', bbox_to_anchor=(0.5, -0.12), fontsize=6, ncol=3)
fig.tight_layout()
fig.savefig('docs/img/core.png', dpi=90)
