"""Writes doc/crossings.rst from the crossing runs of `make crossings`."""

import csv
import math
import os
import sys
import tomllib

CONFIG = 'signoff/crossings/hake_crossings.toml'
BENCHES = ['phases', 'reset_timing', 'comparator', 'bias', 'amp', 'array', 'cal']
PLACEHOLDER = 'CROSSING'


class CrossingsError(Exception):
    pass


def load_config(path, seen=()):
    """Corners and rows of a configuration, with those of every file it includes."""
    if path in seen:
        raise CrossingsError('%s includes itself' % path)
    try:
        with open(path, 'rb') as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError('cannot read %s: %s' % (path, error))
    corners, rows = [], []
    included = data.get('include', [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, seen + (path,))
        corners += more_corners
        rows += more_rows
    return corners + data.get('corner', []), rows + data.get('spec', [])


def crossings(config_corners, signed_off):
    """The corners that the crossings configuration adds to the signed-off ones."""
    names = {corner['name'] for corner in signed_off}
    return [corner for corner in config_corners if corner['name'] not in names]


def read_values(folder, corner):
    """Every value of every row in one run, as (value, where) with the crossing's name taken off
    the front of where."""
    path = os.path.join(folder, 'spec', 'values.csv')
    try:
        with open(path, newline='') as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingsError('cannot read %s: %s' % (path, error))
    values = {}
    for line in table:
        try:
            value = float(line['value'])
            where = line['where'].split()
        except (KeyError, TypeError, ValueError, AttributeError):
            raise CrossingsError('%s: unreadable line %s' % (path, line))
        if not where or where[0] != corner:
            raise CrossingsError('%s: row %s is at %s, not %s' % (path, line['row'], line['where'], corner))
        values.setdefault(line['row'], []).append((value, ' '.join(where[1:])))
    if not values:
        raise CrossingsError('%s holds no row' % path)
    return values


def read_line(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise CrossingsError('cannot read %s: %s' % (path, error))
    if not text:
        raise CrossingsError('%s is empty' % path)
    return text


def margin(row, value):
    """Distance inside the nearer bound, negative outside it."""
    if math.isnan(value):
        return -math.inf
    distances = []
    if 'min' in row:
        distances.append(value - row['min'])
    if 'max' in row:
        distances.append(row['max'] - value)
    if not distances:
        raise CrossingsError('row %s has no limit' % row['name'])

    # a lone maximum is not met by a negative figure, as signoff judges it
    if 'min' not in row and value < 0:
        return value
    return min(distances)


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    unit = ' ' + row['unit'] if row.get('unit') else ''
    if 'min' in row and 'max' in row:
        return '%g to %g%s' % (row['min'], row['max'], unit)
    if 'min' in row:
        return 'at least %g%s' % (row['min'], unit)
    return 'at most %g%s' % (row['max'], unit)


def number(value):
    if value == 0 or math.isnan(value):
        return '%g' % value
    if abs(value) < 1e-3:
        return '%.1e' % value
    return '%.4g' % value


def command_pattern(command, bench, corner):
    """The command with its bench and crossing replaced by placeholders, so that runs that differ
    only in those read as one."""
    words = command.split()
    for index, word in enumerate(words):
        if word == bench:
            words[index] = 'BENCH'
        elif word == corner:
            words[index] = PLACEHOLDER
        else:
            words[index] = word.replace('%s_%s' % (corner, bench), '%s_BENCH' % PLACEHOLDER)
    return ' '.join(words)


def collect(runs, crossing_names, rows):
    """Per row and crossing: the worst value, where it fell and how many values there were.
    Per commit and command: the benches run with them."""
    limits = {row['name']: row for row in rows}
    results, provenance = {}, {}
    for bench in BENCHES:
        judged = None
        for corner in crossing_names:
            folder = os.path.join(runs, '%s_%s' % (corner, bench))
            values = read_values(folder, corner)
            for name in values:
                if name not in limits:
                    raise CrossingsError('%s: row %s has no limit' % (folder, name))
                if limits[name]['figure'].split('.')[0] != bench:
                    raise CrossingsError('%s: row %s is not a row of bench %s' % (folder, name, bench))
            if judged is None:
                judged = set(values)
            elif set(values) != judged:
                raise CrossingsError('%s judges rows %s, other crossings %s'
                                     % (folder, sorted(values), sorted(judged)))
            for name, pairs in values.items():
                value, where = worst(limits[name], pairs)
                results[name, corner] = value, where, len(pairs)
            commit = read_line(folder, 'commit')
            command = command_pattern(read_line(folder, 'command'), bench, corner)
            provenance.setdefault((commit, command), []).append(bench)
    return results, provenance


def rst_table(header, lines, widths):
    out = ['.. list-table::', '   :header-rows: 1', '   :widths: ' + ' '.join(map(str, widths)), '']
    for line in [header] + lines:
        out.append('   * - ' + line[0])
        out += ['     - ' + cell for cell in line[1:]]
    return out + ['']


def passives(corner):
    if 'res' not in corner:
        return 'typical'
    if corner['res'] == corner['cap']:
        return corner['res']
    return 'resistors %s, capacitors %s' % (corner['res'], corner['cap'])


def document(crossing_corners, rows, results, provenance):
    names = [corner['name'] for corner in crossing_corners]
    out = [
        '.. Generated by measure/crossings_table.py (make crossings) from the runs named below. '
        'Edit the generator or rerun it, not this file.',
        '',
        'Corner crossings',
        '================',
        '',
        'CI signs off every row at tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) '
        'and ff_hot (ff, 1.98 V, 85 C, low). The specification\'s ranges allow more combinations '
        'than those three, so we run the shortest bench of each block once at the crossings below '
        'and keep the result here. The crossings are corners of signoff/crossings/hake_crossings.toml, '
        'which includes the whole of signoff/hake.toml and lies outside the folder that CI runs.',
        '',
    ]
    out += rst_table(
        ['Crossing', 'Process', 'VDD', 'Temperature', 'Resistors and capacitors'],
        [[corner['name'], corner['process'], '%g V' % corner['vdd'], '%g C' % corner['temp'], passives(corner)]
         for corner in crossing_corners],
        [14, 8, 8, 10, 20])

    missed, lines, swept = [], [], {}
    for bench in BENCHES:
        for row in rows:
            if row['figure'].split('.')[0] != bench:
                continue
            if not any((row['name'], corner) in results for corner in names):
                continue
            cells = [row['name'], limit_text(row)]
            for corner in names:
                if (row['name'], corner) not in results:
                    cells.append('not judged')
                    continue
                value, where, count = results[row['name'], corner]
                text = number(value)
                if count > 1:
                    swept[row['name']] = count
                    text += ' (%s)' % where
                if margin(row, value) >= 0:
                    cells.append(text + ' met')
                else:
                    cells.append('**%s missed**' % text)
                    missed.append((row['name'], corner, value, where, row))
            lines.append(cells)

    out += [
        'Results',
        '-------',
        '',
        'Each cell gives the value of the row at that crossing and whether it meets the '
        'specification\'s limit. Every value is from the schematic with estimated wire loads, and the '
        'cal rows are taken at 1.55 pF behind 10 pF with no mismatch.',
    ]
    if swept:
        out[-1] += (' Some rows set their own temperatures or mismatch samples, and signoff runs those '
                    'at the process and supply of the crossing as well (%s). For these the cell gives '
                    'the worst value and where it fell.'
                    % ', '.join('%s with %d values' % item for item in swept.items()))
    out.append('')
    out += rst_table(['Row', 'Limit'] + names, lines, [16, 12] + [9] * len(names))

    if missed:
        out += ['Misses', '------', '']
        for name, corner, value, where, row in missed:
            place = ' %s' % where if where else ''
            out.append('- %s at %s%s reads %s against %s.'
                       % (name, corner, place, number(value), limit_text(row)))
        out.append('')
    else:
        out += ['Every row judged at the crossings is met.', '']

    out += ['Runs', '----', '']
    for (commit, command), benches in provenance.items():
        unique = sorted(set(benches), key=BENCHES.index)
        out.append('The %s benches were run on commit %s, one run for each crossing, with ``%s``.'
                   % (', '.join(unique), commit, command))
        out.append('')
    return '\n'.join(out)


def main(arguments):
    if len(arguments) != 2:
        print('usage: python3 -m measure.crossings_table RUNS OUTPUT', file=sys.stderr)
        return 2
    runs, output = arguments
    try:
        config_corners, rows = load_config(CONFIG)
        signed_off, _ = load_config('signoff/hake.toml')
        crossing_corners = crossings(config_corners, signed_off)
        if not crossing_corners:
            raise CrossingsError('%s adds no corner' % CONFIG)
        results, provenance = collect(runs, [corner['name'] for corner in crossing_corners], rows)
        text = document(crossing_corners, rows, results, provenance)
    except CrossingsError as error:
        print('crossings: %s' % error, file=sys.stderr)
        return 1
    with open(output, 'w') as handle:
        handle.write(text)
    print('crossings: wrote %s' % output)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
