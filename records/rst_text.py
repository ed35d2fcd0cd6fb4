"""reStructuredText pieces of the generated records."""

import textwrap


def table(header, rows):
    """A simple table, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def paragraph(text):
    """Text of any layout refilled to the records' line length."""
    return textwrap.fill(" ".join(text.split()), 112)
