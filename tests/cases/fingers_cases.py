"""Finger copy test edits"""

import re

DEVICE = re.compile(r"^X\d+ ")


def device_lines(text):
    """Return the indices of the device lines of a text."""
    return [index for index, line in enumerate(text.splitlines()) if DEVICE.match(line)]


def row_lines(text, row):
    """Return the indices of the device lines of one row, in order."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"* row {row}:")))
    found = []
    for index in range(start + 1, len(lines)):
        if not DEVICE.match(lines[index]):
            break
        found.append(index)
    return found


def edited(text, change):
    """Return the text with change applied to its list of lines."""
    lines = text.splitlines()
    change(lines)
    return "\n".join(lines) + "\n"


def drop_finger(text, row, place):
    """Return the copy with the device at place of row taken out, as a copy with one finger dropped."""
    index = row_lines(text, row)[place]
    return edited(text, lambda lines: lines.pop(index))


def add_finger(text, row, place):
    """Return the copy with the device at place of row written twice, under a new name."""
    index = row_lines(text, row)[place]
    number = len(device_lines(text)) + 1

    def change(lines):
        lines.insert(index + 1, re.sub(r"^X\d+", f"X{number}", lines[index]))

    return edited(text, change)


def swap(text, row, first, second):
    """Return the copy with two devices of row exchanged in line order, so that a dummy leaves its place."""
    indices = row_lines(text, row)
    one, other = indices[first], indices[second]

    def change(lines):
        lines[one], lines[other] = lines[other], lines[one]

    return edited(text, change)


def replace_field(text, row, place, field, value):
    """Return the copy with one field (1 to 4: drain, gate, source, bulk) of a device of row replaced."""
    index = row_lines(text, row)[place]

    def change(lines):
        fields = lines[index].split()
        fields[field] = value
        lines[index] = " ".join(fields)

    return edited(text, change)


def replace_line(text, old, new):
    """Return the copy with the first line that begins with old replaced by new."""
    def change(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(old))
        lines[index] = new

    return edited(text, change)


# Garbled copies: each a change of the generated text and the words that its failure must give
GARBLED = {
    "empty": (lambda text: "", "the first line is not the header"),
    "no header": (lambda text: text.split("\n", 1)[1], "the first line is not the header"),
    "no ends": (lambda text: text.replace(".ends", "* ends"), "has no .ends"),
    "bad width": (lambda text: re.sub(r" w=[0-9.]+u", " w=fiveu", text, count=1), "is not a length in um"),
    "no length": (lambda text: re.sub(r" l=[0-9.]+u", "", text, count=1), "has no w, l and whole ng"),
    "stray line": (lambda text: text.replace(".ends", "R1 vdd vss 1k\n.ends"), "is not a device line"),
    "second subcircuit": (lambda text: text + ".subckt extra a b\n.ends extra\n", "not ddga alone"),
    "unknown model": (lambda text: text.replace("sg13_hv_nmos", "nokit_nmos", 1), "is not a sg13_hv_nmos"),
    "two fingers": (lambda text: text.replace("ng=1", "ng=2", 1), "not one"),
}
