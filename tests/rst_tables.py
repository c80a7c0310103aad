def table_rows(text, title=None):
    """Rows of the first list-table in text, or of the one with this title, as lists of cell texts."""
    block = text.split(".. list-table::" if title is None else f".. list-table:: {title}")[1]
    block = block.split(".. list-table::")[0]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows
