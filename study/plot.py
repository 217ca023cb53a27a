"""PNG waveform plots with the standard library only (zlib + struct).

matplotlib is not in the project's .venv (requirements.txt), so the study
draws its own simple strip charts: one strip per signal, a shared time
axis, labels in a built-in 5x7 bitmap font.  `strips(path, title, traces,
t0, t1)` writes one PNG; traces are (label, t list, y list, y_min, y_max).
"""
import struct
import zlib

# 5x7 font: each glyph is 7 rows of 5 bits (MSB = left column)
_F = {
    "0": "0E 11 13 15 19 11 0E", "1": "04 0C 04 04 04 04 0E", "2": "0E 11 01 02 04 08 1F",
    "3": "1F 02 04 02 01 11 0E", "4": "02 06 0A 12 1F 02 02", "5": "1F 10 1E 01 01 11 0E",
    "6": "06 08 10 1E 11 11 0E", "7": "1F 01 02 04 08 08 08", "8": "0E 11 11 0E 11 11 0E",
    "9": "0E 11 11 0F 01 02 0C", "A": "0E 11 11 1F 11 11 11", "B": "1E 11 11 1E 11 11 1E",
    "C": "0E 11 10 10 10 11 0E", "D": "1C 12 11 11 11 12 1C", "E": "1F 10 10 1E 10 10 1F",
    "F": "1F 10 10 1E 10 10 10", "G": "0E 11 10 17 11 11 0F", "H": "11 11 11 1F 11 11 11",
    "I": "0E 04 04 04 04 04 0E", "J": "07 02 02 02 02 12 0C", "K": "11 12 14 18 14 12 11",
    "L": "10 10 10 10 10 10 1F", "M": "11 1B 15 15 11 11 11", "N": "11 11 19 15 13 11 11",
    "O": "0E 11 11 11 11 11 0E", "P": "1E 11 11 1E 10 10 10", "Q": "0E 11 11 11 15 12 0D",
    "R": "1E 11 11 1E 14 12 11", "S": "0F 10 10 0E 01 01 1E", "T": "1F 04 04 04 04 04 04",
    "U": "11 11 11 11 11 11 0E", "V": "11 11 11 11 11 0A 04", "W": "11 11 11 15 15 15 0A",
    "X": "11 11 0A 04 0A 11 11", "Y": "11 11 11 0A 04 04 04", "Z": "1F 01 02 04 08 10 1F",
    " ": "00 00 00 00 00 00 00", ".": "00 00 00 00 00 0C 0C", ",": "00 00 00 00 0C 04 08",
    ":": "00 0C 0C 00 0C 0C 00", "-": "00 00 00 1F 00 00 00", "_": "00 00 00 00 00 00 1F",
    "(": "02 04 08 08 08 04 02", ")": "08 04 02 02 02 04 08", "=": "00 00 1F 00 1F 00 00",
    "/": "01 01 02 04 08 10 10", "%": "18 19 02 04 08 13 03", "+": "00 04 04 1F 04 04 00",
    "@": "0E 11 17 15 17 10 0E",
}
_GLYPH = {k: [int(x, 16) for x in v.split()] for k, v in _F.items()}

COLORS = [(0, 70, 200), (200, 40, 40), (0, 140, 60), (150, 60, 170), (200, 120, 0),
          (0, 150, 160), (90, 90, 90), (170, 40, 120)]


class Canvas:
    def __init__(self, w, h):
        self.w, self.h = w, h
        self.px = bytearray(b"\xff" * (w * h * 3))

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            i = (y * self.w + x) * 3
            self.px[i:i + 3] = bytes(c)

    def line(self, x0, y0, x1, y1, c):
        x0, y0, x1, y1 = int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1))
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        err = dx + dy
        while True:
            self.set(x0, y0, c)
            if x0 == x1 and y0 == y1:
                return
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    def text(self, x, y, s, c=(0, 0, 0), scale=1):
        for ch in s.upper():
            g = _GLYPH.get(ch, _GLYPH["@"])
            for r, bits in enumerate(g):
                for col in range(5):
                    if bits & (1 << (4 - col)):
                        for a in range(scale):
                            for b in range(scale):
                                self.set(x + col * scale + a, y + r * scale + b, c)
            x += 6 * scale

    def png(self, path):
        raw = b"".join(b"\x00" + bytes(self.px[y * self.w * 3:(y + 1) * self.w * 3])
                       for y in range(self.h))

        def chunk(tag, data):
            return (struct.pack(">I", len(data)) + tag + data
                    + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF))
        with open(path, "wb") as f:
            f.write(b"\x89PNG\r\n\x1a\n")
            f.write(chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0)))
            f.write(chunk(b"IDAT", zlib.compress(raw, 9)))
            f.write(chunk(b"IEND", b""))


def strips(path, title, traces, t0, t1, t_unit=1e-9, unit_name="NS", width=1000):
    """One strip per trace (label, t, y, ymin, ymax) over [t0, t1]."""
    sh, left, right, top = 70, 110, 20, 30
    h = top + sh * len(traces) + 40
    cv = Canvas(width, h)
    cv.text(left, 8, title, scale=2)
    pw = width - left - right
    for n, (label, t, y, lo, hi) in enumerate(traces):
        c = COLORS[n % len(COLORS)]
        y_top = top + n * sh + 8
        y_bot = y_top + sh - 16
        cv.line(left, y_bot, left + pw, y_bot, (200, 200, 200))
        cv.line(left, y_top, left + pw, y_top, (230, 230, 230))
        cv.text(4, (y_top + y_bot) // 2 - 3, label, c)
        cv.text(left - 40, y_top - 3, f"{hi:.3g}", (120, 120, 120))
        cv.text(left - 40, y_bot - 3, f"{lo:.3g}", (120, 120, 120))
        prev = None
        for tt, v in zip(t, y):
            if tt < t0 or tt > t1:
                continue
            x = left + (tt - t0) / (t1 - t0) * pw
            yy = y_bot - (min(max(v, lo), hi) - lo) / (hi - lo) * (y_bot - y_top)
            if prev:
                cv.line(prev[0], prev[1], x, yy, c)
            prev = (x, yy)
    yb = top + sh * len(traces) + 4
    cv.line(left, yb, left + pw, yb, (0, 0, 0))
    for i in range(11):
        x = left + pw * i / 10
        cv.line(x, yb, x, yb + 4, (0, 0, 0))
        cv.text(int(x) - 12, yb + 8, f"{(t0 + (t1 - t0) * i / 10) / t_unit:.4g}")
    cv.text(left + pw - 40, yb + 22, unit_name)
    cv.png(path)
