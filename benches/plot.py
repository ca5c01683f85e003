"""Datasheet charts"""

import math
import os
import struct
import sys
import zlib

import numpy as np
import klayout.db as db

# Sub-pixel grid of the geometry, in database units a pixel
GRID = 64

PALETTE = [
    (0.12, 0.35, 0.70),
    (0.85, 0.37, 0.01),
    (0.17, 0.60, 0.25),
    (0.80, 0.15, 0.20),
    (0.50, 0.35, 0.70),
    (0.55, 0.34, 0.29),
    (0.89, 0.47, 0.76),
    (0.45, 0.45, 0.45),
]
BLACK = (0.0, 0.0, 0.0)
GREY = (0.55, 0.55, 0.55)
LIGHT = (0.90, 0.90, 0.90)

FONT = db.TextGenerator.default_generator()


def text_region(text, x, y, size, anchor="left", rotate=False):
    """Text size pixels high, anchored at (x, y) on its baseline, in pixels from the bottom left"""
    region = FONT.text(text, 0.001, size * GRID / 800.0)
    box = region.bbox()
    width = box.width()
    shift = {"left": 0, "centre": -width // 2, "right": -width}[anchor]
    if rotate:
        region = region.transformed(db.Trans(db.Trans.R90, db.Vector(0, 0)))
        return region.moved(int(x * GRID), int(y * GRID) + shift)
    return region.moved(int(x * GRID) + shift, int(y * GRID))


def text_width(text, size):
    return FONT.text(text, 0.001, size * GRID / 800.0).bbox().width() / GRID


def polyline(points, width):
    """A stroke of width pixels through (x, y) pixel points"""
    path = db.Path([db.Point(int(x * GRID), int(y * GRID)) for x, y in points], int(width * GRID))
    path.round = False
    return db.Region(path)


def dashed(points, width, dash):
    """Dashes of dash pixels along a polyline"""
    region = db.Region()
    on, left, segment = True, dash, []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        done = 0.0
        segment.append((x0, y0))
        while length - done > left:
            done += left
            point = (x0 + (x1 - x0) * done / length, y0 + (y1 - y0) * done / length)
            segment.append(point)
            if on and len(segment) > 1:
                region += polyline(segment, width)
            on, left, segment = not on, dash, [point]
        left -= length - done
    segment.append(points[-1])
    if on and len(segment) > 1:
        region += polyline(segment, width)
    return region


def nice_ticks(low, high, count=6):
    """Round tick values over [low, high]"""
    span = high - low
    raw = span / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = min((m * magnitude for m in (1, 2, 2.5, 5, 10) if m * magnitude >= raw), default=10 * magnitude)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + step * 1e-9:
        ticks.append(0.0 if abs(value) < step * 1e-9 else value)
        value += step
    return ticks, step


def tick_label(value, step):
    decimals = max(0, -int(math.floor(math.log10(step) + 1e-9)))
    if step * 10 ** decimals % 1 > 1e-6:
        decimals += 1
    return f"{value:.{decimals}f}"


class Panel:
    """One set of axes on a chart"""

    def __init__(self, chart, box, x_range, y_range, x_label="", y_label="", title="", x_log=False):
        self.chart = chart
        self.left, self.bottom, self.right, self.top = box
        self.x_range, self.y_range = x_range, y_range
        self.x_log = x_log
        self.x_label, self.y_label, self.title = x_label, y_label, title
        self.entries = []
        self.x_ticks = None
        self.y_ticks = None
        self.clip = db.Region(db.Box(int(self.left * GRID), int(self.bottom * GRID),
                                     int(self.right * GRID), int(self.top * GRID)))

    def x(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * (self.right - self.left)

    def y(self, value):
        low, high = self.y_range
        return self.bottom + (value - low) / (high - low) * (self.top - self.bottom)

    def _runs(self, xs, ys):
        """Pixel polylines of the finite stretches of a series"""
        run = []
        for x, y in zip(xs, ys):
            if x is None or y is None or not (math.isfinite(x) and math.isfinite(y)) or (self.x_log and x <= 0):
                if len(run) > 1:
                    yield run
                run = []
                continue
            low, high = self.y_range
            span = high - low
            y = min(max(y, low - span), high + span)
            run.append((self.x(x), self.y(y)))
        if len(run) > 1:
            yield run

    def line(self, xs, ys, colour, width=1.6, dash=None, label=None):
        region = db.Region()
        for run in self._runs(xs, ys):
            region += dashed(run, width, dash) if dash else polyline(run, width)
        self.chart.draw(region & self.clip, colour)
        if label:
            self.entries.append((label, colour, dash))

    def points(self, xs, ys, colour, size=4.0, label=None):
        region = db.Region()
        half = int(size * GRID / 2)
        for x, y in zip(xs, ys):
            if math.isfinite(x) and math.isfinite(y):
                cx, cy = int(self.x(x) * GRID), int(self.y(y) * GRID)
                region.insert(db.Box(cx - half, cy - half, cx + half, cy + half))
        self.chart.draw(region & self.clip, colour)
        if label:
            self.entries.append((label, colour, "box"))

    def hline(self, y, colour=GREY, dash=5, label=None):
        self.line(self.x_range, [y, y], colour, 1.2, dash, label)

    def vline(self, x, colour=GREY, dash=4):
        self.chart.draw(dashed([(self.x(x), self.bottom), (self.x(x), self.top)], 1.0, dash), colour)

    def bar(self, x0, x1, y0, y1, colour, label=None):
        box = db.Box(int(self.x(x0) * GRID), int(self.y(y0) * GRID), int(self.x(x1) * GRID), int(self.y(y1) * GRID))
        self.chart.draw(db.Region(box) & self.clip, colour)
        if label:
            self.entries.append((label, colour, "box"))

    def label(self, text, x, y, size=10, anchor="left", colour=BLACK):
        self.chart.draw(text_region(text, self.x(x), self.y(y), size, anchor), colour)

    def finish(self, legend="top right", grid=True):
        chart = self.chart
        size = chart.font

        # Draw the grid, the frame and the ticks
        if self.x_log:
            low, high = (math.log10(v) for v in self.x_range)
            x_ticks = [10.0 ** k for k in range(math.ceil(low), math.floor(high) + 1)]
            x_text = [f"1E{int(math.log10(v))}" for v in x_ticks]
        else:
            x_ticks, step = self.x_ticks or nice_ticks(*self.x_range)
            x_text = [tick_label(v, step) for v in x_ticks]
        y_ticks, y_step = self.y_ticks or nice_ticks(*self.y_range)
        y_text = [tick_label(v, y_step) for v in y_ticks]
        frame = db.Region()
        for value, text in zip(x_ticks, x_text):
            px = self.x(value)
            if grid:
                chart.draw(polyline([(px, self.bottom), (px, self.top)], 1.0), LIGHT, under=True)
            frame += polyline([(px, self.bottom), (px, self.bottom + 5)], 1.2)
            frame += text_region(text, px, self.bottom - size - 6, size, "centre")
        for value, text in zip(y_ticks, y_text):
            py = self.y(value)
            if grid:
                chart.draw(polyline([(self.left, py), (self.right, py)], 1.0), LIGHT, under=True)
            frame += polyline([(self.left, py), (self.left + 5, py)], 1.2)
            frame += text_region(text, self.left - 6, py - size / 2, size, "right")
        frame += polyline([(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top),
                           (self.left, self.top), (self.left, self.bottom)], 1.2)

        # Label the axes and the panel
        centre = (self.left + self.right) / 2
        if self.x_label:
            frame += text_region(self.x_label, centre, self.bottom - 2 * size - 14, size, "centre")
        if self.y_label:
            widest = max((text_width(t, size) for t in y_text), default=0)
            frame += text_region(self.y_label, self.left - widest - 14, (self.bottom + self.top) / 2, size,
                                 "centre", rotate=True)
        if self.title:
            frame += text_region(self.title, centre, self.top + 6, size + 1, "centre")
        chart.draw(frame, BLACK)

        # Write the legend inside the panel
        if not self.entries or legend is None:
            return
        rows = len(self.entries)
        width = max(text_width(entry[0], size) for entry in self.entries) + 40
        height = rows * (size + 6) + 6
        x0 = self.right - width - 8 if "right" in legend else self.left + 8
        y0 = self.top - height - 8 if "top" in legend else self.bottom + 8
        chart.draw(db.Region(db.Box(int(x0 * GRID), int(y0 * GRID), int((x0 + width) * GRID),
                                    int((y0 + height) * GRID))), (1.0, 1.0, 1.0))
        chart.draw(polyline([(x0, y0), (x0 + width, y0), (x0 + width, y0 + height), (x0, y0 + height), (x0, y0)],
                            1.0), GREY)
        for row, (text, colour, style) in enumerate(self.entries):
            y = y0 + height - (row + 1) * (size + 6)
            if style == "box":
                chart.draw(db.Region(db.Box(int((x0 + 8) * GRID), int(y * GRID), int((x0 + 26) * GRID),
                                            int((y + size) * GRID))), colour)
            elif style:
                chart.draw(dashed([(x0 + 6, y + size / 2), (x0 + 30, y + size / 2)], 1.6, style), colour)
            else:
                chart.draw(polyline([(x0 + 6, y + size / 2), (x0 + 30, y + size / 2)], 2.0), colour)
            chart.draw(text_region(text, x0 + 36, y, size), BLACK)


class Chart:
    """A white canvas of width x height pixels, drawn in order and written as PNG"""

    def __init__(self, width, height, title="", font=9):
        self.width, self.height, self.font = width, height, font
        self.layers = []
        self.under = []
        if title:
            self.draw(text_region(title, width / 2, height - font - 12, font + 2, "centre"), BLACK)

    def panel(self, box, *args, **kwargs):
        return Panel(self, box, *args, **kwargs)

    def draw(self, region, colour, under=False):
        (self.under if under else self.layers).append((region, colour))

    def text(self, text, x, y, size=None, anchor="left", colour=BLACK):
        self.draw(text_region(text, x, y, size or self.font, anchor), colour)

    def save(self, path):
        image = np.ones((self.height, self.width, 3))
        for region, colour in self.under + self.layers:
            if region.is_empty():
                continue
            # Rasterize only the pixels under the region's box
            box = region.bbox()
            x0, y0 = max(0, box.left // GRID), max(0, box.bottom // GRID)
            x1, y1 = min(self.width, box.right // GRID + 1), min(self.height, box.top // GRID + 1)
            if x1 <= x0 or y1 <= y0:
                continue
            coverage = np.array(region.rasterize(db.Point(x0 * GRID, y0 * GRID), db.Vector(GRID, GRID),
                                                 x1 - x0, y1 - y0))
            alpha = np.clip(coverage / (GRID * GRID), 0.0, 1.0)[:, :, None]
            patch = image[y0:y1, x0:x1]
            image[y0:y1, x0:x1] = patch * (1.0 - alpha) + np.array(colour)[None, None, :] * alpha
        pixels = (np.clip(image[::-1], 0.0, 1.0) * 255 + 0.5).astype(np.uint8)
        write_png(path, pixels)


def write_png(path, pixels):
    """Eight-bit RGB PNG of an array of rows"""
    height, width, _ = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    with open(path, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                  + chunk(b"IEND", b""))


def fail(message):
    sys.exit(f"plot: {message}")


# Readers of the sign-off run folders

def read_figures(path):
    """name = number lines of a run log"""
    values = {}
    try:
        with open(path) as log:
            for line in log:
                parts = line.split()
                if len(parts) == 3 and parts[1] == "=":
                    try:
                        values[parts[0]] = float(parts[2])
                    except ValueError:
                        pass
    except OSError:
        fail(f"{path} is missing")
    return values


def read_columns(path, columns, comment="#"):
    """Numeric rows of a whitespace table, with at least columns fields each"""
    rows = []
    try:
        with open(path) as table:
            for line in table:
                if line.startswith(comment) or not line.strip():
                    continue
                fields = line.split()
                try:
                    rows.append([float(field) for field in fields[:columns]])
                except ValueError:
                    continue
    except OSError:
        fail(f"{path} is missing")
    if not rows or min(len(row) for row in rows) < columns:
        fail(f"{path} holds no rows of {columns} numbers")
    return np.array(rows)


# Charts

def tuning(runs, out):
    chart = Chart(900, 420, "VCO TUNING, SCHEMATIC, VCO BENCH")
    for index, corner in enumerate(("tt", "slow", "fast")):
        table = read_columns(f"{runs}/vco/{corner}/vco_table.txt", 4)
        left = 70 + index * 280
        vctrl = table[:, 1]
        panel = chart.panel((left, 60, left + 230, 370), (vctrl.min() - 0.03, vctrl.max() + 0.03), (200, 2300),
                            "VCTRL (V)", "F (MHZ)" if index == 0 else "", corner.upper())
        for band in range(8):
            rows = table[table[:, 0] == band]
            panel.line(rows[:, 1], rows[:, 2], PALETTE[band], label=f"BAND {band}" if index == 0 else None)
            panel.points(rows[:, 1], rows[:, 2], PALETTE[band], 3.0)
        panel.hline(512, GREY, 4)
        panel.hline(992, GREY, 4)
        panel.finish("top left")
    chart.save(out)


def read_lock_list(path):
    """(time, error) pairs of a phase-error listing, one '# time error_ps' line a cycle"""
    rows = []
    with open(path) as listing:
        for line in listing:
            fields = line[2:].split() if line.startswith("# ") else []
            if len(fields) == 2:
                try:
                    rows.append((float(fields[0]), float(fields[1])))
                except ValueError:
                    pass
    if not rows:
        fail(f"{path} lists no cycle")
    return rows


def lock(runs, out):
    curves = {}
    for n in (16, 31):
        for corner in ("tt", "slow", "fast"):
            folder = f"{runs}/loop/{corner}_n_{n}"
            if not os.path.isdir(folder):
                folder += ".0"
            if os.path.isfile(f"{folder}/whole_lock.txt"):
                curves[n, corner] = ("whole", read_lock_list(f"{folder}/whole_lock.txt"))
            else:
                curves[n, corner] = ("settling run, behavioural", read_lock_list(f"{folder}/settle_lock.txt"))
    errors = [error for _, rows in curves.values() for _, error in rows]
    span = (min(min(errors), -100) * 1.1, max(max(errors), 100) * 1.1)
    end = max((rows[-1][0] - rows[0][0]) * 1e6 for _, rows in curves.values())

    chart = Chart(900, 420, "PHASE ERROR AT THE PFD, CLOSED LOOP, LOOP BENCH")
    for index, n in enumerate((16, 31)):
        left = 80 + index * 420
        panel = chart.panel((left, 60, left + 360, 370), (0, end), span, "TIME AFTER PUMP ENABLE (US)",
                            "FB - REF (PS)" if index == 0 else "", f"N = {n}")
        for colour, corner in enumerate(("tt", "slow", "fast")):
            kind, rows = curves[n, corner]
            start = rows[0][0]
            panel.line([(t - start) * 1e6 for t, _ in rows], [e for _, e in rows], PALETTE[colour],
                       dash=5 if kind != "whole" else None, label=f"{corner.upper()}, {kind.upper()}")
        panel.hline(87, GREY, 4, "ONE DEGREE")
        panel.hline(-87, GREY, 4)
        panel.finish("top right")
    chart.save(out)


def model_lock(out, traces):
    chart = Chart(900, 520, "COLD START IN THE MODEL WITH THE VERILATED LOGIC, WORST N OF EACH CORNER")
    end = 12.0
    tables = [read_columns(path, 12) for _, _, path in traces]
    errors = np.concatenate([table[:, 11][np.isfinite(table[:, 11])] for table in tables])
    if errors.size == 0:
        fail("no trace holds a phase error")
    span = (min(errors.min() * 1.1, -200), max(errors.max() * 1.1, 200))
    frequency = chart.panel((90, 300, 860, 470), (0, end), (-50, 70), "", "F / (N FREF) - 1 (%)")
    phase = chart.panel((90, 60, 860, 250), (0, end), span, "TIME AFTER RESET RELEASE (US)", "FB - REF (PS)")
    for colour, ((label, n, _), table) in enumerate(zip(traces, tables)):
        target = n * 32.0
        times = table[:, 0]
        running = table[:, 1] > 0
        offset = np.where(running, (table[:, 1] / target - 1) * 100, np.nan)
        frequency.line(times, offset, PALETTE[colour], label=f"{label.upper()}, N = {n}")
        phase.line(times, table[:, 11], PALETTE[colour])
        enable = times[np.argmax(table[:, 9] > 0)] if table[:, 9].any() else None
        if enable is not None:
            frequency.vline(enable, PALETTE[colour], 3)
    phase.hline(87, GREY, 4, "ONE DEGREE")
    phase.hline(-87, GREY, 4)
    frequency.hline(0, GREY, 4)
    frequency.finish("bottom right")
    phase.finish("bottom right")
    chart.text("DOTTED: PUMP ENABLED", 860, 478, anchor="right")
    chart.save(out)


def noise(table_path, figures_path, out):
    figures = read_figures(figures_path)
    table = read_columns(table_path, 8)
    with open(table_path) as table_file:
        names = next((line.split() for line in table_file if line.startswith("f_hz ")), [])
    if names != ["f_hz", "ring", "v2i", "filter", "pump", "reference", "total", "free_running_vco"]:
        fail(f"{table_path} lacks the source columns")
    jitter = {"ring": "jitter_ring_ps", "v2i": "jitter_v2i_ps", "filter": "jitter_filter_ps",
              "pump": "jitter_pump_ps", "reference": "jitter_reference_ps"}
    chart = Chart(800, 460, "PHASE NOISE AT A PHASE OUTPUT, 992 MHZ, N = 31, TT, ESTIMATE ON THE SCHEMATIC")
    panel = chart.panel((80, 60, 770, 410), (1e3, 1e8), (-170, -70), "OFFSET (HZ)", "L(F) (DBC/HZ)", x_log=True)
    for column in range(1, 6):
        name = names[column]
        value = figures.get(jitter.get(name, ""), float("nan"))
        panel.line(table[:, 0], table[:, column], PALETTE[column - 1], label=f"{name.upper()} {value:.2f} PS")
    panel.line(table[:, 0], table[:, 6], BLACK, 2.4,
               label=f"TOTAL ({figures.get('jitter_ps', float('nan')):.2f} PS WITH THE PHASEGEN BUDGET)")
    panel.line(table[:, 0], table[:, 7], GREY, dash=5, label="FREE-RUNNING VCO")
    panel.vline(1e4)
    panel.vline(16e6)
    panel.finish("top right")
    chart.save(out)


def spacing(out, drawn, doubled):
    chart = Chart(800, 420, "SPACING ERROR BY MISMATCH SAMPLE, SLOW, 992 MHZ, EXTRACTED PHASEGEN")
    count = max(len(drawn), len(doubled))
    top = max(max(drawn + doubled) * 1.15, 20)
    panel = chart.panel((80, 60, 770, 370), (0.5, count + 0.5), (0, top), "MISMATCH SAMPLE", "SPACING ERROR (PS)")
    panel.x_ticks = nice_ticks(1, count, min(count, 10))
    for k, value in enumerate(drawn, 1):
        panel.bar(k - 0.38, k - 0.02, 0, value, PALETTE[0], label="AS DRAWN" if k == 1 else None)
    for k, value in enumerate(doubled, 1):
        panel.bar(k + 0.02, k + 0.38, 0, value, PALETTE[1], label="WIRING DOUBLED" if k == 1 else None)
    panel.hline(15, BLACK, 5, "SPECIFICATION, 15 PS")
    panel.finish("top left")
    chart.save(out)


def power(out, rows):
    chart = Chart(800, 60 + 30 * len(rows) + 50, "POWER BY BLOCK AT ABOUT 992 MHZ, TT")
    height = 30 * len(rows)
    top = max(value for _, value in rows) * 1.2
    widest = max(text_width(label, 9) for label, _ in rows)
    left = widest + 30
    panel = chart.panel((left, 60, 770, 60 + height), (0, top), (0, len(rows)), "POWER (MW)", "")
    panel.y_ticks = ([], 1)
    for k, (label, value) in enumerate(rows):
        y = len(rows) - k - 1
        panel.bar(0, value, y + 0.2, y + 0.8, PALETTE[0] if k else BLACK)
        panel.label(f"{value:.2f}", value + top * 0.01, y + 0.35, 9)
        chart.text(label, left - 8, panel.y(y + 0.35), 9, "right")
    panel.finish(None)
    chart.save(out)


def main(args):
    usage = ("usage: plot.py tuning RUNS OUT | lock RUNS OUT | model-lock OUT LABEL:N:TRACE ... |\n"
             "       noise TABLE FIGURES OUT | spacing OUT DRAWN_LIST DOUBLED_LIST | power OUT TABLE")
    if not args:
        fail(usage)
    command, rest = args[0], args[1:]
    if command == "tuning" and len(rest) == 2:
        tuning(*rest)
    elif command == "lock" and len(rest) == 2:
        lock(*rest)
    elif command == "model-lock" and len(rest) >= 2:
        traces = []
        for item in rest[1:]:
            label, n, path = item.split(":", 2)
            traces.append((label, int(n), path))
        model_lock(rest[0], traces)
    elif command == "noise" and len(rest) == 3:
        noise(*rest)
    elif command == "spacing" and len(rest) == 3:
        lists = []
        for path in rest[1:]:
            with open(path) as values:
                lists.append([float(line) for line in values if line.strip()])
            if not lists[-1]:
                fail(f"{path} lists no sample")
        spacing(rest[0], *lists)
    elif command == "power" and len(rest) == 2:
        rows = []
        with open(rest[1]) as table:
            for line in table:
                label, _, value = line.rstrip("\n").rpartition("\t")
                if label:
                    rows.append((label.upper(), float(value)))
        if not rows:
            fail(f"{rest[1]} lists no block")
        power(rest[0], rows)
    else:
        fail(usage)
    print(f"plot: wrote {next(arg for arg in args if arg.endswith('.png'))}")


if __name__ == "__main__":
    main(sys.argv[1:])
