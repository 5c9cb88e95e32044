def table(header, rows):
    """A reStructuredText simple table of strings, header first."""
    body = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(body[0]), rule, *map(line, body[1:]), rule]) + "\n"


def page(path, title, text, body):
    """A generated page: its title, the paragraph that says how it was made, then the table."""
    with open(path, "w") as handle:
        handle.write(f"{title}\n{'=' * len(title)}\n\n{text}\n\n{body}")
    print(body)
