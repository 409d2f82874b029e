#!/usr/bin/env python3
"""Tiny PNG line-plot writer (standard library only: zlib + struct).

Usage: pngplot.py SPEC OUT.png

SPEC is a text file, one directive a line:
  size W H                 image size in pixels (default 480 320)
  xrange X0 X1             data range of the x axis
  yrange Y0 Y1             data range of the y axis
  xticks STEP              tick (and label) spacing on x
  yticks STEP              tick (and label) spacing on y
  title TEXT               drawn top left (A-Z 0-9 . - + / : = _ space, in a 3x5 font)
  xlabel TEXT / ylabel TEXT   drawn bottom right / bottom left
  series R G B [WIDTH] [LABEL...]   starts a polyline in that colour; legend entry if LABEL
  X Y                      a point of the current series
  hline Y R G B            a horizontal reference line across the plot
  vline X R G B            a vertical reference line
  dot X Y R G B            a filled 5x5 marker
Lines starting with # are ignored.
"""
import struct
import sys
import zlib

FONT = {  # 3x5 glyphs, rows top to bottom, 3 bits each (MSB = left)
    '0': (7, 5, 5, 5, 7), '1': (2, 6, 2, 2, 7), '2': (7, 1, 7, 4, 7), '3': (7, 1, 3, 1, 7),
    '4': (5, 5, 7, 1, 1), '5': (7, 4, 7, 1, 7), '6': (7, 4, 7, 5, 7), '7': (7, 1, 1, 2, 2),
    '8': (7, 5, 7, 5, 7), '9': (7, 5, 7, 1, 7), '.': (0, 0, 0, 0, 2), '-': (0, 0, 7, 0, 0),
    '+': (0, 2, 7, 2, 0), '/': (1, 1, 2, 4, 4), ':': (0, 2, 0, 2, 0), '=': (0, 7, 0, 7, 0),
    '_': (0, 0, 0, 0, 7), ' ': (0, 0, 0, 0, 0), '(': (1, 2, 2, 2, 1), ')': (4, 2, 2, 2, 4),
    'A': (2, 5, 7, 5, 5), 'B': (6, 5, 6, 5, 6), 'C': (3, 4, 4, 4, 3), 'D': (6, 5, 5, 5, 6),
    'E': (7, 4, 6, 4, 7), 'F': (7, 4, 6, 4, 4), 'G': (3, 4, 5, 5, 3), 'H': (5, 5, 7, 5, 5),
    'I': (7, 2, 2, 2, 7), 'J': (1, 1, 1, 5, 2), 'K': (5, 5, 6, 5, 5), 'L': (4, 4, 4, 4, 7),
    'M': (5, 7, 7, 5, 5), 'N': (6, 5, 5, 5, 5), 'O': (2, 5, 5, 5, 2), 'P': (6, 5, 6, 4, 4),
    'Q': (2, 5, 5, 6, 3), 'R': (6, 5, 6, 5, 5), 'S': (3, 4, 2, 1, 6), 'T': (7, 2, 2, 2, 2),
    'U': (5, 5, 5, 5, 7), 'V': (5, 5, 5, 5, 2), 'W': (5, 5, 7, 7, 5), 'X': (5, 5, 2, 5, 5),
    'Y': (5, 5, 2, 2, 2), 'Z': (7, 1, 2, 4, 7),
}


class Canvas:
    def __init__(self, w, h):
        self.w, self.h = w, h
        self.px = bytearray(b'\xff' * (w * h * 3))

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            i = (y * self.w + x) * 3
            self.px[i:i + 3] = bytes(c)

    def line(self, x0, y0, x1, y1, c, width=1):
        x0, y0, x1, y1 = int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1))
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        err = dx + dy
        r = width // 2
        while True:
            for ox in range(-r, width - r):
                for oy in range(-r, width - r):
                    self.set(x0 + ox, y0 + oy, c)
            if x0 == x1 and y0 == y1:
                break
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    def text(self, x, y, s, c, scale=2):
        for ch in s.upper():
            g = FONT.get(ch, FONT[' '])
            for row, bits in enumerate(g):
                for col in range(3):
                    if bits & (4 >> col):
                        for a in range(scale):
                            for b in range(scale):
                                self.set(x + col * scale + a, y + row * scale + b, c)
            x += 4 * scale

    def png(self, path):
        raw = b''.join(b'\x00' + bytes(self.px[y * self.w * 3:(y + 1) * self.w * 3])
                       for y in range(self.h))

        def chunk(tag, data):
            return (struct.pack('>I', len(data)) + tag + data +
                    struct.pack('>I', zlib.crc32(tag + data) & 0xffffffff))
        with open(path, 'wb') as f:
            f.write(b'\x89PNG\r\n\x1a\n')
            f.write(chunk(b'IHDR', struct.pack('>IIBBBBB', self.w, self.h, 8, 2, 0, 0, 0)))
            f.write(chunk(b'IDAT', zlib.compress(raw, 9)))
            f.write(chunk(b'IEND', b''))


def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return '0' if s in ('-0', '') else s


def main(spec, out):
    w, h = 480, 320
    xr, yr, xt, yt = None, None, None, None
    title, xlabel, ylabel = '', '', ''
    series, refs = [], []
    for ln in open(spec):
        f = ln.split()
        if not f or f[0].startswith('#'):
            continue
        k = f[0]
        if k == 'size':
            w, h = int(f[1]), int(f[2])
        elif k == 'xrange':
            xr = (float(f[1]), float(f[2]))
        elif k == 'yrange':
            yr = (float(f[1]), float(f[2]))
        elif k == 'xticks':
            xt = float(f[1])
        elif k == 'yticks':
            yt = float(f[1])
        elif k == 'title':
            title = ln.strip()[6:]
        elif k == 'xlabel':
            xlabel = ln.strip()[7:]
        elif k == 'ylabel':
            ylabel = ln.strip()[7:]
        elif k == 'series':
            col = tuple(int(v) for v in f[1:4])
            wid = int(f[4]) if len(f) > 4 else 1
            series.append((col, wid, ' '.join(f[5:]), []))
        elif k in ('hline', 'vline'):
            refs.append((k, float(f[1]), tuple(int(v) for v in f[2:5])))
        elif k == 'dot':
            refs.append(('dot', (float(f[1]), float(f[2])), tuple(int(v) for v in f[3:6])))
        else:
            series[-1][3].append((float(f[0]), float(f[1])))
    pts = [p for s in series for p in s[3]]
    if xr is None:
        xr = (min(p[0] for p in pts), max(p[0] for p in pts))
    if yr is None:
        yr = (min(p[1] for p in pts), max(p[1] for p in pts))
    if yr[1] == yr[0]:
        yr = (yr[0], yr[0] + 1)
    c = Canvas(w, h)
    L, R, T, B = 52, w - 12, 26, h - 34  # plot box
    X = lambda v: L + (v - xr[0]) / (xr[1] - xr[0]) * (R - L)
    Y = lambda v: B - (v - yr[0]) / (yr[1] - yr[0]) * (B - T)
    grey, black = (220, 220, 220), (0, 0, 0)
    for tick, lo, hi, axis in ((xt, xr[0], xr[1], 'x'), (yt, yr[0], yr[1], 'y')):
        if not tick:
            continue
        n0 = int(lo / tick) - 1
        for n in range(n0, n0 + int((hi - lo) / tick) + 3):
            v = n * tick
            if v < lo - 1e-12 * abs(tick) or v > hi + 1e-9 * abs(tick):
                continue
            if axis == 'x':
                c.line(X(v), T, X(v), B, grey)
                c.line(X(v), B, X(v), B + 4, black)
                s = fmt(v)
                c.text(int(X(v)) - len(s) * 4 + 1, B + 7, s, black)
            else:
                c.line(L, Y(v), R, Y(v), grey)
                c.line(L - 4, Y(v), L, Y(v), black)
                s = fmt(v)
                c.text(L - 6 - len(s) * 8, int(Y(v)) - 5, s, black)
    c.line(L, T, L, B, black)
    c.line(L, B, R, B, black)
    c.line(R, T, R, B, black)
    c.line(L, T, R, T, black)
    for kind, v, col in refs:
        if kind == 'hline':
            c.line(L, Y(v), R, Y(v), col)
        elif kind == 'vline':
            c.line(X(v), T, X(v), B, col)
        else:
            for a in range(-2, 3):
                for b in range(-2, 3):
                    c.set(int(X(v[0])) + a, int(Y(v[1])) + b, col)

    def clip(p):
        return (min(max(X(p[0]), L - 1), R + 1), min(max(Y(p[1]), T - 1), B + 1))
    for col, wid, lab, ps in series:
        for a, b in zip(ps, ps[1:]):
            (x0, y0), (x1, y1) = clip(a), clip(b)
            c.line(x0, y0, x1, y1, col, wid)
    c.text(L, 6, title, black)
    c.text(R - len(xlabel) * 8, h - 12, xlabel, black)
    if ylabel:
        c.text(4, h - 12, 'Y: ' + ylabel, black)
    ly = T + 4
    for col, wid, lab, ps in series:
        if lab:
            c.line(R - 110, ly + 4, R - 96, ly + 4, col, 2)
            c.text(R - 90, ly, lab, black)
            ly += 13
    c.png(out)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
