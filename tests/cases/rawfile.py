import numpy as np

KINDS = {"time": "time", "frequency": "frequency grid=3"}


def write_raw(path, vectors, plotname="Transient Analysis", binary=True):
    """Write vectors (the scale first) as ngspice's write command does."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    lines = [
        "Title: * synthetic case",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{KINDS.get(name, 'voltage')}" for index, name in enumerate(names)]

    table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])
    if binary:
        lines.append("Binary:")
        if is_complex:
            data = np.ascontiguousarray(np.stack([table.real, table.imag], axis=-1), dtype="<f8").tobytes()
        else:
            data = np.ascontiguousarray(table, dtype="<f8").tobytes()
        path.write_bytes(("\n".join(lines) + "\n").encode() + data)
        return path

    lines.append("Values:")
    for row, values in enumerate(table):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in values]
        lines.append(f" {row}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path
