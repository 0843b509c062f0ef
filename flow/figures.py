#!/usr/bin/env python3
"""Figures of the logic's flow, read from OpenROAD's and TritonRoute's reports."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r'(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)'


class ReportError(Exception):
    pass


def one(pattern, text, where):
    """The number of the one line that matches pattern; a missing, repeated or garbled line is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f'{where}: {len(found)} lines match {pattern!r}, expected one')
    return float(found[0]) if isinstance(found[0], str) else tuple(float(x) for x in found[0])


def sta_report(path):
    """Slacks, antenna violations and areas of one block at one corner (a report of figures.tcl)."""
    text = Path(path).read_text()
    if '== end' not in text:
        raise ReportError(f'{path}: the report stops before its end')
    return {
        'setup': one(rf'^worst slack max {NUMBER}$', text, path),
        'hold': one(rf'^worst slack min {NUMBER}$', text, path),
        'antenna': one(r'^\[INFO ANT-0002\] Found (\d+) net violations\.$', text, path),
        'cell_area': one(rf'^Design area {NUMBER} um\^2 ', text, path),
        'die': one(rf'^die {NUMBER} x {NUMBER} um$', text, path),
        'check_setup': section(text, 'check_setup', path),
    }


def section(text, name, where):
    """The lines between '== name' and the next '== ' line."""
    match = re.search(rf'^== {name}\n(.*?)^== ', text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ReportError(f'{where}: no section {name}')
    return [line for line in match.group(1).splitlines() if line.strip()]


def drc_markers(path):
    """Detailed-route DRC markers in TritonRoute's final report (empty when clean)."""
    return sum(1 for line in Path(path).read_text().splitlines() if line.startswith('violation type:'))


def figures(blocks):
    """blocks: {name: (drc report, {corner: sta report})} -> the figures, worst over blocks and corners."""
    setup, hold, violations, out = [], [], 0, {}
    for name, (drc, corners) in blocks.items():
        if not corners:
            raise ReportError(f'{name}: no corner reports')
        reports = {corner: sta_report(path) for corner, path in corners.items()}
        for corner, rep in reports.items():
            if rep['check_setup']:
                raise ReportError(f'{name} {corner}: check_setup: ' + '; '.join(rep['check_setup']))
            setup.append(rep['setup'])
            hold.append(rep['hold'])
        first = next(iter(reports.values()))
        violations += drc_markers(drc) + int(first['antenna'])
        out[f'{name}_area_um2'] = first['die'][0] * first['die'][1]
        out[f'{name}_width_um'] = first['die'][0]
        out[f'{name}_cell_area_um2'] = first['cell_area']
    return {'setup_slack_ns': min(setup), 'hold_slack_ns': min(hold), 'route_violations': violations, **out}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--block', nargs='+', action='append', required=True, metavar=('NAME', 'DRC'),
                        help='NAME DRC_REPORT CORNER=STA_REPORT ...')
    args = parser.parse_args(argv)
    blocks = {}
    try:
        for name, drc, *corners in args.block:
            pairs = [c.split('=', 1) for c in corners]
            if any(len(p) != 2 for p in pairs):
                raise ReportError(f'{name}: corner reports are given as CORNER=PATH')
            blocks[name] = (drc, dict(pairs))
        result = figures(blocks)
    except (ReportError, OSError) as err:
        print(f'error: {err}', file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f'{key} = {value:.4g}' if isinstance(value, float) else f'{key} = {value}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
