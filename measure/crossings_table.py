"""Writes doc/crossings.rst from the crossing runs of `make crossings`."""

import csv
import glob
import math
import os
import subprocess
import sys
import textwrap
import tomllib

CONFIG = 'signoff/crossings/hake_crossings.toml'
BENCHES = ['phases', 'reset_timing', 'comparator', 'bias', 'amp', 'array', 'cal']
PLACEHOLDER = 'CROSSING'
DESIGN = ['cells', 'spice', 'benches', 'rtl', 'layout', 'measure', ':!measure/crossings_table.py',
          'signoff/hake.toml', 'signoff/hake.limits.toml']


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


def extracted_cells(folder):
    """Cells that a run simulated from an extracted layout, as its cells.spice names them."""
    names = set()
    decks = glob.glob(os.path.join(folder, 'spec', '*', '*', 'cells.spice'))
    if not decks:
        raise CrossingsError('%s holds no cells.spice' % folder)
    for path in decks:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if line.startswith('* ') and len(words) > 2 and words[1].endswith(',') and words[2] == 'extracted':
                    names.add(words[1].rstrip(','))
    return names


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


def on_own_point(row, where):
    """False where a setting of the run (cx=1.55p) is none of the row's own, which happens when
    --at moves a row such as cal_time_ends off the points that it is written for."""
    own = row.get('at', {})
    for word in where.split():
        key, _, value = word.partition('=')
        if key in own and value:
            allowed = own[key] if isinstance(own[key], list) else [own[key]]
            if value not in [str(item) for item in allowed]:
                return False
    return True


def collect(runs, crossing_names, rows):
    """Per row and crossing: the worst value, where it fell and how many values there were.
    Per commit and command: the benches run with them."""
    limits = {row['name']: row for row in rows}
    results, provenance, moved, extracted = {}, {}, set(), {}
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
                pairs = [pair for pair in pairs if on_own_point(limits[name], pair[1])]
                if not pairs:
                    moved.add(name)
                    continue
                value, where = worst(limits[name], pairs)
                results[name, corner] = value, where, len(pairs)
            for cell in extracted_cells(folder):
                extracted.setdefault(cell, set()).add(bench)
            commit = read_line(folder, 'commit')
            command = command_pattern(read_line(folder, 'command'), bench, corner)
            provenance.setdefault((commit, command), []).append((bench, corner))
    return results, provenance, moved, extracted


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False, break_long_words=False)


def same_design(commits):
    for commit in commits[1:]:
        result = subprocess.run(['git', 'diff', '--quiet', commits[0], commit, '--', *DESIGN])
        if result.returncode not in (0, 1):
            raise CrossingsError('git cannot compare %s with %s' % (commits[0], commit))
        if result.returncode:
            return False
    return True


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


def document(crossing_corners, rows, results, provenance, moved, extracted):
    names = [corner['name'] for corner in crossing_corners]
    out = [
        '.. Generated by measure/crossings_table.py (make crossings) from the runs named at the end.',
        '',
        'Corner crossings',
        '================',
        '',
        paragraph('CI judges every row at tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors '
                  'high) and ff_hot (ff, 1.98 V, 85 C, low). The specification\'s ranges allow other '
                  'combinations than those three, so we run the shortest bench of each block once at '
                  'the crossings below and keep the result here. They are the corners of '
                  'signoff/crossings/hake_crossings.toml, which includes the whole of '
                  'signoff/hake.toml and lies outside the folder that CI runs.'),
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

    text = ('Each cell gives the value of the row at that crossing and whether it meets the '
            'specification\'s limit. The leaf cells are simulated from their schematics with '
            'estimated wire loads.')
    for cell, benches in sorted(extracted.items()):
        text += (' The %s bench%s simulate%s %s from its extracted layout (capacitance only).'
                 % (' and '.join(sorted(benches, key=BENCHES.index)), 'es' if len(benches) > 1 else '',
                    '' if len(benches) > 1 else 's', cell))
    text += ' The cal rows are taken at 1.55 pF behind 10 pF with no mismatch.'
    if swept:
        text += (' Some rows set their own temperatures or mismatch samples, and signoff keeps them at '
                 'a crossing, which then gives only its process, supply and passives (%s). For these '
                 'the cell gives the worst value and where it fell.'
                 % ', '.join('%s with %d values' % item for item in swept.items()))
    if moved:
        text += (' Signoff also judges %s at the one electrode of the run, which is not a point that '
                 'these rows are written for, so they are left out.' % ' and '.join(sorted(moved)))
    out += ['Results', '-------', '', paragraph(text), '']
    out += rst_table(['Row', 'Limit'] + names, lines, [16, 12] + [9] * len(names))

    if missed:
        out += ['Misses', '------', '']
        for name, corner, value, where, row in missed:
            place = ' %s' % where if where else ''
            out.append(textwrap.fill('- %s at %s%s reads %s against %s.'
                                     % (name, corner, place, number(value), limit_text(row)),
                                     width=100, subsequent_indent='  '))
        out.append('')
    else:
        out += ['Every row judged at the crossings is met.', '']

    commands = sorted({command for _, command in provenance})
    out += ['Runs', '----', '']
    if len(commands) == 1:
        out += [paragraph('Every run is one ``signoff sim`` of a bench at a crossing, with ``%s``.'
                          % commands[0]), '']
    else:
        out += ['Every run is one ``signoff sim`` of a bench at a crossing, with one of these commands:', '']
        for index, command in enumerate(commands):
            out.append(textwrap.fill('%d. ``%s``' % (index + 1, command), width=100,
                                     subsequent_indent='   ', break_on_hyphens=False))
        out.append('')
    lines = []
    for (commit, command), runs in provenance.items():
        for bench in BENCHES:
            corners = [corner for name, corner in runs if name == bench]
            if not corners:
                continue
            line = [bench, 'every crossing' if len(corners) == len(names) else ', '.join(corners), commit]
            if len(commands) > 1:
                line.append(str(commands.index(command) + 1))
            lines.append(line)
    lines.sort(key=lambda line: BENCHES.index(line[0]))
    header = ['Bench', 'Crossings', 'Commit'] + (['Command'] if len(commands) > 1 else [])
    out += rst_table(header, lines, [10, 30, 30] + ([8] if len(commands) > 1 else []))

    commits = sorted({commit.split()[0] for commit, _ in provenance})
    if len(commits) > 1:
        if same_design(commits):
            out += [paragraph('The cells, SPICE levels, benches, measurements, RTL, layout and rows are '
                              'the same in all of these commits.'), '']
        else:
            out += [paragraph('The design or its rows differ between these commits.'), '']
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
        results, provenance, moved, extracted = collect(
            runs, [corner['name'] for corner in crossing_corners], rows)
        text = document(crossing_corners, rows, results, provenance, moved, extracted)
    except CrossingsError as error:
        print('crossings: %s' % error, file=sys.stderr)
        return 1
    with open(output, 'w') as handle:
        handle.write(text)
    print('crossings: wrote %s' % output)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
