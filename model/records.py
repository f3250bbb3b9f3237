"""Long records of the model, too long for CI, from the parameters.json of a model bench run."""

import json
import os
import subprocess
import sys

import numpy as np

from measure import readout

from . import channel, plot
from .spice import ROOT

FF = 1e-15
NOMINAL_CELL = 50 * FF
READING_CODE = 15
READING_RANGE_FF = (-125, 225)
READING_CYCLES = (96, 128)
THRESHOLD_CODE = 15
THRESHOLD_RANGE_FF = (-10, 10)
THRESHOLD_LIMIT_FF = 2.0


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise SystemExit('records: %s: %s' % (path, error))
    names = [name for name in channel.Parameters.__dataclass_fields__ if name != 'source']
    missing = [name for name in names if not isinstance(record.get(name), (int, float))]
    if missing:
        raise SystemExit('records: %s lacks %s' % (path, ', '.join(missing)))
    values = {name: float(record[name]) for name in names}
    return channel.Parameters(source=record.get('source', {}), **values), record


def electrode(parameters, r_ff, code):
    """An electrode r fF above the array at code, in cells of this corner, as the bench builds it."""
    return (code * 2 * NOMINAL_CELL + r_ff * FF) * parameters.cell / NOMINAL_CELL


def provenance(path):
    folder = os.path.dirname(os.path.abspath(path))
    commit = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or 'unknown'
    dirty = subprocess.run(['git', 'diff', '--quiet', 'HEAD', '--', 'cells', 'spice', 'benches', 'model',
                            'measure', 'signoff'], cwd=ROOT).returncode != 0
    return '%s%s' % (commit, ' with local changes' if dirty else ''), os.path.relpath(folder, ROOT)


def reading_errors(parameters, r_values, cycles):
    return np.array([channel.conversion(parameters, electrode(parameters, r, READING_CODE), READING_CODE, cycles)
                     - (READING_CODE * 100 + r) for r in r_values])


def reading(parameters, record, folder, source):
    r_values = np.arange(READING_RANGE_FF[0], READING_RANGE_FF[1] + 1, 1.0)
    errors = {cycles: reading_errors(parameters, r_values, cycles) for cycles in READING_CYCLES}
    ideal = {cycles: reading_errors(parameters.ideal(), r_values, cycles) for cycles in READING_CYCLES}
    bound = {cycles: readout.CFB_FF / cycles for cycles in READING_CYCLES}
    worst = {cycles: float(np.max(np.abs(errors[cycles]))) for cycles in READING_CYCLES}
    worst_ideal = {cycles: float(np.max(np.abs(ideal[cycles]))) for cycles in READING_CYCLES}
    met = all(worst[cycles] <= bound[cycles] + 1e-9 for cycles in READING_CYCLES)

    def verdict(value, cycles):
        return 'met' if value <= bound[cycles] + 1e-9 else 'missed'

    image = 'model_reading.png'
    plot.line_plot(os.path.join(folder, image),
                   [(r_values, errors[96], 'blue', 'line'), (r_values, errors[128], 'orange', 'line')],
                   READING_RANGE_FF, (-6, 6), 'model reading error, 96 (blue) and 128 cycles (orange)',
                   'r = CX - Cb (fF)', 'error (fF)',
                   bands=[(bound[96], 'red'), (-bound[96], 'red'), (bound[128], 'green'), (-bound[128], 'green')])
    rows = [['%d' % cycles, '%.2f' % bound[cycles],
             '%.2f (%s)' % (worst_ideal[cycles], verdict(worst_ideal[cycles], cycles)),
             '%.2f (%s)' % (worst[cycles], verdict(worst[cycles], cycles))] for cycles in READING_CYCLES]
    slope = np.polyfit(r_values, errors[128], 1)[0]
    text = page('reading', 'Model reading over the residual', source, record, [
        'A conversion from a reset reads Cb + CFB (2 ones - N + 1) / N (hake-sense design review, R5). '
        'The model converts an electrode r fF above the baseline of code %d, for r from %d to %d fF in '
        '1 fF steps, at 96 and 128 cycles. The error is the reading less the electrode, both in units '
        'of the on-chip cell, and must stay within CFB/N. The readout alone is checked with every '
        'error term off, and the channel with all of them on.'
        % (READING_CODE, READING_RANGE_FF[0], READING_RANGE_FF[1]),
        ''] + table(['cycles', 'CFB/N (fF)', 'readout alone (fF)', 'whole model (fF)'], rows) + [
        '',
        'With every term on, a straight line through the 128-cycle errors falls %.2f fF per 100 fF '
        'of r. CFB in the model is %.2f fF, the five cells and their wiring to G in the simulated '
        'netlist, so a residual read in units of 250 fF comes out %.2f %% low.'
        % (-100 * slope, record['cfb'] * 1e15, 100 * (1 - readout.CFB_FF * 1e-15 / record['cfb'])),
        '',
        '.. image:: %s' % image])
    return text, met


def threshold(parameters, record, folder, source):
    r_values = np.arange(THRESHOLD_RANGE_FF[0], THRESHOLD_RANGE_FF[1] + 1, 1.0)
    codes = np.array([channel.search(parameters, electrode(parameters, r, THRESHOLD_CODE)) for r in r_values])
    kept = codes >= THRESHOLD_CODE
    if kept.all() or not kept.any() or np.any(np.diff(kept.astype(int)) < 0):
        value = None
    else:
        first = int(np.argmax(kept))
        value = float((r_values[first - 1] + r_values[first]) / 2)
    met = value is not None and abs(value) <= THRESHOLD_LIMIT_FF

    image = 'model_threshold.png'
    plot.line_plot(os.path.join(folder, image), [(r_values, codes, 'blue', 'dots')],
                   THRESHOLD_RANGE_FF, (THRESHOLD_CODE - 2, THRESHOLD_CODE + 1),
                   'model search across the code %d boundary' % THRESHOLD_CODE,
                   'r = CX - %d fF (fF)' % (THRESHOLD_CODE * 100), 'code')
    found = ('between %.0f and %.0f fF, taken as %.1f fF' % (value - 0.5, value + 0.5, value)
             if value is not None else 'not found: the code does not step once across the sweep')
    text = page('threshold', 'Model search threshold', source, record, [
        'The start-up search keeps a bit when 8 or more of its 16 decisions are ones, so the last '
        'bit flips where the electrode equals the trial baseline (hake-sense design review, R3). The '
        'model runs the whole search for electrodes r fF above %d fF, r from %d to %d fF in 1 fF '
        'steps. The code must step from %d to %d within %.0f fF of r = 0.'
        % (THRESHOLD_CODE * 100, THRESHOLD_RANGE_FF[0], THRESHOLD_RANGE_FF[1], THRESHOLD_CODE - 1,
           THRESHOLD_CODE, THRESHOLD_LIMIT_FF),
        ''] + table(['r (fF)', 'code'], [['%.0f' % r, '%d' % code] for r, code in zip(r_values, codes)]) + [
        '',
        'The threshold is %s, which %s the limit.' % (found, 'meets' if met else 'misses'),
        '',
        '.. image:: %s' % image])
    return text, met


def table(headers, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = '  '.join('=' * width for width in widths)

    def line(cells):
        return '  '.join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule] + [line(row) for row in rows] + [rule]


def page(name, title, source, record, body):
    commit, folder = source
    switch_ff = record['switch_charge'] / record['drive'] / record['cfb'] * readout.CFB_FF
    made = ('Written by make model_%s (model/records.py) with the parameters that the model bench found '
            'at %s in the same make run (run folder %s, commit %s): amplifier gain %.1f dB, comparator '
            'offset %.3f mV, switch charge %.3f fF a cycle. Every figure here is the model\'s.'
            % (name, record.get('corner', '?'), folder, commit, 20 * np.log10(record['gain']),
               1e3 * record['comparator_offset'], switch_ff))
    return '\n'.join([title, '=' * len(title), ''] + body + ['', made, ''])


RECORDS = {'reading': reading, 'threshold': threshold}


def main(argv):
    if len(argv) != 4 or argv[1] not in RECORDS:
        print('usage: python3 -m model.records {%s} PARAMETERS FOLDER' % ','.join(sorted(RECORDS)), file=sys.stderr)
        return 2
    name, path, folder = argv[1:]
    parameters, record = load(path)
    text, met = RECORDS[name](parameters, record, folder, provenance(path))
    with open(os.path.join(folder, 'model_%s.rst' % name), 'w') as handle:
        handle.write(text)
    print('%s: %s' % (name, 'met' if met else 'missed'))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
