"""Small line plots written as PNG with numpy and zlib alone, since matplotlib is not installed."""

import struct
import zlib

import numpy as np

# 5 x 7 glyphs, one row a number, bit 4 at the left
GLYPHS = {
    '0': (14, 17, 19, 21, 25, 17, 14), '1': (4, 12, 4, 4, 4, 4, 14), '2': (14, 17, 1, 2, 4, 8, 31),
    '3': (31, 2, 4, 2, 1, 17, 14), '4': (2, 6, 10, 18, 31, 2, 2), '5': (31, 16, 30, 1, 1, 17, 14),
    '6': (6, 8, 16, 30, 17, 17, 14), '7': (31, 1, 2, 4, 8, 8, 8), '8': (14, 17, 17, 14, 17, 17, 14),
    '9': (14, 17, 17, 15, 1, 2, 12), '-': (0, 0, 0, 31, 0, 0, 0), '.': (0, 0, 0, 0, 0, 12, 12),
    '+': (0, 4, 4, 31, 4, 4, 0), '=': (0, 0, 31, 0, 31, 0, 0), '/': (1, 1, 2, 4, 8, 16, 16),
    '(': (2, 4, 8, 8, 8, 4, 2), ')': (8, 4, 2, 2, 2, 4, 8), ',': (0, 0, 0, 0, 12, 4, 8),
    ':': (0, 12, 12, 0, 12, 12, 0), ' ': (0, 0, 0, 0, 0, 0, 0),
    'A': (14, 17, 17, 17, 31, 17, 17), 'B': (30, 17, 17, 30, 17, 17, 30), 'C': (14, 17, 16, 16, 16, 17, 14),
    'D': (28, 18, 17, 17, 17, 18, 28), 'E': (31, 16, 16, 30, 16, 16, 31), 'F': (31, 16, 16, 30, 16, 16, 16),
    'G': (14, 17, 16, 23, 17, 17, 15), 'H': (17, 17, 17, 31, 17, 17, 17), 'I': (14, 4, 4, 4, 4, 4, 14),
    'J': (7, 2, 2, 2, 2, 18, 12), 'K': (17, 18, 20, 24, 20, 18, 17), 'L': (16, 16, 16, 16, 16, 16, 31),
    'M': (17, 27, 21, 21, 17, 17, 17), 'N': (17, 17, 25, 21, 19, 17, 17), 'O': (14, 17, 17, 17, 17, 17, 14),
    'P': (30, 17, 17, 30, 16, 16, 16), 'Q': (14, 17, 17, 17, 21, 18, 13), 'R': (30, 17, 17, 30, 20, 18, 17),
    'S': (15, 16, 16, 14, 1, 1, 30), 'T': (31, 4, 4, 4, 4, 4, 4), 'U': (17, 17, 17, 17, 17, 17, 14),
    'V': (17, 17, 17, 17, 17, 10, 4), 'W': (17, 17, 17, 21, 21, 21, 10), 'X': (17, 17, 10, 4, 10, 17, 17),
    'Y': (17, 17, 17, 10, 4, 4, 4), 'Z': (31, 1, 2, 4, 8, 16, 31),
}

COLORS = {'black': (0, 0, 0), 'grey': (200, 200, 200), 'blue': (31, 90, 180), 'red': (200, 40, 40),
          'green': (30, 140, 60), 'orange': (230, 130, 20)}


class Canvas:
    def __init__(self, width=720, height=420):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, color, size=1):
        height, width, _ = self.pixels.shape
        x, y = int(round(x)), int(round(y))
        low = -(size // 2)
        for dy in range(low, low + size):
            for dx in range(low, low + size):
                if 0 <= x + dx < width and 0 <= y + dy < height:
                    self.pixels[y + dy, x + dx] = COLORS[color]

    def line(self, x0, y0, x1, y1, color, size=1):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for t in np.linspace(0, 1, steps + 1):
            self.dot(x0 + t * (x1 - x0), y0 + t * (y1 - y0), color, size)

    def text(self, x, y, words, color='black', scale=2, vertical=False):
        for index, char in enumerate(words.upper()):
            rows = GLYPHS.get(char, GLYPHS[' '])
            for row, bits in enumerate(rows):
                for column in range(5):
                    if bits & (16 >> column):
                        for sy in range(scale):
                            for sx in range(scale):
                                if vertical:
                                    px = x + row * scale + sy
                                    py = y - (index * 6 + column) * scale - sx
                                else:
                                    px = x + (index * 6 + column) * scale + sx
                                    py = y + row * scale + sy
                                self.dot(px, py, color)

    def png(self):
        height, width, _ = self.pixels.shape
        raw = b''.join(b'\x00' + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack('>I', len(data)) + kind + data + struct.pack('>I', zlib.crc32(kind + data) & 0xffffffff)

        header = struct.pack('>IIBBBBB', width, height, 8, 2, 0, 0, 0)
        return (b'\x89PNG\r\n\x1a\n' + chunk(b'IHDR', header) + chunk(b'IDAT', zlib.compress(raw, 9))
                + chunk(b'IEND', b''))


def ticks(low, high, count=6):
    span = (high - low) / count
    magnitude = 10 ** np.floor(np.log10(span))
    step = min((m * magnitude for m in (1, 2, 5, 10) if m * magnitude >= span), default=span)
    start = np.ceil(low / step) * step
    return [round(value, 10) for value in np.arange(start, high + step / 2, step) if value <= high + 1e-9]


def label(value):
    return ('%g' % value).replace('e+0', 'e').replace('e-0', 'e-')


def line_plot(path, series, x_range, y_range, title, x_label, y_label, bands=()):
    """series: (x, y, color, style) with style 'line' or 'dots'; bands: (y, color) horizontal lines."""
    canvas = Canvas()
    height, width, _ = canvas.pixels.shape
    left, right, top, bottom = 90, width - 20, 40, height - 60

    def to_x(x):
        return left + (x - x_range[0]) / (x_range[1] - x_range[0]) * (right - left)

    def to_y(y):
        return bottom - (y - y_range[0]) / (y_range[1] - y_range[0]) * (bottom - top)

    for value in ticks(*x_range):
        canvas.line(to_x(value), top, to_x(value), bottom, 'grey')
        text = label(value)
        canvas.text(to_x(value) - len(text) * 6, bottom + 8, text)
    for value in ticks(*y_range):
        canvas.line(left, to_y(value), right, to_y(value), 'grey')
        text = label(value)
        canvas.text(left - 8 - len(text) * 12, to_y(value) - 7, text)
    for level, color in bands:
        canvas.line(left, to_y(level), right, to_y(level), color, 2)
    for x, y, color, style in series:
        x = np.clip(np.asarray(x, dtype=float), *x_range)
        y = np.clip(np.asarray(y, dtype=float), *y_range)
        if style == 'dots':
            for a, b in zip(x, y):
                canvas.dot(to_x(a), to_y(b), color, 4)
        else:
            for a0, b0, a1, b1 in zip(x[:-1], y[:-1], x[1:], y[1:]):
                canvas.line(to_x(a0), to_y(b0), to_x(a1), to_y(b1), color, 2)
    canvas.line(left, top, right, top, 'black')
    canvas.line(left, bottom, right, bottom, 'black')
    canvas.line(left, top, left, bottom, 'black')
    canvas.line(right, top, right, bottom, 'black')
    canvas.text(left, 12, title)
    canvas.text((left + right) // 2 - len(x_label) * 6, height - 26, x_label)
    canvas.text(14, (top + bottom) // 2 + len(y_label) * 6, y_label, vertical=True)
    with open(path, 'wb') as handle:
        handle.write(canvas.png())
