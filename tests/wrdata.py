# Helpers shared by the measurement tests


def write_record(path, names, *columns, digits=8):
    """Write columns the way ngspice wrdata does with wr_vecnames set."""
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .{digits}e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(text):
    """The "name = number" lines of a measurement's output, as a dict."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures
