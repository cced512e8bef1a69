#!/usr/bin/env python3
"""Latch-up tie distances of a drawn cell, measured for every part of each active region.

The SG13G2 layout rules (section 7.2, Latch-up) limit the space from any part of N+ Activ
outside NWell to a substrate tie (LU.b) and from any part of P+ Activ inside NWell to a well
tie (LU.a) to 20 um. The kit's deck tests whether each N+ shape touches the 20 um zone of a tie,
so a long shape with one end near a tie passes it. This script measures the farthest point of
every shape from its nearest tie instead.

    latchup.py LAYOUT.gds [--top CELL] [--rules LU.b,LU.a] [--reach 20]

Run with a Python that has KLayout's module (PYTHON_EXE). Exit 0 when every rule measured at
least one part and one tie and no part lies beyond the reach, 1 when a part does, 2 when the
layout can't be measured.
"""

import argparse
import math
import os
import sys

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
CIRCLE_POINTS = 360     # inscribed polygon: the zone is at most 1.5 nm short at 20 um
RESOLUTION = 0.005      # um, the kit's grid
RULES = {
    'LU.b': 'N+ Activ outside NWell to a substrate tie',
    'LU.a': 'P+ Activ inside NWell to a well tie',
}


class LayoutError(Exception):
    pass


def regions(path, top_name):
    import klayout.db as db
    if not os.path.isfile(path):
        raise LayoutError(f'{path}: no such file')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f'{path}: {error}') from error
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f'{path}: no cell {top_name}')
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f'{path}: {len(tops)} top cells; name one with --top')
        top = tops[0]

    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    pactiv = activ & psd
    pwell = db.Region(top.bbox()) - nwell - layer(PWELL_BLOCK)
    return layout.dbu, {
        'LU.b': ((nactiv & pwell).merged(), (pactiv & pwell).merged()),
        'LU.a': ((pactiv & nwell).merged(), (nactiv & nwell).merged()),
    }


def zone(ties, radius_dbu):
    import klayout.db as db
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
              for i in range(CIRCLE_POINTS)]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def farthest(parts, ties, dbu, low, high):
    """The largest distance of any point of parts from the nearest tie, to RESOLUTION.

    The caller knows that some part lies beyond low (or low is 0) and gives high as a first
    guess; high is doubled until every part lies within it.
    """
    while not (parts - zone(ties, high / dbu)).is_empty():
        low, high = high, 2 * high
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (parts - zone(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path, top_name=None, rules=('LU.b', 'LU.a'), reach=20.0):
    """For each rule: part and tie counts, the farthest distance and the parts beyond reach."""
    if not reach > 0:
        raise LayoutError(f'reach {reach} um is not a positive distance')
    dbu, found = regions(path, top_name)
    results = {}
    for rule in rules:
        parts, ties = found[rule]
        if parts.is_empty():
            raise LayoutError(f'{path}: {rule}: no {RULES[rule].split(" to ")[0]} to measure')
        if ties.is_empty():
            raise LayoutError(f'{path}: {rule}: no tie')
        beyond = (parts - zone(ties, reach / dbu)).merged()
        centres = sorted((round(p.bbox().center().x * dbu, 2), round(p.bbox().center().y * dbu, 2))
                         for p in beyond.each())
        # the zone at reach already tells on which side of it the farthest part lies
        bracket = (reach, 2 * reach) if centres else (0.0, reach)
        results[rule] = {
            'parts': parts.count(), 'ties': ties.count(),
            'farthest': farthest(parts, ties, dbu, *bracket), 'beyond': centres,
        }
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    parser.add_argument('layout')
    parser.add_argument('--top')
    parser.add_argument('--rules', default='LU.b,LU.a')
    parser.add_argument('--reach', type=float, default=20.0)
    args = parser.parse_args(argv)
    rules = args.rules.split(',')
    unknown = [rule for rule in rules if rule not in RULES]
    if unknown:
        print(f'latchup: unknown rule {", ".join(unknown)}', file=sys.stderr)
        return 2
    try:
        results = measure(args.layout, args.top, rules, args.reach)
    except LayoutError as error:
        print(f'latchup: {error}', file=sys.stderr)
        return 2
    status = 0
    for rule, result in results.items():
        verdict = 'pass' if not result['beyond'] else f'{len(result["beyond"])} parts beyond'
        print(f'{rule} {RULES[rule]}: {result["parts"]} parts, {result["ties"]} ties, '
              f'farthest {result["farthest"]:.2f} um, limit {args.reach:.2f} um: {verdict}')
        for x, y in result['beyond']:
            print(f'  beyond: ({x:.2f}, {y:.2f})')
        if result['beyond']:
            status = 1
    return status


if __name__ == '__main__':
    sys.exit(main())
