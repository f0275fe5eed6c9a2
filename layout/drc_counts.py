#!/usr/bin/env python3
"""Counts of a KLayout DRC report (.lyrdb): one line per rule that has
items, 'CELL RULE COUNT', or 'CELL none' for a clean report.  Used by
`make lydrc` on the kit's sky130A.lydrc run with its FEOL group on.
A missing or unreadable report is an error (exit 1), never a clean cell.
Run: python3 layout/drc_counts.py CELL=REPORT.lyrdb [...]"""
import sys
import klayout.rdb as rdb


def counts(path):
    """{rule: number of items} of the report at path; raises on a bad file"""
    db = rdb.ReportDatabase('')
    db.load(path)                       # raises on a missing or garbled file
    return {c.name(): c.num_items() for c in db.each_category() if c.num_items()}


def main(args):
    if not args:
        sys.exit('usage: drc_counts.py CELL=REPORT.lyrdb [...]')
    for a in args:
        cell, _, path = a.partition('=')
        try:
            n = counts(path)
        except Exception as e:          # noqa: BLE001 - any failure to read is an error
            sys.exit(f'{cell}: report {path} unreadable: {e}')
        print('\n'.join(f'{cell} {r} {k}' for r, k in sorted(n.items())) or f'{cell} none')


if __name__ == '__main__':
    main(sys.argv[1:])
