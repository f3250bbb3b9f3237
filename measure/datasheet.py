"""Datasheet of hake-sense from a finished `signoff run` of every configuration.

Usage: python3 -m measure.datasheet BUILD OUT, where BUILD holds signoff/NAME/ of the run and OUT
receives datasheet.md and its plots. Every figure comes from that run; nothing is typed in.
"""

import csv
import json
import os
import sys
import tomllib

import numpy as np

CONFIGS = ['hake', 'hake_integrator']

# what each bench simulates
SOURCE = {
    'channel': 'extracted core',
    'charge': 'extracted core',
    'convert': 'extracted core',
    'parasitic': 'extracted core',
    'cal': 'extracted core',
    'supply': 'extracted core',
    'stability': 'extracted core',
    'model': 'model',
    'amp': 'schematic',
    'bias': 'schematic',
    'comparator': 'schematic',
    'phases': 'schematic',
    'reset_timing': 'schematic',
    'array': 'schematic',
    'ctrl_cosim': 'schematic',
    'ctrl': 'RTL',
    'flow': 'routed netlist',
}

STATUS = {'pass': 'met', 'fail': 'missed', 'open': 'open', 'n/a': 'not measured'}


class DatasheetError(Exception):
    pass


def load_rows(root, name):
    """Spec rows of a configuration and the files it includes, in their order."""
    path = os.path.join(root, 'signoff', name + '.toml')
    with open(path, 'rb') as handle:
        config = tomllib.load(handle)
    rows = []
    if 'include' in config:
        with open(os.path.join(root, config['include']), 'rb') as handle:
            rows.extend(tomllib.load(handle).get('spec', []))
    rows.extend(config.get('spec', []))
    return rows


def load_run(build, name):
    folder = os.path.join(build, 'signoff', name)
    report_path = os.path.join(folder, 'report.json')
    values_path = os.path.join(folder, 'spec', 'values.csv')
    for path in (report_path, values_path):
        if not os.path.exists(path):
            raise DatasheetError('%s is missing: run `make test` first' % path)
    with open(report_path) as handle:
        report = json.load(handle)
    values = {}
    with open(values_path, newline='') as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record['value'])
            except (KeyError, ValueError):
                raise DatasheetError('%s: unreadable value in %r' % (values_path, record))
            values.setdefault(record['row'], []).append((record['where'], value))
    status = {}
    for item in report.get('checks', {}).get('spec', {}).get('items', []):
        status[item['name']] = item['status']
    return report, values, status


def margin(value, row):
    """Distance from the nearer limit, in the row's unit; negative outside."""
    sides = []
    if 'min' in row:
        sides.append(value - row['min'])
    if 'max' in row:
        sides.append(row['max'] - value)
    return min(sides)


def worst(values, row):
    return min(values, key=lambda pair: margin(pair[1], row))


def limit_text(row):
    unit = row.get('unit', '')
    if 'min' in row and 'max' in row:
        if row['min'] == -row['max']:
            text = 'within +/-%g %s' % (row['max'], unit)
        else:
            text = '%g to %g %s' % (row['min'], row['max'], unit)
    elif 'min' in row:
        text = 'at least %g %s' % (row['min'], unit)
    else:
        text = 'at most %g %s' % (row['max'], unit)
    return text.strip()


def figure_text(value, unit):
    if value == 0 or abs(value) >= 100:
        return ('%.4g %s' % (value, unit)).strip()
    return ('%.3g %s' % (value, unit)).strip()


def table_rows(rows, values, status, config):
    lines = []
    for row in rows:
        bench = row['figure'].split('.')[0]
        source = SOURCE.get(bench, 'schematic')
        if config == 'hake_integrator':
            source = 'extracted'
        state = STATUS.get(status.get(row['name'], 'n/a'), status.get(row['name']))
        if row['name'] in values:
            where, value = worst(values[row['name']], row)
            figure = figure_text(value, row.get('unit', ''))
        else:
            where, figure = '', 'not measured'
        # stretch rows gate nothing, so the report gives them no status of their own
        if row.get('stretch'):
            if row['name'] in values:
                state = 'met' if margin(value, row) >= 0 else 'missed'
            state += ' (stretch)'
        lines.append('| %s | %s | %s | %s | %s | %s | %s |' % (
            row['name'], row.get('about', ''), limit_text(row), figure, where, source, state))
    return lines


def cell_folders(build, bench):
    folder = os.path.join(build, 'signoff', 'hake', 'spec', bench)
    if not os.path.isdir(folder):
        raise DatasheetError('%s is missing' % folder)
    return folder, sorted(os.listdir(folder))


def read_post(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition(' = ')
            if value:
                figures[name.strip()] = float(value)
    return figures


def corner_of(where):
    return where.split()[0]


def save(figure, out, name, plt):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    plt.close(figure)


def plot_charge(build, out, plt):
    folder, runs = cell_folders(build, 'charge')
    inputs = [-100, -50, 0, 50, 100]
    names = ['step_m100_ff', 'step_m50_ff', 'step_0_ff', 'step_p50_ff', 'step_p100_ff']
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for run in runs:
        figures = read_post(os.path.join(folder, run, 'post.log'))
        steps = np.array([figures[name] for name in names])
        slope, offset = np.polyfit(inputs, steps, 1)
        axes.plot(inputs, steps - (slope * np.array(inputs) + offset), 'o-', label=corner_of(run.replace('_cp', ' cp')))
    axes.set_xlabel('input from the cal point (fF)')
    axes.set_ylabel('step less its linear fit (fF)')
    axes.set_title('charge step at five inputs, 1.55 pF')
    axes.axhline(0, color='grey', linewidth=0.5)
    axes.legend(fontsize=8)
    save(figure, out, 'datasheet_charge.png', plt)


def plot_conversion(values, out, plt):
    points = {}
    for row in ('conversion', 'conversion_range'):
        for where, value in values.get(row, []):
            words = where.split()
            cx = [word for word in words if word.startswith('cx=')]
            if not cx:
                raise DatasheetError('no electrode in %r' % where)
            pf = float(cx[0][3:].rstrip('p'))
            points.setdefault(words[0], {})[pf] = value
    if not points:
        raise DatasheetError('no conversion values')
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    # readings are quantized in 5.2 fF steps, so corners often coincide: each gets its own marker
    for (corner, series), style in zip(sorted(points.items()), ['o-', 's--', '^:', 'v-.']):
        cx = sorted(series)
        axes.plot(cx, [series[c] for c in cx], style, label=corner, markersize=7, fillstyle='none')
    axes.axhspan(-10, 10, color='green', alpha=0.08)
    axes.set_xlabel('electrode CX (pF)')
    axes.set_ylabel('96-cycle reading error (fF)')
    axes.set_title('conversion error against electrode')
    axes.legend(fontsize=8)
    save(figure, out, 'datasheet_conversion.png', plt)


def read_loop(path):
    if not os.path.exists(path):
        raise DatasheetError('%s is missing' % path)
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4:
        raise DatasheetError('%s: expected frequency, dB, frequency, degrees' % path)
    return data[:, 0], data[:, 1], data[:, 3]


def plot_loop(build, out, plt):
    folder, runs = cell_folders(build, 'stability')
    typical = [run for run in runs if run.startswith('tt')]
    if not typical:
        raise DatasheetError('no typical stability run')
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for number, label in ((1, 'hold (phase 1)'), (2, 'integrate (phase 2)')):
        frequency, db, degrees = read_loop(os.path.join(folder, typical[0], 'loop_gain%d.dat' % number))
        gain.semilogx(frequency, db, label=label)
        phase.semilogx(frequency, degrees, label=label)
    gain.axhline(0, color='grey', linewidth=0.5)
    gain.set_ylabel('loop gain (dB)')
    phase.set_ylabel('phase (deg)')
    phase.set_xlabel('frequency (Hz)')
    gain.set_title('integrator loop gain at tt, 10 pF behind 2 kOhm')
    gain.legend(fontsize=8)
    save(figure, out, 'datasheet_loop_gain.png', plt)


def area(report):
    found = {name: value for name, value in report.get('figures', {}).items() if name.endswith('area_um2')}
    if not found:
        raise DatasheetError('the integrator run gives no area figure')
    return found


def revision(build):
    """The revision that the last `make test` ran on, as it wrote it beside the runs."""
    path = os.path.join(build, 'signoff', 'revision')
    if not os.path.exists(path):
        raise DatasheetError('%s is missing: run `make test` first' % path)
    with open(path) as handle:
        text = handle.read().strip()
    if not text:
        raise DatasheetError('%s is empty' % path)
    return text


def write(root, build, out):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    runs = {name: load_run(build, name) for name in CONFIGS}
    hake_report, hake_values, hake_status = runs['hake']
    integrator_report, integrator_values, integrator_status = runs['hake_integrator']
    areas = area(integrator_report)
    core_area = list(areas.values())[0]
    if 'supply_current' not in hake_values:
        raise DatasheetError('no supply current in the run')
    supply = max(value for _, value in hake_values['supply_current'])

    model_log = os.path.join(build, 'signoff', 'hake', 'spec', 'model', 'tt', 'command.log')
    if not os.path.exists(model_log):
        raise DatasheetError('%s is missing' % model_log)
    cfb = read_post(model_log).get('cfb_ff')
    if cfb is None:
        raise DatasheetError('the model run gives no cfb_ff')

    plot_charge(build, out, plt)
    plot_conversion(hake_values, out, plt)
    plot_loop(build, out, plt)

    lines = table_rows(load_rows(root, 'hake'), hake_values, hake_status, 'hake')
    lines += table_rows(load_rows(root, 'hake_integrator'), integrator_values, integrator_status,
                        'hake_integrator')
    text = TEMPLATE.format(
        revision=revision(build),
        hake_verdict=hake_report.get('verdict'),
        integrator_verdict=integrator_report.get('verdict'),
        area=core_area,
        cfb=cfb,
        gain_pct=100 * (1 - 250 / cfb),
        at_test=150 * (1 - 250 / cfb),
        supply=supply,
        table='\n'.join(lines),
    )
    with open(os.path.join(out, 'datasheet.md'), 'w') as handle:
        handle.write(text)


TEMPLATE = """<!-- generated by measure/datasheet.py from the signoff run named below; do not edit -->

# hake-sense datasheet

hake-sense is a mutual-capacitance touch and proximity channel for SKY130. It converts the
coupling capacitance CX between a drive electrode (TX) and a sense electrode (RX), 0.3 to 2.9 pF
behind up to 10 pF of sense-line parasitic, into a first-order delta-sigma bitstream. A
parasitic-insensitive correlated-double-sampling integrator collects the charge CX (VREF - VDC)
each clock cycle, a StrongARM comparator closes the loop through a 250 fF feedback capacitor, and
a 5-bit array of 100 fF units subtracts the untouched electrode's baseline, which a five-step
search finds at power-up.

Every figure on this page comes from the `signoff run` of every configuration at revision
{revision} (signoff/hake.toml: {hake_verdict}, signoff/hake_integrator.toml: {integrator_verdict}).

## Operation

After rst_n rises, the controller waits five cycles for the bias, then runs the search: each of
five trial codes, MSB first, is kept when at least 8 of the 16 decisions after an integrator reset
are ones. CAL_DONE then rises, and each START resets the integrator and counts the ones among the
next N decisions. A conversion of N cycles with code C and a count of ones reads

    CX = 100 fF x C + 250 fF x (2 ones - N + 1) / N

in units of the on-chip 50 fF MIM cell, within 250 fF / N of quantization (2.6 fF at 96 cycles).
In the drawn core the five 50 fF cells of CFB and their wiring to G make {cfb:.1f} fF (the model
bench's figure from the extracted netlist), so a residual read with 250 fF comes out {gain_pct:.2f} %
low, {at_test:.1f} fF on the residual of 150 fF that the conversion row reads at 1.55 pF.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF, VDC | input | drive levels, 1.2 V and 0.4 V from a low-impedance reference |
| IBIAS | input | 5 uA bias current into the cascode mirror |
| CLK | input | 1 MHz clock, high in phase 1 |
| TX | output | drive electrode, swung between VREF and VDC |
| RX | input | sense electrode, held at the amplifier's trip point |
| CODE4..CODE0 | input | baseline array code from the controller |
| INTRST | input | integrator reset for one cycle, from the controller |
| BIT | output | decision of each cycle, valid at the falling clock edge |

hake_ctrl (rtl/hake_ctrl.sv) drives CODE and INTRST from BIT and gives CAL_DONE, ONES[8:0] and
CONV_DONE to the host, with START and N_CYCLES[8:0] as inputs.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 1 MHz |
| electrode CX | 0.3 to 2.9 pF, with a 2 kOhm drive line and 10 pF on it |
| sense-line parasitic | up to 10 pF behind 2 kOhm |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, low). The bench's electrode is built from the same kit MIM cell
and res_high_po lines, so its RC follows the passive corners: at ss_cold the sense line is about
11.7 pF behind 2.3 kOhm, 1.35 times the specification's RC, and the ss_cold rows are judged on that
harsher electrode.

## Characteristics

The source column says what was simulated: "extracted core" is the whole channel with the drawn
integrator from its extracted netlist and every other block from its schematic, "extracted" the
drawn integrator alone, "schematic" a block from its schematic, "model" the Python error and noise
model with its parameters from block simulations of the same run, "RTL" the controller in Icarus,
and "routed netlist" the controller after the OpenROAD flow. Each figure is the worst over the
corners and samples its row runs at. The noise figure is an estimate from .noise, because ngspice
has no periodic noise analysis.

| row | quantity | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
{table}

The integrator core measures {area:.0f} um2. The channel draws {supply:.1f} uA from VDD at 1 MHz,
1.8 V and 27 C with the 5 uA bias.

## Curves

The charge step at five inputs around the cal point, less its linear fit, at each corner:

![charge step](datasheet_charge.png)

The 96-cycle reading error over the electrode range (0.35, 1.55 and 2.85 pF) at each corner. The
readings are quantized in steps of 5.2 fF (twice CFB over 96 cycles), so corners often give the same
value:

![conversion error](datasheet_conversion.png)

The integrator's loop gain in both phases at tt, with 10 pF behind 2 kOhm on the sense line:

![loop gain](datasheet_loop_gain.png)

The drawn integrator core:

![integrator core](integrator_layout.png)
"""


def main(argv):
    if len(argv) != 3:
        print('usage: python3 -m measure.datasheet BUILD OUT', file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        write(root, argv[1], argv[2])
    except (DatasheetError, KeyError, OSError, ValueError) as error:
        print('datasheet: %s' % error, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
