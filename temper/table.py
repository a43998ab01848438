"""Tables of the reports"""

import math

# Cell of a figure that the model cannot give at a corner, followed by the number of its note
MISSING = "n/a"
GAP = 2
INDENT = "  "


def number(value, digits=4):
    """A value to `digits` significant digits, in plain decimals from 1e-3 to 1e9 and with a power
    of ten outside. A value that is not finite is printed as Python names it (nan, inf)."""
    if not math.isfinite(value):
        return str(float(value))
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits - 1}e}")
    magnitude = math.floor(math.log10(abs(rounded)))
    if magnitude < -3 or magnitude >= 9:
        return f"{value:.{digits - 1}e}"
    return f"{rounded:.{max(digits - 1 - magnitude, 0)}f}"


def short(value, digits=4):
    """number() without the trailing zeros of its decimals, for a bound in words."""
    text = number(value, digits)
    if "." in text and "e" not in text:
        text = text.rstrip("0").rstrip(".")
    return text


def mark(notes, reason):
    """The cell of a figure without a value, whose reason is added to notes once; equal reasons share a number."""
    if reason not in notes:
        notes.append(reason)
    return f"{MISSING} [{notes.index(reason) + 1}]"


def note_lines(notes):
    return [f"[{index}] {reason}" for index, reason in enumerate(notes, start=1)]


def names(by_column, sections, heading):
    """Every figure that some column gives or explains, by section and then in the order first given."""
    found = []
    for figures, unavailable in by_column.values():
        found += [name for name in [*figures, *unavailable] if name not in found]
    return sorted(found, key=lambda name: (sections.index(heading(name)[0]), found.index(name)))


def cell(value, scale):
    """A figure's cell: the value times scale, or yes and no for a flag of 1 or 0 where scale is None."""
    if scale is None:
        return {1.0: "yes", 0.0: "no"}.get(value, number(value))
    return number(value * scale)


def figure_rows(by_column, sections, heading, notes):
    """Rows of figures under their section headings, with a cell for each column.

    by_column maps a column to (figures, unavailable), each by figure name; heading(name) gives the
    section, the head and the scale of a figure's row. A figure missing from a column is marked,
    and its reason goes to notes.
    """
    rows = []
    section = None
    for name in names(by_column, sections, heading):
        place, head, scale = heading(name)
        if place != section:
            rows.append((place, None))
            section = place
        cells = []
        for figures, unavailable in by_column.values():
            if name in figures:
                cells.append(cell(figures[name], scale))
            else:
                cells.append(mark(notes, unavailable.get(name, "the model gives no value here")))
        rows.append((head, cells))
    return rows


def render(title, columns, rows):
    """Lines of a table: a head line of the title and the column names, a rule, then a line for each
    (head, cells) row. A row whose cells are None is a section heading, and the rows below it are
    indented."""
    heads = [head if cells is None else INDENT + head for head, cells in rows]
    for head, cells in rows:
        if cells is not None and len(cells) != len(columns):
            raise ValueError(f"row {head!r} has {len(cells)} cells for {len(columns)} columns")
    widths = [max(len(text) for text in [title, *heads])]
    for index, column in enumerate(columns):
        widths.append(max(len(text) for text in [column, *(cells[index] for _, cells in rows if cells is not None)]))

    # Align the head column left and the figures right
    def line(first, cells):
        parts = [first.ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(cells, widths[1:])]
        return (" " * GAP).join(parts).rstrip()

    found = [line(title, columns), "-" * (sum(widths) + GAP * len(columns))]
    for head, (_, cells) in zip(heads, rows):
        found.append(head if cells is None else line(head, cells))
    return found
