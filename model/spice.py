"""ngspice runs of the model's block benches, through the corner's header and netlist from signoff."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$')
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)

# ngspice carries on after most of these, so the log is read for them
FAILURES = [
    re.compile(r'^\s*error\b', re.IGNORECASE),
    re.compile(r'\berror:', re.IGNORECASE),
    re.compile(r'timestep too small', re.IGNORECASE),
    re.compile(r'simulation\(s\) aborted', re.IGNORECASE),
    re.compile(r'singular matrix', re.IGNORECASE),
    re.compile(r'no such vector', re.IGNORECASE),
    re.compile(r'not available or has zero length', re.IGNORECASE),
    re.compile(r'measure .* failed', re.IGNORECASE),
    re.compile(r'gmin stepping failed', re.IGNORECASE),
    re.compile(r'source stepping failed', re.IGNORECASE),
    re.compile(r'transient op started', re.IGNORECASE),
]


class SpiceError(Exception):
    pass


def environment(name):
    value = os.environ.get('SIGNOFF_' + name.upper())
    if not value:
        raise SpiceError('SIGNOFF_%s is not set' % name.upper())
    return value


def expand(path, seen=()):
    """Text of a deck part with its .include lines replaced by the files they name, so that a
    deck written elsewhere finds the project's files. Paths are taken from the project's root, then
    from the including file's folder."""
    if path in seen:
        raise SpiceError('%s includes itself' % path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(str(error))
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            name = match.group(1)
            for base in (ROOT, os.path.dirname(path)):
                candidate = os.path.join(base, name)
                if os.path.isfile(candidate):
                    out.extend(expand(candidate, seen + (path,)))
                    break
            else:
                raise SpiceError('%s: no file %s' % (path, name))
        else:
            out.append(line.replace('$ROOT', ROOT))
    return out


def deck_body(path):
    """A bench deck without its title line, includes expanded."""
    lines = expand(path)
    if not lines:
        raise SpiceError('%s is empty' % path)
    return lines[1:]


def write_deck(folder, name, title, body):
    text = ['* ' + title,
            '.include ' + environment('header'),
            '.include ' + environment('netlist')]
    text.extend(body)
    if not any(line.strip().lower() == '.end' for line in body):
        text.append('.end')
    path = os.path.join(folder, name + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(text) + '\n')
    return path


def check_log(log):
    for line in log.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise SpiceError('ngspice: ' + line.strip())


def figures(log):
    """Every line of the form name = number, last value of each name kept."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(folder, name, title, body):
    """Write and run one deck in folder; returns its figures. Any failure raises SpiceError."""
    path = write_deck(folder, name, title, body)
    log_path = os.path.join(folder, name + '.log')
    try:
        with open(log_path, 'w') as log_file:
            result = subprocess.run(['ngspice', '-b', path], cwd=folder, stdout=log_file,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise SpiceError('%s: %s' % (name, error))
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0:
        raise SpiceError('%s: ngspice exit status %d (see %s)' % (name, result.returncode, log_path))
    try:
        check_log(log)
    except SpiceError as error:
        raise SpiceError('%s: %s (see %s)' % (name, error, log_path))
    return figures(log)


def need(values, bench, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError('%s printed no %s' % (bench, ', '.join(missing)))
    return [values[name] for name in names]
